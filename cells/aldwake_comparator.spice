* aldwake wake comparator
.subckt aldwake_comparator DET DREF READY OFF WAKE IB_CMP IB_TH VDD VSS

* Mirror IB_CMP to the tail
XPB IB_CMP IB_CMP VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA diode
XPT TAIL IB_CMP VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1:1, V_DSAT near 0.18 V

* Compare DET with the threshold
XM1 X DET TAIL TAIL sky130_fd_pr__pfet_01v8_lvt l=4 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ low V_DSAT and offset near 1 mV
XM2 Y REFG TAIL TAIL sky130_fd_pr__pfet_01v8_lvt l=4 w=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* Load with a mirror
* A mirror rather than a cross-coupled load, because a latch driven hard by a
* strong burst leaves X at VSS, and climbing back from there delayed the
* release by about 150 ns. The diode side only drifts down in subthreshold.
XM3 X X VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ low V_GS leaves the pair in saturation
XM4 Y X VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* Ground Y while the chain is off. Left floating on its charge it kept XM8
* on, and the level shifter drew 18 uA at ff_hot long after EN fell.
XOFF Y OFF VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Add hysteresis while WAKE is high
* The extra current into Y holds WAKE until the pair is unbalanced by as much,
* which puts the falling trip about 5 mV below the rising one. The switch sits
* on the drain side, because a source-side switch kicked IB_CMP through the
* source's gate capacitance and glitched WAKE. Keep it a pfet_01v8, because an
* lvt or short switch leaks at ff_hot and pulls the rising trip down by 1 to 2 mV.
XPH HD IB_CMP VDD VDD sky130_fd_pr__pfet_01v8_lvt l=8 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ near 0.8 uA, 8% of the tail
XPHS Y NW HD VDD sky130_fd_pr__pfet_01v8 l=1 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on while NW is low

* Convert to a rail level
XM7 Z X VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small copies keep X and Y light
XM8 P Y VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9 P P VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10 Z P VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Gate with READY
XNA1 NW Z NM VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA2 NM READY VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPA1 NW Z VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for 1.62 V
XPA2 NW READY VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Drive WAKE
XNO WAKE NW VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ edges of a few ns into 1 pF
* Keep XPO a long pfet_01v8, because near VDD = 0.28 V at ff_hot an lvt or
* minimum-length device leaks more than XNO sinks and lifts WAKE to 10% of VDD.
XPO WAKE NW VDD VDD sky130_fd_pr__pfet_01v8 l=0.3 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ still a few ns into 1 pF

* Set the threshold
* I_TH is sourced into TH and sunk from DREF by matched mirrors, so the
* detector carries only their difference.
XPTD IB_TH IB_TH VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for output resistance
XPTS TH IB_TH VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPTK NK IB_TH VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNTK NK NK VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNTS DREF NK VSS VSS sky130_fd_pr__nfet_01v8 l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRTH TH DREF VSS sky130_fd_pr__res_high_po w=0.69 l=15.6 $ R_TH near 8.5 kohm, threshold at the -50 dBm level

* Filter the threshold like DET
* Both inputs must lag a common-mode step alike. R_TH and XRFR add up to the
* detector's 25 kohm filter resistor, and XCFR matches its capacitor. The
* filter carries no DC current, so the threshold stays I_TH*R_TH.
XRFR TH REFG VSS sky130_fd_pr__res_high_po w=0.35 l=15.8 $ 16.6 kohm
XCFR REFG VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF

* Wire loads
Cw1 TAIL VSS 3f
Cw2 X VSS 3f
Cw3 Y VSS 3f
Cw4 Z VSS 2f
Cw5 P VSS 2f
Cw6 NW VSS 2f
Cw7 REFG VSS 3f
Cw8 WAKE VSS 5f
Cw9 TH VSS 3f
Cw10 HD VSS 1f
.ends
