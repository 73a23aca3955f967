* aldwake supply step on the IF chain

* Step VDD by 0.1 V and back, inside 1.62 to 1.98 V
* The step goes up first, except at a supply too high for it, where it goes
* down first.
.param sense = {vdd + 0.1 > 1.98 ? -1 : 1}
.param moved = {vdd + 0.1 * sense}
Vdd vdd 0 PWL(0 {vdd} 1u {vdd} 1.1u {moved} 3u {moved} 3.1u {vdd} 5u {vdd})

* Drive the IF amplifier like the mixer output
* 1.3 kohm a side at the output common mode, which the mixer's CMFB holds at
* VOCM, with the 10 MHz line of a -60 dBm carrier.
Ecm cm 0 vocm 0 1
Vtonep srcp cm SIN(0 0.705m 10e6)
Vtonen srcn cm SIN(0 -0.705m 10e6)
Rsrcp srcp inp 1.3k
Rsrcn srcn inn 1.3k

* Bias, IF amplifier, detector and comparator
Xbias vdd 0 run off run_d vgm vaux vlob vocm vifcm vdcm ibcm ibif ibdet ibcmp ibth pg pf ng su aldwake_bias
Xmode vdd 0 vdd pg pf ng su vdcm run off run_d bgood ready holdn aldwake_mode
Xifamp inp inn ap an vifcm ibif holdn off vdd 0 aldwake_ifamp
Xenvdet ap an det dref vdcm ibdet holdn off vdd 0 aldwake_envdet
Xcomparator det dref ready off wake ibcmp ibth vdd 0 aldwake_comparator
Cwake wake 0 1p

.control
set num_threads=1
save vdd det dref wake xcomparator.refg @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
op
let iref = 1e6 * @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"
tran 1n 5u 0 1n
let supply = v(vdd)[0]
let input = v(det) - v(xcomparator.refg)
let across = v(xcomparator.refg) - v(dref)

* Take the rest level and the threshold before the step
let rest = -1
let trip = -1
meas tran rest avg input from=0.5u to=1u
meas tran trip avg across from=0.5u to=1u

* Take the excursions through both steps
let high = -1
let low = 1
meas tran high max input from=1u to=5u
meas tran low min input from=1u to=5u
let wake_peak = -1
meas tran wake_peak max v(wake) from=0 to=5u
if trip > 0 and high > -1 and low < 1 and wake_peak > -1
  let rise = 1e3 * (high - rest)
  let fall = 1e3 * (rest - low)
  let excursion_mv = rise
  if fall > rise
    let excursion_mv = fall
  end
  let trip_mv = 1e3 * trip
  let ratio = excursion_mv / trip_mv
  let rest_mv = 1e3 * (rest + trip)
  let wake_pct = 100 * wake_peak / supply
  echo "rest_det_mv = $&rest_mv"
  echo "trip_mv = $&trip_mv"
  echo "step_excursion_mv = $&excursion_mv"
  echo "excursion_to_trip = $&ratio"
  echo "wake_peak_pct = $&wake_pct"
else
  echo "supply_step_block: a measure failed, no figures"
end
.endc
.end
