* aldwake envelope detector
.subckt aldwake_envdet AP AN DET DREF VDCM IB_DET HOLD_N OFF VDD VSS

* Mirror IB_DET to the tails
XPD IB_DET IB_DET VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA diode
XPM NREF IB_DET VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XND NREF NREF VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ two 8/4 units
XOFF NREF OFF VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ grounds NREF while the chain is off

* Couple the inputs
XCP AP GP sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF with 100 kohm, corner near 0.8 MHz
XCN AN GN sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XRP GP VDCM VSS sky130_fd_pr__res_high_po w=0.35 l=105 $ 100 kohm
XRN GN VDCM VSS sky130_fd_pr__res_high_po w=0.35 l=105

* Rectify with source followers
XFP VDD GP CS VSS sky130_fd_pr__nfet_01v8 l=2 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ overdrive near 0.1 V sets the square law
XFN VDD GN CS VSS sky130_fd_pr__nfet_01v8 l=2 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XTS CS NREF VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ four units, 20 uA

* Filter the envelope
* Keep R_F at 25 kohm. With the comparator's input pair on DET the filter
* settles near 60 ns, and DET falls from a strong burst within the next bit.
XRF CS DET VSS sky130_fd_pr__res_high_po w=0.35 l=24.8 $ 25 kohm with 2 pF
XCF DET VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* Replicate the rest level
* DREF is taken from the common source with no filter, so the threshold
* current returned into it meets a low impedance.
XQP VDD GR DREF VSS sky130_fd_pr__nfet_01v8 l=2 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copies of XFP, XFN and XTS
XQN VDD GR DREF VSS sky130_fd_pr__nfet_01v8 l=2 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XTR DREF NREF VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* Couple the replica to the input common mode
* AP and AN follow VDD through their loads, and the detector gates follow them
* through their links. The replica gates take the same common mode through a
* link of the same time constant, so a supply step moves DET and DREF alike.
* Equal halves from AP and AN cancel the signal. The link has half of a
* detector link's capacitance at twice its resistance, because it loads AP and
* AN and sets their upper corner.
XCRP AP GR sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 $ 0.5 pF each, 1 pF for 200 ns
XCRN AN GR sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XRRP GR VDCM VSS sky130_fd_pr__res_high_po w=0.35 l=429 $ 400 kohm each, 200 kohm together
XRRN GR VDCM VSS sky130_fd_pr__res_high_po w=0.35 l=429

* Hold the links while the chain wakes up
* The replica's switch has half the width, so its link keeps the time
* constant and the charge step of the detector links.
XHP GP HOLD_N VDCM VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 3 kohm at ss_cold, 20 ns with its link
XHN GN HOLD_N VDCM VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHR GR HOLD_N VDCM VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ across both 400 kohm halves

* Drive VDCM during the hold
* Built like the IF amplifier's, from units of twice the resistance, because
* it charges less than half of the capacitance.
XHI1 HOLD HOLD_N VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only the gate of XHB
XHI2 HOLD HOLD_N VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ not lvt, which leaks at ff_hot while off
XHT HT HOLD_N VDD VDD sky130_fd_pr__pfet_01v8_hvt l=0.15 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 240 ohm, under 2% of its unit
XHR1 HT VDCM VSS sky130_fd_pr__res_high_po w=1 l=44.94 $ 15 kohm unit, 40 uA at 1.8 V
XHR2 VDCM HM VSS sky130_fd_pr__res_high_po w=1 l=44.94
XHR3 HM HB VSS sky130_fd_pr__res_high_po w=1 l=44.94
XHB HB HOLD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice XHT's resistance

* Wire loads
Cw1 GP VSS 2f
Cw2 GN VSS 2f
Cw3 CS VSS 3f
Cw4 DET VSS 3f
Cw5 DREF VSS 3f
Cw6 NREF VSS 3f
Cw7 GR VSS 3f
Cw8 HOLD VSS 2f
Cw9 HT VSS 2f
Cw10 HM VSS 2f
Cw11 HB VSS 2f
.ends
