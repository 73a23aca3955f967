* aldwake mode control
* The sequencing of the bias: BGOOD, RUN and OFF from EN, the wake-up delay,
* the release of the IF and detector links (HOLD_N) and READY. It draws its
* delay and sense currents from the bias cell's mirror gates PG, PF and NG.
* In the always-on mode (EN tied high) every output sits at a rail once
* READY has risen: RUN and RUN_D high, OFF low, HOLD_N and READY high.
.subckt aldwake_mode VDD VSS EN PG PF NG SU VDCM RUN OFF RUN_D BGOOD READY HOLD_N

* Guess the settled power-on state for the operating point
* The latch and the delays are stored states. Guessed only in part, Newton
* failed at ss_cold and ngspice's transient fallback could start the run
* mid-way through the power-up, with BGOOD low or the IF links held.
.nodeset v(BGOOD)=1.62 v(BGOOD_N)=0 v(DLY)=1.62 v(BGN)=0 v(BSET)=1.62 v(WD)=1.62 v(WD_N)=0 v(DONE)=1.62
.nodeset v(HS)=0 v(HSF)=0 v(HS_OK)=1.62 v(CLEAR)=0 v(CLEAR_N)=1.62 v(RELEASE)=1.62 v(RELEASE_N)=0 v(HOLD_N)=1.62 v(RD)=1.62 v(RD_N)=0 v(READY)=1.62

* Flag the bias as up
* Hold BSET low for about 10 us after the loop starts and the comparator
* has headroom, so that it rises after a 10 us supply ramp even at ff_hot,
* where I_REF comes up earliest and is largest. The detector swings above its
* reference while the bias settles, and the comparator's output stage is not
* yet decided while VDD still ramps. With a 3.5 us delay one mismatch sample
* at ff_hot pulsed WAKE to 61% of VDD.
* SU discharges the delay capacitor whenever I_REF is below about 10% of its
* expected value, where the bias cell's XMS2, at half of I_REF, loses to its
* XMS1. HS discharges it while the comparator's input pair is short of
* headroom.
XMD1 DLY PG VDD VDD sky130_fd_pr__pfet_01v8_lvt l=15 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ near 0.08 uA into XCDLY
XMD2 DLY SU VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3 DLY HS VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCDLY DLY VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF for the delay
XMB1 BGN DLY VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 BGN DLY VDD VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Keep XMB4 a pfet_01v8, because an lvt device there leaks more than XMB3
* conducts below about 0.5 V at ff_hot and BSET would follow VDD.
XMB3 BSET BGN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 BSET BGN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Latch BGOOD
* BGOOD is a power-on flag. BSET sets it at the first rise, and only the
* supply clears it, through the headroom sense once the wake-up delay has
* run, so an EN rise never reruns the 10 us delay. XCQ and XCQB and the long
* pull-ups of XLQ make it come up cleared.
XLQN1 BGOOD CLEAR VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLQN2 BGOOD BGOOD_N VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLQP1 XLQM CLEAR VDD VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLQP2 BGOOD BGOOD_N XLQM VDD sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLBN1 BGOOD_N BSET VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLBN2 BGOOD_N BGOOD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLBP1 XLBM BSET VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLBP2 BGOOD_N BGOOD XLBM VDD sky130_fd_pr__pfet_01v8 l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCQ BGOOD VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF
XCQB VDD BGOOD_N sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF
XCLN1 CLEAR_N HSF XCLM VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLN2 XCLM DONE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLP1 CLEAR_N HSF VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLP2 CLEAR_N DONE VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCIN CLEAR CLEAR_N VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCIP CLEAR CLEAR_N VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Run the bias while EN is high or BGOOD is low
* Every logic pfet is a pfet_01v8. With V_GS at zero a pfet_01v8_lvt of
* 1/0.35 leaks about 0.65 uA at ff_hot, which alone would spend the off-current
* budget.
XEIN EN_N EN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEIP EN_N EN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRNN1 RUN EN_N XRNM VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRNN2 XRNM BGOOD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRNP1 RUN EN_N VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRNP2 RUN BGOOD VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRIN OFF RUN VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRIP OFF RUN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDN RUN_D OFF VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRDP RUN_D OFF VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Restart the delay and the headroom flag while the bias is off
XODL DLY OFF VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no crowbar in BSET's inverters
XOHS HS OFF VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ headroom read as good

