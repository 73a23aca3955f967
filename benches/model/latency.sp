* aldwake model fit whole-chain latency
.include $ROOT/benches/include/sources.spice
.include $ROOT/cells/aldwake_mixer.spice
.include $ROOT/cells/aldwake_top.spice

* Chain, carrier and burst levels and the step time, shared with the wake bench
.include $ROOT/benches/include/wake_step.spice

* Step as the wake bench does, and stop after its rising edge
Venv env 0 PWL(0 {quiet} {step_at} {quiet} {step_at + step_edge} {burst} 0.9u {burst})

.option interp
.control
set num_threads=1
save wake env vdd
op
let iref = 1e6 * @m.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"
* Limit the step to 40 ps like the wake bench
tran 1n 0.9u 0 40p

* Take the latency as the wake bench does
.include $ROOT/benches/include/wake_latency.ctl
.endc
.end
