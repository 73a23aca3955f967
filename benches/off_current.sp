* aldwake bench off current
.include $ROOT/benches/include/sources.spice
.include $ROOT/cells/aldwake_mixer.spice
.include $ROOT/cells/aldwake_top.spice

* Hold EN low for 1 ms, then raise it again
* READY comes at most 5 us after EN, and the bias is read again 4 us later.
* The chain starts settled with EN high. The LO and RF sources rest, as the
* PMIC's are while EN is low.
.param off_at = 1u
.param on_at = 1001u
Vdd vdd 0 {vdd}
* Drive EN as a PMIC's CMOS output does: a 2 ns edge through 1 kohm
Ven en_drive 0 PWL(0 {vdd} {off_at} {vdd} {off_at + 2n} 0 {on_at} 0 {on_at + 2n} {vdd})
Ren en_drive en 1k
Venv env 0 0
Xrf rfp rfn env bench_rf_source
Rlop lop 0 50
Rlon lon 0 50
Xtop rfp rfn lop lon en wake ready vdd 0 aldwake_top
Cwake wake 0 1p
Cready ready 0 1p

.control
save vdd wake ready i(vdd) xtop.vgm xtop.vaux xtop.bgood xtop.vlob xtop.vocm xtop.vifcm xtop.vdcm
save @m.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
op
let iref = 1e6 * @m.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"

* Step at most 20 ns, so that READY's time is read to a few ns
tran 10n 1010u 0 20n
let supply = v(vdd)[0]
let half = supply / 2
let idd = -i(vdd)
let on_at = 1001e-6 + 1e-9

* Take the settled off current over the last 100 us of EN low
meas tran idd_off avg idd from=901u to=1001u
let off_ua = 1e6 * idd_off
echo "off_ua = $&off_ua"

* Take the charge drawn while EN is low
meas tran off_charge integ idd from=1u to=1001u
let off_charge_pc = 1e12 * off_charge
echo "off_charge_pc = $&off_charge_pc"

* Take the drift of the held bias voltages
meas tran vgm_start find v(xtop.vgm) at=0.9u
meas tran vaux_start find v(xtop.vaux) at=0.9u
meas tran vgm_end find v(xtop.vgm) at=1001u
meas tran vaux_end find v(xtop.vaux) at=1001u
let vgm_drift_mv = 1e3 * (vgm_end - vgm_start)
let vaux_drift_mv = 1e3 * (vaux_end - vaux_start)
echo "vgm_drift_mv = $&vgm_drift_mv"
echo "vaux_drift_mv = $&vaux_drift_mv"

* Check that BGOOD held and that I_REF was off
meas tran bgood_min min v(xtop.bgood) from=2u to=1001u
let bgood_low_pct = 100 * bgood_min / supply
echo "bgood_min_pct = $&bgood_low_pct"
meas tran iref_off avg @m.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] from=901u to=1001u
let iref_off_na = 1e9 * iref_off
echo "iref_off_na = $&iref_off_na"

* Take WAKE while EN is low
meas tran off_peak max v(wake) from=2u to=1001u
let off_peak_pct = 100 * off_peak / supply
echo "off_peak_pct = $&off_peak_pct"

* Take the wake-up time after the long off time
let ready_at = -1
meas tran ready_at when v(ready)=$&half rise=1 td=1001u
if ready_at > on_at
  let long_wakeup_us = 1e6 * (ready_at - on_at)
  echo "long_wakeup_us = $&long_wakeup_us"

  * Compare each bias output at READY with its value 4 us later
  let worst = 0
  let at_from = ready_at - 50n
  let at_to = ready_at + 50n
  let late_from = ready_at + 3.9u
  let late_to = ready_at + 4u
  let o_vgm = v(xtop.vgm)
  let o_vaux = v(xtop.vaux)
  let o_vlob = v(xtop.vlob)
  let o_vocm = v(xtop.vocm)
  let o_vifcm = v(xtop.vifcm)
  let o_vdcm = v(xtop.vdcm)
  let o_iref = @m.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
  foreach out o_vgm o_vaux o_vlob o_vocm o_vifcm o_vdcm o_iref
    meas tran at_ready avg $out from=$&at_from to=$&at_to
    meas tran settled avg $out from=$&late_from to=$&late_to
    let error_pct = 100 * abs(at_ready - settled) / abs(settled)
    echo "off_current: $out at READY is $&error_pct % from its settled value"
    if error_pct > worst
      let worst = error_pct
    end
  end
  echo "long_bias_error_pct = $&worst"
else
  echo "off_current: READY did not rise after the long off time"
end
.endc
.end