* Time the wake-up
* The delay current mixes I_REF and I_FALL as the main pair's current does,
* so it stays within about 20% over corners.
XWR WD PG VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ I_REF share, about 0.26 uA
XWF WD PF VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ I_FALL share, about 1 uA
XCW WD VSS sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4.05 pF, about 3 us to the inverter's trip
XOWD WD OFF VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restarts the delay at every RUN rise
XWIN WD_N WD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long devices limit the crowbar on the slow ramp
XWIP WD_N WD VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWON DONE WD_N VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWOP DONE WD_N VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Filter the headroom flag
* HS dipped for a few nanoseconds when the hold ended on some ss_cold samples,
* which cleared BGOOD through CLEAR. A supply fault lasts far longer than 1 us.
XRHS HS HSF VSS sky130_fd_pr__res_high_po w=0.35 l=536 $ 500 kohm with 2 pF, 1 us
XCHS HSF VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* Empty the filter while the bias is off, as XOHS empties HS, so that every
* RUN rise starts it from the same state.
XOHF HSF OFF VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restarts the filter at every RUN rise

* Release the links once EN, BGOOD, the headroom and the delay agree
XHIN HS_OK HSF VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHIP HS_OK HSF VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1N1 GATE_A EN XA1M VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1N2 XA1M BGOOD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1P1 GATE_A EN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1P2 GATE_A BGOOD VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA2N1 GATE_B HS_OK XA2M VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA2N2 XA2M DONE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA2P1 GATE_B HS_OK VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA2P2 GATE_B DONE VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRLN1 RELEASE GATE_A VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRLN2 RELEASE GATE_B VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRLP1 XRLM GATE_A VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRLP2 RELEASE GATE_B XRLM VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRLIN RELEASE_N RELEASE VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRLIP RELEASE_N RELEASE VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHON1 HOLD_N RUN XHOM VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHON2 XHOM RELEASE_N VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHOP1 HOLD_N RUN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHOP2 HOLD_N RELEASE_N VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Delay READY behind the release
* A link released under a signal keeps the instantaneous IF voltage, so WAKE
* waits at least 0.3 us at ff_hot, where R and C are low.
XRDY RELEASE RD VSS sky130_fd_pr__res_high_po w=0.35 l=376 $ 350 kohm with 2 pF, 0.48 us to the trip at tt
XCDY RD VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XRDR RD RELEASE_N VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties RD at once when the release ends, so its inverter does not idle half-on
XDIN RD_N RD VSS VSS sky130_fd_pr__nfet_01v8 l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDIP RD_N RD VDD VDD sky130_fd_pr__pfet_01v8_lvt l=1 w=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRYN1 READY RELEASE_N VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRYN2 READY RD_N VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRYP1 XRYM RELEASE_N VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRYP2 READY RD_N XRYM VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Sense the comparator's headroom
* A time alone does not cover a slow supply ramp. Below about 1.2 V at ff_hot
* the comparator's input devices sit in triode under DET, which follows two
* thirds of VDD, so the comparator does not decide and WAKE followed VDD once
* BGOOD rose. XHF and XHP copy DET and the comparator's tail at the same
* current densities, and HS stays high until the tail replica clears the
* comparator's load V_GS by about 0.14 V. The worst ff_hot sample decides
* once that drop reaches 0.08 V, near VDD = 1.1 V, and HS falls near 1.35 V.
XHF VDD VDCM HD VSS sky130_fd_pr__nfet_01v8 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ detector follower density
XHS HD NG VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ quarter unit, 2.5 uA
XHP VSS HD HT HT sky130_fd_pr__pfet_01v8_lvt l=4 w=20 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ half of a comparator input device
XHT HT PG VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one 2.5 uA finger
XHN HS HT VSS VSS sky130_fd_pr__nfet_01v8 l=2 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the load's current density
XHL HS PG VDD VDD sky130_fd_pr__pfet_01v8_lvt l=4 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one 2.5 uA finger

* Estimate wire loads
CwDLY DLY VSS 2f
CwBGN BGN VSS 2f
CwHD HD VSS 2f
CwHT HT VSS 2f
CwHS HS VSS 2f
CwBGOOD BGOOD VSS 5f
CwRUN RUN VSS 2f
CwOFF OFF VSS 2f
CwRUND RUN_D VSS 2f
CwENN EN_N VSS 2f
CwBSET BSET VSS 2f
CwBGOODN BGOOD_N VSS 2f
CwCLEAR CLEAR VSS 2f
CwCLEARN CLEAR_N VSS 2f
CwWD WD VSS 2f
CwWDN WD_N VSS 2f
CwDONE DONE VSS 2f
CwHSOK HS_OK VSS 2f
CwHSF HSF VSS 2f
CwGATEA GATE_A VSS 2f
CwGATEB GATE_B VSS 2f
CwRELEASE RELEASE VSS 2f
CwRELEASEN RELEASE_N VSS 2f
CwRD RD VSS 2f
CwRDN RD_N VSS 2f
CwREADY READY VSS 2f
CwHOLDN HOLD_N VSS 2f

.ends
