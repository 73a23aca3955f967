* aldwake bench wake response
.include $ROOT/benches/include/sources.spice
.include $ROOT/cells/aldwake_mixer.spice
.include $ROOT/cells/aldwake_top.spice

* Set -60 dBm residual carrier and -40 dBm burst
.param quiet = {sqrt(200 * 1e-3 * pow(10, -60 / 10))}
.param burst = {sqrt(200 * 1e-3 * pow(10, -40 / 10))}
Vdd vdd 0 {vdd}
Xtop rfp rfn lop lon vdd wake ready vdd 0 aldwake_top
Cwake wake 0 1p
Xlo lop lon bench_lo_source
Xrf rfp rfn env bench_rf_source

* Step at 0.6 us, then bits 0 1 0 1 at 1 Mbit/s
Venv env 0 PWL(0 {quiet} 0.6u {quiet} 0.602u {burst} 1.6u {burst} 1.602u {quiet}
+ 2.6u {quiet} 2.602u {burst} 3.6u {burst} 3.602u {quiet} 4.6u {quiet} 4.602u {burst} 5.6u {burst})

.option interp
.control
save wake env vdd
op
let iref = 1e6 * @m.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"
* Limit the step to 40 ps, 27 points an LO period
* On the wake testbench a 20 ps limit gave the same latency and bits at tt and
* ss_cold in twice the time.
tran 1n 5.6u 0 40p
let half = v(vdd)[0] / 2
let supply = v(vdd)[0]

* Take the quiet peak and the latency
meas tran quiet_peak MAX v(wake) from=0 to=0.6u
let quiet_pct = 100 * quiet_peak / supply
echo "quiet_peak_pct = $&quiet_pct"
let rise_time = 0
meas tran rise_time WHEN v(wake)=$&half RISE=1 TD=0.6u
if rise_time gt 0.6u
  let latency = (rise_time - 0.6u) * 1e6
  echo "latency_us = $&latency"
else
  echo "wake: no rising edge of WAKE after the step"
end

* Decide each bit 0.8 us into it
meas tran bit_1 FIND v(wake) AT=1.4u
meas tran bit_2 FIND v(wake) AT=2.4u
meas tran bit_3 FIND v(wake) AT=3.4u
meas tran bit_4 FIND v(wake) AT=4.4u
meas tran bit_5 FIND v(wake) AT=5.4u
let bit_errors = (bit_1 lt half) + (bit_2 gt half) + (bit_3 lt half) + (bit_4 gt half) + (bit_5 lt half)
echo "bit_errors = $&bit_errors"
.endc
.end
