* aldwake bench wake response
.include $ROOT/benches/include/sources.spice
.include $ROOT/cells/aldwake_mixer.spice
.include $ROOT/cells/aldwake_top.spice

* Chain, carrier and burst levels and the step time, shared with the model's
* latency bench
.include $ROOT/benches/include/wake_step.spice

* Step at step_at (0.6 us), then bits 0 1 0 1 at 1 Mbit/s
Venv env 0 PWL(0 {quiet} {step_at} {quiet} {step_at + step_edge} {burst} 1.6u {burst} 1.602u {quiet}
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
meas tran quiet_peak MAX v(wake) from=0 to=$&step_at_s
let quiet_pct = 100 * quiet_peak / supply
echo "quiet_peak_pct = $&quiet_pct"
.include $ROOT/benches/include/wake_latency.ctl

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
