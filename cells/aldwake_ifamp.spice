* aldwake IF amplifier
.subckt aldwake_ifamp INP INN AP AN VIFCM IB_IF VDD VSS

* Mirror IB_IF to the tails
XPD IB_IF IB_IF VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ two 10 uA fingers
XPM NREF IB_IF VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one finger, 10 uA reference
XND NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger of both tails

* Couple the inputs
XC1P INP G1P sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF with 100 kohm, corner near 0.8 MHz
XC1N INN G1N sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XR1P G1P VIFCM VSS sky130_fd_pr__res_high_po w=0.35 l=105 $ 100 kohm
XR1N G1N VIFCM VSS sky130_fd_pr__res_high_po w=0.35 l=105

* Amplify in the first stage
XT1 S1 NREF VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=80 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 $ 20 units, 200 uA
XM1P O1N G1P S1 VSS sky130_fd_pr__nfet_01v8 l=0.3 w=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ gm near 1.9 mS at 100 uA
XM1N O1P G1N S1 VSS sky130_fd_pr__nfet_01v8 l=0.3 w=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XL1P VDD O1P VSS sky130_fd_pr__res_high_po w=1.41 l=17 $ 4.2 kohm, gm*R_D near 6.3
XL1N VDD O1N VSS sky130_fd_pr__res_high_po w=1.41 l=17
XB1 O1P O1N sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, upper corner near 60 MHz

* Couple the second stage
* Keep this link AC-coupled, because the first stage's offset would otherwise
* reach the detector amplified by 6 and be rectified into a false wake.
XC2P O1P G2P sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XC2N O1N G2N sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XR2P G2P VIFCM VSS sky130_fd_pr__res_high_po w=0.35 l=105
XR2N G2N VIFCM VSS sky130_fd_pr__res_high_po w=0.35 l=105

* Amplify in the second stage
XT2 S2 NREF VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=80 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
XM2P AN G2P S2 VSS sky130_fd_pr__nfet_01v8 l=0.3 w=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XM2N AP G2N S2 VSS sky130_fd_pr__nfet_01v8 l=0.3 w=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
XL2P VDD AP VSS sky130_fd_pr__res_high_po w=1.41 l=17
XL2N VDD AN VSS sky130_fd_pr__res_high_po w=1.41 l=17
XB2 AP AN sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* Wire loads
Cw1 G1P VSS 2f
Cw2 G1N VSS 2f
Cw3 O1P VSS 3f
Cw4 O1N VSS 3f
Cw5 G2P VSS 2f
Cw6 G2N VSS 2f
Cw7 AP VSS 5f
Cw8 AN VSS 5f
Cw9 NREF VSS 3f
.ends
