* aldwake bench quiet wake sample
.include $ROOT/benches/include/sources.spice
.include $ROOT/cells/aldwake_mixer.spice
.include $ROOT/cells/aldwake_top.spice

* Hold a -60 dBm residual carrier, as the wake bench does before its step
.param quiet = {sqrt(200 * 1e-3 * pow(10, -60 / 10))}
Vdd vdd 0 {vdd}
Venv env 0 {quiet}
Xtop rfp rfn lop lon wake vdd 0 aldwake_top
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
* Limit the step to 40 ps, 27 points an LO period
* On the wake testbench a 20 ps limit gave the same latency and bits at tt and
* ss_cold in twice the time.
tran 1n 0.6u 0 40p
let supply = v(vdd)[0]
let quiet_peak = -1
meas tran quiet_peak MAX v(wake) from=0 to=0.6u
if quiet_peak > -1
  let quiet_pct = 100 * quiet_peak / supply
  echo "quiet_peak_pct = $&quiet_pct"
else
  echo "wake_quiet: the WAKE measure failed, no figure"
end
.endc
.end
