* aldwake bias generator
* The reference, its start-up, the replicas, the dividers and the sinks, with
* the switches that turn them off. The mode control (aldwake_mode) drives RUN,
* OFF and RUN_D, and takes its delay and sense currents from PG, PF and NG.
.subckt aldwake_bias VDD VSS RUN OFF RUN_D VGM VAUX VLOB VOCM VIFCM VDCM IB_CM IB_IF IB_DET IB_CMP IB_TH PG PF NG SU

* Generate the reference current
* Use pfet_01v8_lvt mirrors, because a pfet_01v8 needs about 1.36 V of V_SG
* at ss_cold and would leave XMN2 in triode.
XMN1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ two 4/2 units, I_REF 20 uA
XMN2 PG NG NB VSS sky130_fd_pr__nfet_01v8 l=2 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ ratio 4
XRREF NB VSS VSS sky130_fd_pr__res_high_po w=1.41 l=17.85 $ R_B sets I_REF, wide for matching
XMP1 PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ four 8/4 fingers of 5 uA, for matching
XMP2 NG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ mirrors I_REF into XMN1

* Start the loop from zero
XMS1 SU VSS SUS VDD sky130_fd_pr__pfet_01v8_lvt l=20 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up near 1 uA
XMS2 SU NG VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit overrides the pull-up
XMS3 PG SU NG VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ injector, off once NG is up
* Couple SU to the rising supply, because below about 0.6 V the weak
* pull-up loses to leakage.
XCSU VDD SU sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, outruns the leakage on a 10 us ramp
* Cut the pull-up while the bias is off, because alone it draws about 1 uA.
XSS1 SUS OFF VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series switch, on while RUN is high
XSS2 SU OFF VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the injector off while the bias is off
* Kick the loop at RUN's rise
* RUN_D rises after OFF has released SU, so the step reaches the injector.
XCSK RUN_D SU sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, lifts SU near 0.65 VDD

* Turn every current off while RUN is low
* What is left is leakage of off devices; the aldwake datasheet lists each
* path with its current under Duty-cycled listening, Off-current budget.
* VGM and VAUX are left on their capacitors, because with VLOB at VSS the
* quad and both replicas' quad copies are off and nothing discharges them.
XONG NG OFF VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ beta multiplier and every sink
XOPG PG RUN VDD VDD sky130_fd_pr__pfet_01v8 l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I_REF mirrors
XOPF PF RUN VDD VDD sky130_fd_pr__pfet_01v8 l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ I_FALL mirrors
XOFD FD OFF VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps XMF2 from conducting into R_F
XOLB VLOB OFF VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quad and replica quad copies
* Pull every sink's output to VDD while RUN is low
* A diode that a sink feeds would otherwise be left floating and turn off
* only by subthreshold decay, and the IF tails mirror it 48 times, so 1.6 us
* after EN fell the chain still drew 6.6 uA at tt.
XOUCM IB_CM RUN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOUIF IB_IF RUN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOUDET IB_DET RUN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOUCMP IB_CMP RUN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOUTH IB_TH RUN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Make the falling current
XPF0 FD PG VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one 5 uA finger
XMF1 FD FG VSS VSS sky130_fd_pr__nfet_01v8_lvt l=1 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ weak inversion for headroom
XMF2 PF FD FG VSS sky130_fd_pr__nfet_01v8_lvt l=0.5 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower onto R_F
XRF FG VSS VSS sky130_fd_pr__res_high_po w=0.35 l=23 $ R_F near 22 kohm sets I_FALL near 20 uA
* Load FD, the loop's high-impedance node, so its pole dominates. Without
* it the loop crosses unity near 520 MHz, past the pole at FG, with 4 deg of
* phase margin.
XCFD FD VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, unity gain near 36 MHz
XPF PF PF VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ four 4/1 fingers of 5 uA

* Replicate one main device at the LO crossing
* The two quad copies hold the replica's drain where the core's main drain
* sits at the crossing, and VGM is taken from their drain. A diode-connected
* replica would run at a V_DS of 0.8 V and set the core 15% low.
* Finger counts of XPMR and XPMF set the main current and its I_REF share.
XPMR VGM PG VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=128 nf=16 ad=18.56 as=20.88 pd=132.64 ps=149.22 $ I_REF share, 16 fingers
XPMF VGM PF VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=256 nf=64 ad=37.12 as=38.28 pd=274.56 ps=283.14 $ I_FALL share, 64 fingers
XQR1 VGM VLOB DR VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ one quad device
XQR2 VGM VLOB DR VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ and its partner at the crossing
XMM DR VGM MS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ one main device

