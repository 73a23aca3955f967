* aldwake model fit whole-chain latency
.include $ROOT/benches/include/sources.spice
.include $ROOT/cells/aldwake_mixer.spice
.include $ROOT/cells/aldwake_top.spice

* Set a -60 dBm residual carrier and a -40 dBm burst
.param quiet = {sqrt(200 * 1e-3 * pow(10, -60 / 10))}
.param burst = {sqrt(200 * 1e-3 * pow(10, -40 / 10))}
Vdd vdd 0 {vdd}
Xtop rfp rfn lop lon vdd wake ready vdd 0 aldwake_top
Cwake wake 0 1p
Xlo lop lon bench_lo_source
Xrf rfp rfn env bench_rf_source

* Step at 0.6 us as the wake bench does, and stop after its rising edge
Venv env 0 PWL(0 {quiet} 0.6u {quiet} 0.602u {burst} 0.9u {burst})

.option interp
.control
set num_threads=1
save wake env vdd
op
let iref = 1e6 * @m.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"
* Limit the step to 40 ps like the wake bench
tran 1n 0.9u 0 40p
let half = v(vdd)[0] / 2

* Take the latency
let rise_time = 0
meas tran rise_time WHEN v(wake)=$&half RISE=1 TD=0.6u
if rise_time gt 0.6u
  let latency = (rise_time - 0.6u) * 1e6
  echo "latency_us = $&latency"
else
  echo "latency: no rising edge of WAKE after the step"
end
.endc
.end
