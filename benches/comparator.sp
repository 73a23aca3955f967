* aldwake comparator threshold and headroom

Vdd vdd 0 {vdd}

* Drive the first chain from the IF amplifier at rest
* Its comparator sees the detector outputs at the IF output common mode.
Vcm cm 0 1.0
Rsrcp cm inp 1.3k
Rsrcn cm inn 1.3k
* Drive the mode control's always-on levels
* With EN tied high the mode control (aldwake_mode) holds RUN, RUN_D, HOLD_N
* and READY at VDD and OFF at VSS once READY has risen, so this bench ties
* them to the rails and leaves the mode control's logic out.
Xbias1 vdd 0 vdd 0 vdd vgm1 vaux1 vlob1 vocm1 vifcm1 vdcm1 ibcm1 ibif1 ibdet1 ibcmp1 ibth1 pg1 pf1 ng1 su1 aldwake_bias
Xifamp1 inp inn ap an vifcm1 ibif1 vdd 0 vdd 0 aldwake_ifamp
Xenvdet1 ap an det1 dref1 vdcm1 ibdet1 vdd 0 vdd 0 aldwake_envdet
Xcomparator1 det1 dref1 vdd 0 wake1 ibcmp1 ibth1 vdd 0 aldwake_comparator
Cwake1 wake1 0 1p

* Ramp DET of the second chain from a bench source
* The ramp is placed around DREF once the operating point is known.
Xbias2 vdd 0 vdd 0 vdd vgm2 vaux2 vlob2 vocm2 vifcm2 vdcm2 ibcm2 ibif2 ibdet2 ibcmp2 ibth2 pg2 pf2 ng2 su2 aldwake_bias
Xifamp2 cm cm ap2 an2 vifcm2 ibif2 vdd 0 vdd 0 aldwake_ifamp
Xenvdet2 ap2 an2 quiet2 dref2 vdcm2 ibdet2 vdd 0 vdd 0 aldwake_envdet
Vramp ramp 0 PWL(0 0 1u 0)
Rramp ramp det2 10k
Xcomparator2 det2 dref2 vdd 0 wake2 ibcmp2 ibth2 vdd 0 aldwake_comparator
Cwake2 wake2 0 1p

.option num_threads=1
.control
save vdd det1 ramp det2 dref2 wake2 xcomparator2.refg

* Check both bias blocks started
op
let iref1 = 1e6 * @m.xbias1.xmn1.msky130_fd_pr__nfet_01v8[id]
let iref2 = 1e6 * @m.xbias2.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref1_ua = $&iref1"
echo "iref2_ua = $&iref2"
set iref2_text = "$&iref2"

* Take the tail headroom of the first chain
let tail_vds = abs(@m.xcomparator1.xpt.msky130_fd_pr__pfet_01v8_lvt[vds])
let tail_vdsat = abs(@m.xcomparator1.xpt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom = 1e3 * (tail_vds - tail_vdsat)
echo "tail_headroom_mv = $&headroom"
let tail_id = abs(@m.xcomparator1.xpt.msky130_fd_pr__pfet_01v8_lvt[id])
let ref_id = abs(@m.xcomparator1.xpb.msky130_fd_pr__pfet_01v8_lvt[id])
let ratio = tail_id / ref_id
echo "pair_current_ratio = $&ratio"
let det_v = v(det1)
echo "det_v = $&det_v"

* Take the threshold source and sink of the ramp chain
* Their difference flows into DREF, so it moves the trip by itself.
let source_ua = 1e6 * abs(@m.xcomparator2.xpts.msky130_fd_pr__pfet_01v8_lvt[id])
let sink_ua = 1e6 * abs(@m.xcomparator2.xnts.msky130_fd_pr__nfet_01v8[id])
let imbalance_na = 1e3 * (source_ua - sink_ua)
echo "ith_source_ua = $&source_ua"
echo "ith_imbalance_na = $&imbalance_na"

* Place the ramp, the rest and the 60 mV step around DREF
* Up 50 mV and down again at 2.5 mV/us, then a step at 44 us.
let base = v(dref2) - 0.01
let top = v(dref2) + 0.04
let rest = v(dref2)
let step = v(dref2) + 0.06
alter @vramp[pwl] = [ 0 $&base 1u $&base 21u $&top 41u $&base 42u $&rest 44u $&rest 44.001u $&step 45u $&step ]
tran 5n 45u 0 5n
let half = v(vdd)[0] / 2

* Read the input at the ramp source
* The pair's tail moves as the output flips and kicks DET through the input
* devices' gate capacitance, which is after the decision and not part of it.
let over = v(ramp) - v(dref2)

* Take the threshold from the voltage across R_TH
let across = v(xcomparator2.refg) - v(dref2)
meas tran ith_rth avg across from=0.5u to=1u
let ith_rth_mv = 1e3 * ith_rth
echo "ith_rth_mv = $&ith_rth_mv"

* Refer the threshold to I_REF
* This leaves the spread of the threshold mirrors and R_TH without that of the
* reference itself.
let per_iref = ith_rth_mv / $iref2_text
echo "ith_rth_per_iref_kohm = $&per_iref"

* Take the crossings of WAKE on the ramp
let trip_rise = -1
let trip_fall = -1
meas tran trip_rise find over when v(wake2)=$&half rise=1 from=1u to=41u
meas tran trip_fall find over when v(wake2)=$&half fall=1 from=1u to=41u
if trip_rise > -1 and trip_fall > -1
  let rise_mv = 1e3 * trip_rise
  let fall_mv = 1e3 * trip_fall
  let error_mv = rise_mv - ith_rth_mv
  let hysteresis_mv = rise_mv - fall_mv
  echo "trip_rise_mv = $&rise_mv"
  echo "trip_fall_mv = $&fall_mv"
  echo "trip_error_mv = $&error_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "comparator: WAKE did not cross vdd/2 both ways on the ramp"
end

* Take the delay of the 60 mV step
let wake_time = 0
meas tran wake_time when v(wake2)=$&half rise=1 from=43u to=45u
if wake_time > 44u
  let delay_ns = 1e9 * (wake_time - 44u)
  echo "delay_ns = $&delay_ns"
else
  echo "comparator: WAKE did not rise after the step"
end
.endc
.end
