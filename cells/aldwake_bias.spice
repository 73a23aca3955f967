* aldwake bias generator
.subckt aldwake_bias VDD VSS EN VGM VAUX VLOB VOCM VIFCM VDCM BGOOD READY HOLD_N OFF IB_CM IB_IF IB_DET IB_CMP IB_TH

* Guess the settled power-on state for the operating point
* The latch and the delays are stored states. Guessed only in part, Newton
* failed at ss_cold and ngspice's transient fallback could start the run
* mid-way through the power-up, with BGOOD low or the IF links held.
.nodeset v(BGOOD)=1.62 v(BGOOD_N)=0 v(DLY)=1.62 v(BGN)=0 v(BSET)=1.62 v(WD)=1.62 v(WD_N)=0 v(DONE)=1.62
.nodeset v(HS)=0 v(HSF)=0 v(HS_OK)=1.62 v(CLEAR)=0 v(CLEAR_N)=1.62 v(RELEASE)=1.62 v(RELEASE_N)=0 v(HOLD_N)=1.62 v(RD)=1.62 v(RD_N)=0 v(READY)=1.62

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

* Flag the bias as up
* Hold BSET low for about 10 us after the loop starts and the comparator
* has headroom, so that it rises after a 10 us supply ramp even at ff_hot,
* where I_REF comes up earliest and is largest. The detector swings above its
* reference while the bias settles, and the comparator's output stage is not
* yet decided while VDD still ramps. With a 3.5 us delay one mismatch sample
* at ff_hot pulsed WAKE to 61% of VDD.
* SU discharges the delay capacitor whenever I_REF is below about 10% of its
* expected value, where XMS2, at half of I_REF, loses to XMS1. HS discharges
* it while the comparator's input pair is short of headroom.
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
XODL DLY OFF VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ no crowbar in BSET's inverters
* Pull every sink's output to VDD while RUN is low
* A diode that a sink feeds would otherwise be left floating and turn off
* only by subthreshold decay, and the IF tails mirror it 48 times, so 1.6 us
* after EN fell the chain still drew 6.6 uA at tt.
XOUCM IB_CM RUN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOUIF IB_IF RUN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOUDET IB_DET RUN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOUCMP IB_CMP RUN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOUTH IB_TH RUN VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
CwDLY DLY VSS 2f
CwBGN BGN VSS 2f
CwHD HD VSS 2f
CwHT HT VSS 2f
CwHS HS VSS 2f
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
CwBGOOD BGOOD VSS 5f
CwIBCM IB_CM VSS 3f
CwIBIF IB_IF VSS 3f
CwIBDET IB_DET VSS 3f
CwIBCMP IB_CMP VSS 3f
CwIBTH IB_TH VSS 3f

CwRUN RUN VSS 2f
CwOFF OFF VSS 2f
CwRUND RUN_D VSS 2f
CwENN EN_N VSS 2f
CwSUS SUS VSS 2f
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
CwVOT VOT VSS 2f
CwVIT VIT VSS 2f
CwVDT VDT VSS 2f

.ends
