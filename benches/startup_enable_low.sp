* aldwake bench start-up with EN low
.include $ROOT/benches/include/sources.spice
.include $ROOT/cells/aldwake_mixer.spice
.include $ROOT/cells/aldwake_top.spice

* Ramp the supply with EN low, then open one EN window
* ramp_us is 10 for the start-up ramp and 500 for the slow ramp.
.param ramp = {ramp_us * 1u}
.param on_at = {ramp + 40u}
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
* Drive EN as a PMIC's CMOS output does: a 2 ns edge through 1 kohm
Ven en_drive 0 PWL(0 0 {on_at} 0 {on_at + 2n} {vdd})
Ren en_drive en 1k
Vramp ramp_mark 0 {ramp_us}
Rramp ramp_mark 0 1meg
* Put a time point every 20 ns through the EN window, as the 10 us ramp's
* step does throughout. With 100 ns steps the wake-up delay's edge and the
* BGOOD latch moved in one step, and on one ss_cold sample Newton settled
* the latch on its cleared side; with 20 ns the same sample stays set.
Vgrid grid 0 PWL(0 0 {on_at} 0 {on_at + 10n} 1m {on_at + 20n} 0 r={on_at})
Rgrid grid 0 1meg

* Attach the idle RF and LO source networks
Venv env 0 0
Xrf rfp rfn env bench_rf_source
Rlop lop 0 50
Rlon lon 0 50
Xtop rfp rfn lop lon en wake ready vdd 0 aldwake_top
Cwake wake 0 1p
Cready ready 0 1p

.save v(vdd) v(ramp_mark) v(wake) v(ready) v(xtop.bgood) @m.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]

.control
set num_threads=1
op
let ramp_us = v(ramp_mark)

* Step at most 20 ns on the 10 us ramp and 100 ns on the 500 us ramp, as
* the start-up and slow-ramp testbenches do
let ramp_end = ramp_us * 1u
let on_at = ramp_end + 40u
let stop_at = on_at + 10u
let step = 20n
if ramp_us > 100
  let step = 100n
end
tran $&step $&stop_at 0 $&step
linearize
let ramp_end = v(ramp_mark)[0] * 1u
let on_at = ramp_end + 40u

let last = length(time) - 1
let supply = v(vdd)[last]
let half = supply / 2

* Take WAKE and READY before the window
meas tran wake_before max v(wake) from=0 to=$&on_at
let wake_before_pct = 100 * wake_before / supply
echo "wake_before_pct = $&wake_before_pct"
meas tran ready_before max v(ready) from=0 to=$&on_at
let ready_before_pct = 100 * ready_before / supply
echo "ready_before_pct = $&ready_before_pct"

* Check that the bias ran while BGOOD was low
meas tran iref_ramp_peak max @m.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] from=0 to=$&on_at
let iref_ramp_peak_ua = 1e6 * iref_ramp_peak
echo "iref_ramp_peak_ua = $&iref_ramp_peak_ua"
let bgood_at = -1
meas tran bgood_at when v(xtop.bgood)=$&half rise=last
if bgood_at > 0
  let bgood_us = 1e6 * bgood_at
  echo "bgood_us = $&bgood_us"
end

* Take BGOOD and I_REF just before EN rises
let before = on_at - 1u
meas tran bgood_before find v(xtop.bgood) at=$&before
let bgood_before_pct = 100 * bgood_before / supply
echo "bgood_before_pct = $&bgood_before_pct"
meas tran iref_before find @m.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] at=$&before
let iref_before_na = 1e9 * iref_before
echo "iref_before_na = $&iref_before_na"

* Take the wake-up time of the first window
let ready_at = -1
meas tran ready_at when v(ready)=$&half rise=1 td=$&on_at
if ready_at > on_at
  let first_wakeup_us = 1e6 * (ready_at - on_at)
  echo "first_wakeup_us = $&first_wakeup_us"
else
  echo "startup_enable_low: READY did not rise in the first window"
end
let iref_ua = 1e6 * @m.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8[id][last]
echo "iref_ua = $&iref_ua"
.endc
.end
