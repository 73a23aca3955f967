* aldwake bench supply step
.include $ROOT/benches/include/sources.spice
.include $ROOT/cells/aldwake_mixer.spice
.include $ROOT/cells/aldwake_top.spice

* Step VDD by 0.1 V in 100 ns and back, inside 1.62 to 1.98 V
* The step goes up first, except where that would leave the supply range.
.param sense = {vdd + 0.1 > 1.98 ? -1 : 1}
.param moved = {vdd + 0.1 * sense}
Vdd vdd 0 PWL(0 {vdd} 1u {vdd} 1.1u {moved} 2u {moved} 2.1u {vdd} 3u {vdd})

* Hold a -60 dBm residual carrier with the LO running
.param quiet = {sqrt(200 * 1e-3 * pow(10, -60 / 10))}
Venv env 0 {quiet}
Xtop rfp rfn lop lon vdd wake ready vdd 0 aldwake_top
Cwake wake 0 1p
Xlo lop lon bench_lo_source
Xrf rfp rfn env bench_rf_source

.option interp
.control
save vdd wake xtop.det xtop.dref xtop.xcomparator.refg
op
let iref = 1e6 * @m.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"
* Limit the step to 40 ps, 27 points an LO period
* A 20 ps limit moved the excursion at tt by 0.02 mV in 1.6 times the run time.
tran 1n 3u 0 40p
let supply = v(vdd)[0]

* Take the rest level and the threshold before the step
* The comparator sees DET against REFG, which is DREF + I_TH*R_TH filtered
* like DET.
let input = v(xtop.det) - v(xtop.xcomparator.refg)
let across = v(xtop.xcomparator.refg) - v(xtop.dref)
let rest = -1
let trip = -1
meas tran rest avg input from=0.6u to=1u
meas tran trip avg across from=0.6u to=1u

* Take the excursions through both steps
let high = -1
let low = 1
let wake_peak = -1
meas tran high max input from=1u to=3u
meas tran low min input from=1u to=3u
meas tran wake_peak max v(wake) from=0 to=3u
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
  echo "supply_step: a measure failed, no figures"
end
.endc
.end
