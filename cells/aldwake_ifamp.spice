* aldwake IF amplifier
.subckt aldwake_ifamp INP INN AP AN VIFCM IB_IF HOLD_N OFF VDD VSS

* Mirror IB_IF to the tails
XPD IB_IF IB_IF VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ two 10 uA fingers
XPM NREF IB_IF VDD VDD sky130_fd_pr__pfet_01v8_lvt l=2 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one finger, 10 uA reference
XND NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit finger of every tail
* Ground NREF while the chain is off. Left to XND, it decays only by
* subthreshold conduction, and the tails carry 48 times that current, 2.8 uA
* at tt 2 us after EN falls.
XOFF NREF OFF VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Couple the inputs
* Give every link a 1 us time constant. A burst that stops abruptly leaves
* each link charged by about A/(2*pi*f*RC) of its swing, and the later stages
* amplify that step into a false envelope. With 0.2 to 0.5 us links it
* outlasted a zero bit after a -10 dBm burst. The detector's shorter link
* passes only the slope of the slow remainder.
XC1P INP G1P sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF with 500 kohm, corner near 0.16 MHz
XC1N INN G1N sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XR1P G1P VIFCM VSS sky130_fd_pr__res_high_po w=0.35 l=536 $ 500 kohm
XR1N G1N VIFCM VSS sky130_fd_pr__res_high_po w=0.35 l=536

* Buffer in the degenerated first stage
* Keep this stage linear up to two -20 dBm tones (0.27 V peak differential),
* because it loads the mixer output where IIP3 is measured, and a clipping pair
* draws a nonlinear current through its Cgs and Cgd. The degeneration shares one
* tail, so the tail noise stays common mode, and low-threshold inputs keep the
* tail out of triode.
XT1 S1 NREF VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=80 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 $ 20 units, 200 uA
XRS1P S1P S1 VSS sky130_fd_pr__res_high_po w=1.41 l=8.07 $ 2.35 kohm, peak signal current half the side current
XRS1N S1N S1 VSS sky130_fd_pr__res_high_po w=1.41 l=8.07
XM1P O1N G1P S1P VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ small Cgs, tail V_DS near 0.3 V
XM1N O1P G1N S1N VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XL1P VDD O1P VSS sky130_fd_pr__res_high_po w=1.41 l=24 $ 6 kohm, gain near 1.65
XL1N VDD O1N VSS sky130_fd_pr__res_high_po w=1.41 l=24

* Couple the second stage
* Keep every link AC-coupled, because a stage's offset would otherwise reach
* the detector amplified and be rectified into a false wake.
XC2P O1P G2P sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF with 500 kohm
XC2N O1N G2N sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XR2P G2P VIFCM VSS sky130_fd_pr__res_high_po w=0.35 l=536 $ 500 kohm
XR2N G2N VIFCM VSS sky130_fd_pr__res_high_po w=0.35 l=536

* Amplify in the second stage
XT2 S2 NREF VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 8 units, 80 uA
XM2P O2N G2P S2 VSS sky130_fd_pr__nfet_01v8 l=0.3 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ gm near 0.76 mS at 40 uA
XM2N O2P G2N S2 VSS sky130_fd_pr__nfet_01v8 l=0.3 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XL2P VDD O2P VSS sky130_fd_pr__res_high_po w=0.69 l=11 $ 6.2 kohm, gain near 4.7
XL2N VDD O2N VSS sky130_fd_pr__res_high_po w=0.69 l=11

* Couple the output stage
XC3P O2P G3P sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XC3N O2N G3N sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XR3P G3P VIFCM VSS sky130_fd_pr__res_high_po w=0.35 l=536
XR3N G3N VIFCM VSS sky130_fd_pr__res_high_po w=0.35 l=536

* Drive the detector
XT3 S3 NREF VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=80 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38 $ 20 units, 200 uA
XM3P AN G3P S3 VSS sky130_fd_pr__nfet_01v8 l=0.3 w=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ gm near 1.9 mS at 100 uA
XM3N AP G3N S3 VSS sky130_fd_pr__nfet_01v8 l=0.3 w=48 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
* The detector's replica links load AP and AN with 0.5 pF each, which sets
* the upper corner near 50 MHz, so the outputs carry no shunt capacitor.
XL3P VDD AP VSS sky130_fd_pr__res_high_po w=1.41 l=17 $ 4.2 kohm, sets the detector drive swing
XL3N VDD AN VSS sky130_fd_pr__res_high_po w=1.41 l=17

* Hold the links while the chain wakes up
* Each switch shorts its link resistor while HOLD_N is low, so the mixer's
* offset step at LO start charges the link capacitors and reaches no stage.
* An nfet at VIFCM would have too little V_GS at ss_cold.
XH1P G1P HOLD_N VIFCM VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3 kohm at ss_cold, 20 ns with its link
XH1N G1N HOLD_N VIFCM VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XH2P G2P HOLD_N VIFCM VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XH2N G2N HOLD_N VIFCM VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XH3P G3P HOLD_N VIFCM VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XH3N G3N HOLD_N VIFCM VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Drive VIFCM during the hold
* The bias divider alone would take over a microsecond to charge the six
* links. This divider has its ratio from identical units and switches of
* resistance in the same ratio, so VIFCM does not move at the release.
* Keep XHT a high-threshold device, because an lvt or a standard short pfet
* leaks enough at ff_hot to lift VIFCM in the always-on mode.
XHI1 HOLD HOLD_N VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only the gate of XHB
XHI2 HOLD HOLD_N VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ not lvt, which leaks at ff_hot while off
XHT HT HOLD_N VDD VDD sky130_fd_pr__pfet_01v8_hvt l=0.15 w=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 120 ohm, under 2% of its unit
XHR1 HT VIFCM VSS sky130_fd_pr__res_high_po w=1 l=21.89 $ 7.5 kohm unit, 80 uA at 1.8 V
XHR2 VIFCM HM VSS sky130_fd_pr__res_high_po w=1 l=21.89
XHR3 HM HB VSS sky130_fd_pr__res_high_po w=1 l=21.89
XHB HB HOLD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=3.25 nf=1 ad=0.94 as=0.94 pd=7.08 ps=7.08 $ twice XHT's resistance

* Wire loads
Cw1 G1P VSS 2f
Cw2 G1N VSS 2f
Cw3 S1P VSS 2f
Cw4 S1N VSS 2f
Cw5 S1 VSS 2f
Cw6 O1P VSS 3f
Cw7 O1N VSS 3f
Cw8 G2P VSS 2f
Cw9 G2N VSS 2f
Cw10 O2P VSS 3f
Cw11 O2N VSS 3f
Cw12 G3P VSS 2f
Cw13 G3N VSS 2f
Cw14 AP VSS 5f
Cw15 AN VSS 5f
Cw16 NREF VSS 3f
Cw17 HOLD VSS 2f
Cw18 HT VSS 2f
Cw19 HM VSS 2f
Cw20 HB VSS 2f
.ends
