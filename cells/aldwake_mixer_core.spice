* aldwake Gilbert mixer core

.subckt aldwake_mixer_core RFP RFN AUXP AUXN LOGP LOGN IFP IFN VOCM IB_CM CMO LG VDD VSS

* Convert RF to current
XM1 DP RFP SP VSS sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ moderate inversion at 400 uA, low V_DSAT for the ff_hot stack
XM2 DN RFN SN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* Degenerate with a low tap
* R_a is 225 ohm and R_b 75 ohm, so the tap sits a quarter of the way up
* R_s. Every leg is built from one 150 ohm unit, because the bias replica
* string must copy the split exactly.
XRA1 SP SAP VSS sky130_fd_pr__res_high_po w=5.73 l=1.364 $ 150 ohm unit
XRA2 SAP TP VSS sky130_fd_pr__res_high_po w=5.73 l=1.364
XRA3 SAP TP VSS sky130_fd_pr__res_high_po w=5.73 l=1.364
XRB1 TP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.364
XRB2 TP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.364
XRA4 SN SAN VSS sky130_fd_pr__res_high_po w=5.73 l=1.364
XRA5 SAN TN VSS sky130_fd_pr__res_high_po w=5.73 l=1.364
XRA6 SAN TN VSS sky130_fd_pr__res_high_po w=5.73 l=1.364
XRB3 TN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.364
XRB4 TN VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.364

* Cancel gm3 with the auxiliary pair
XA1 DP AUXP TP VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ weak inversion near 10 uA
XA2 DN AUXN TN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* Commutate with the quad
XQ1 IFP LOGP DP VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ switches fully on 0.3 V of LO
XQ2 IFN LOGN DP VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XQ3 IFP LOGN DN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XQ4 IFN LOGP DN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* Source the load currents
* Keep L at 1 um. At 0.5 um the loads take a fifth of the IF current, and
* the CMFB modulates their output conductance at the IM2 frequency, which
* then limits the IIP3.
XL1 IFP LG VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ 0.25 V overdrive, r_o near 23 kohm
XL2 IFN LG VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=200 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38

* Sense the common mode
XRC1 IFP CM VSS sky130_fd_pr__res_high_po w=1.41 l=13.25 $ 3.33 kohm, sets the differential load and the gain margin at ff_hot
XRC2 IFN CM VSS sky130_fd_pr__res_high_po w=1.41 l=13.25
XCC1 IFP CM sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF lead, keeps the sense path wideband
XCC2 IFN CM sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* Mirror IB_CM to the tail
XPB IB_CM IB_CM VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 units
XPM NB IB_CM VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNT TAIL NB VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA tail

* Compare the common mode with VOCM
XNI1 X CM TAIL VSS sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion at 5 uA
XNI2 CMO VOCM TAIL VSS sky130_fd_pr__nfet_01v8 l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPL1 X X VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ load current density, so X sits near LG
XPL2 CMO X VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=2.4 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* Compensate the CMFB loop
XCM1 CMO IFP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF Miller, splits the output pole
XCM2 CMO IFN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

.ends aldwake_mixer_core
