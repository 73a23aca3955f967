* aldwake bench quiet wake sample
.include $ROOT/benches/include/sources.spice
.include $ROOT/cells/aldwake_mixer.spice
.include $ROOT/cells/aldwake_top.spice

* Hold a -60 dBm residual carrier, as the wake bench does before its step
.param quiet = {sqrt(200 * 1e-3 * pow(10, -60 / 10))}
Vdd vdd 0 {vdd}
Venv env 0 {quiet}
Xtop rfp rfn lop lon vdd wake ready vdd 0 aldwake_top
Cwake wake 0 1p
Xlo lop lon bench_lo_source
Xrf rfp rfn env bench_rf_source

.option interp
.control
save wake vdd xtop.det xtop.dref
op
let iref = 1e6 * @m.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"

* Take the detector offset at the operating point
let offset_mv = 1e3 * (v(xtop.det) - v(xtop.dref))
echo "op_det_mv = $&offset_mv"

* Settle for 2 us, then hold the quiet carrier
* The bench starts the LO at t = 0 from the operating point. On a mismatch
* sample that start steps the mixer's output offset, and the 1 us IF links
* carry it to the detector for about 1.5 us. In the product the LO runs
* while the supply comes up and BGOOD holds WAKE low for about 10 us, so
* the quiet window opens at 2 us. The start transient is printed apart.
* Limit the step to 40 ps, 27 points an LO period
* On the wake testbench a 20 ps limit gave the same latency and bits at tt and
* ss_cold in twice the time.
tran 1n 2.6u 0 40p
let supply = v(vdd)[0]
let quiet_peak = -1
let start_peak = -1
meas tran start_peak MAX v(wake) from=0 to=2u
meas tran quiet_peak MAX v(wake) from=2u to=2.6u
meas tran quiet_det AVG v(xtop.det) from=2u to=2.6u
meas tran quiet_dref AVG v(xtop.dref) from=2u to=2.6u
if quiet_peak > -1
  let quiet_pct = 100 * quiet_peak / supply
  let start_pct = 100 * start_peak / supply
  let quiet_det_mv = 1e3 * (quiet_det - quiet_dref)
  echo "quiet_peak_pct = $&quiet_pct"
  echo "start_peak_pct = $&start_pct"
  echo "quiet_det_mv = $&quiet_det_mv"
else
  echo "wake_quiet: the WAKE measure failed, no figure"
end
.endc
.end