* Copy the core's degeneration split
XRA1 MS SA VSS sky130_fd_pr__res_high_po w=5.73 l=1.364 $ R_a, 225 ohm from three 150 ohm units
XRA2 SA TAP VSS sky130_fd_pr__res_high_po w=5.73 l=1.364
XRA3 SA TAP VSS sky130_fd_pr__res_high_po w=5.73 l=1.364
XRB1 TAP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.364 $ R_b, 75 ohm from two units
XRB2 TAP VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.364

* Replicate one auxiliary device
* XQA holds the replica's drain at the main drain's level too, because the
* short device's threshold moves with V_DS by more than the null allows.
* XPAR and XPAF set the auxiliary current and its mix, which is the knob
* that holds the gm3 null over temperature. Their widths put VAUX within
* 2 mV of the IIP3 peak at tt and ff_hot on the drawn core. Neither share
* reaches the peak at ss_cold, which lies about 22 mV lower.
XPAR VAUX PG VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=3.55 nf=1 ad=1.03 as=1.03 pd=7.68 ps=7.68 $ I_REF share, 2.2 uA
XPAF VAUX PF VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=5.4 nf=3 ad=1.04 as=1.04 pd=8.56 ps=8.56 $ I_FALL share, three 2.25 uA fingers
XQA VAUX VLOB DA VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quad current density at 10 uA
XMA DA VAUX TAP VSS sky130_fd_pr__nfet_01v8 l=0.15 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ one auxiliary device

* Replicate the quad at crossing
* XPQR is wider than the unit, likewise, to hold VLOB.
XPQR VLOB PG VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=19 nf=2 ad=2.755 as=5.51 pd=19.58 ps=39.16 $ main mix over 8, 11.8 uA
XPQF VLOB PF VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMQ VLOB VLOB QS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ quarter of one quad device
XRQ QS VSS VSS sky130_fd_pr__res_high_po w=1.41 l=29.6 $ 7 kohm, 0.35 V drain target

* Divide VDD for common modes
* VIFCM and VDCM sit at two thirds of VDD, so the IF tails and the detector
* followers keep their headroom and DET stays high enough for the comparator.
XRO1 VOT VOCM VSS sky130_fd_pr__res_high_po w=0.35 l=296 $ 3 uA string, VOCM at 0.555 VDD
XRO2 VOCM VSS VSS sky130_fd_pr__res_high_po w=0.35 l=368
XRI1 VIT VIFCM VSS sky130_fd_pr__res_high_po w=0.35 l=166 $ VIFCM at 2/3 VDD
XRI2 VIFCM VSS VSS sky130_fd_pr__res_high_po w=0.35 l=333
XRD1 VDT VDCM VSS sky130_fd_pr__res_high_po w=0.35 l=166 $ VDCM at 2/3 VDD
XRD2 VDCM VSS VSS sky130_fd_pr__res_high_po w=0.35 l=333
XSO VOT OFF VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cuts the string while the bias is off, 0.1% of it
XSI VIT OFF VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSD VDT OFF VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCO VOCM VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, settles in about 0.2 us
XCI VIFCM VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCD VDCM VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Mirror I_REF to the sinks
XMCM IB_CM NG VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
XMIF IB_IF NG VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 20 uA
XMDT IB_DET NG VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
XMCP IB_CMP NG VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
XMT1 IB_TH NG T1 VSS sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four units in series carry about a fifth, 2 uA
XMT2 T1 NG T2 VSS sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 T2 NG T3 VSS sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 T3 NG VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Estimate wire loads
CwNG NG VSS 3f
CwPG PG VSS 5f
CwPF PF VSS 5f
CwFD FD VSS 2f
CwFG FG VSS 2f
CwSU SU VSS 2f
CwMS MS VSS 3f
CwSA SA VSS 2f
CwDR DR VSS 3f
CwDA DA VSS 2f
CwTAP TAP VSS 3f
CwQS QS VSS 2f
CwVGM VGM VSS 5f
CwVAUX VAUX VSS 5f
CwVLOB VLOB VSS 5f
CwVOCM VOCM VSS 3f
CwVIFCM VIFCM VSS 3f
CwVDCM VDCM VSS 3f
CwIBCM IB_CM VSS 3f
CwIBIF IB_IF VSS 3f
CwIBDET IB_DET VSS 3f
CwIBCMP IB_CMP VSS 3f
CwIBTH IB_TH VSS 3f
CwSUS SUS VSS 2f
CwVOT VOT VSS 2f
CwVIT VIT VSS 2f
CwVDT VDT VSS 2f

.ends
