* aldwake bench enable window
.include $ROOT/benches/include/sources.spice
.include $ROOT/cells/aldwake_mixer.spice
.include $ROOT/cells/aldwake_top.spice

* Set the window
* The chain starts settled with EN high, EN falls at 0.1 us, and EN rises at
* 0.6 us with the LO and a -60 dBm carrier. The LO is bench_lo_source's, cut
* at EN's fall. A -40 dBm burst follows READY, and EN falls 6.5 us after its
* rise, later than READY plus 2 us at every corner.
.param quiet = {sqrt(200 * 1e-3 * pow(10, -60 / 10))}
.param burst = {sqrt(200 * 1e-3 * pow(10, -40 / 10))}
.param off_at = 0.1u
.param on_at = 0.6u
.param fall_at = 7.1u
Vdd vdd 0 {vdd}
* Drive EN as a PMIC's CMOS output does: a 2 ns edge through 1 kohm
Ven en_drive 0 PWL(0 {vdd} {off_at} {vdd} {off_at + 2n} 0 {on_at} 0 {on_at + 2n} {vdd} {fall_at} {vdd} {fall_at + 2n} 0)
Ren en_drive en 1k
Xtop rfp rfn lop lon en wake ready vdd 0 aldwake_top
Cwake wake 0 1p
Cready ready 0 1p

* Run the LO only while EN is high, as the PMIC does
Vlop lop_emf 0 PWL(0 0 50p 0.6 {0.5 / 905e6 - 50p} 0.6 {0.5 / 905e6 + 50p} -0.6 {1 / 905e6 - 50p} -0.6 {1 / 905e6} 0) r=0 td={on_at}
Blop lop_gated 0 V = v(lop_emf) * u({fall_at} - time)
Blon lon_gated 0 V = -v(lop_emf) * u({fall_at} - time)
Rlop lop_gated lop 50
Rlon lon_gated lon 50
Xrf rfp rfn env bench_rf_source

* Start the carrier at EN, and the burst at READY
* The burst's trigger passes a 2 ns RC, so its envelope has a real edge. The
* B sources take named parameters, because ngspice misread a braced
* difference beside a second braced term and started the burst at t = 0.
.param rise = {burst - quiet}
.param middle = {vdd / 2}
Vcarrier carrier 0 PWL(0 0 {on_at} 0 {on_at + 2n} {quiet})
Btrigger trigger 0 V = {rise} * u(v(ready) - {middle}) * u(time - {on_at})
Rtrigger trigger raised 1k
Ctrigger raised 0 2p
Benv env 0 V = v(carrier) + v(raised)

.option interp
* Shunt every node with 1 Tohm, so that Newton finds the settled power-on
* state. Without it mismatch sample 1 at ss_cold failed gmin and source
* stepping, and the transient fallback started the run with BGOOD low. The
* deck's 818 nodes lose at most about 1.5 nA to it together, against the
* microamps of supply current that this bench measures; the off current is
* measured on the off-current testbench, which has no shunt.
.option rshunt=1e12
.control
save vdd en wake ready i(vdd) xtop.det xtop.dref xtop.xcomparator.refg xtop.hold_n
save xtop.vgm xtop.vaux xtop.vlob xtop.vocm xtop.vifcm xtop.vdcm
save @m.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
op
let iref = 1e6 * @m.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"

* Limit the step to 40 ps, as in the wake testbench
tran 1n 8.1u 0 40p
let supply = v(vdd)[0]
let half = supply / 2
let i_ref = @m.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let idd = -i(vdd)
let on_at = 0.6e-6 + 1e-9
let fall_at = 7.1e-6 + 1e-9

* Check that the bias was off and came back
meas tran iref_off avg i_ref from=0.4u to=0.6u
meas tran iref_on avg i_ref from=6.7u to=7.1u
let iref_off_na = 1e9 * iref_off
let iref_on_ua = 1e6 * iref_on
echo "iref_off_na = $&iref_off_na"
echo "iref_on_ua = $&iref_on_ua"

* Take READY and the wake-up time
let ready_at = -1
meas tran ready_at when v(ready)=$&half rise=1 td=0.6u
if ready_at < on_at
  echo "enable: READY did not rise after EN, no wake-up figures"
else
  let wakeup_us = 1e6 * (ready_at - on_at)
  echo "wakeup_us = $&wakeup_us"
  let hold_end = -1
  meas tran hold_end when v(xtop.hold_n)=$&half rise=1 td=0.6u
  if hold_end > on_at
    let release_to_ready_us = 1e6 * (ready_at - hold_end)
    echo "release_to_ready_us = $&release_to_ready_us"
  end

  * Take WAKE from EN's rise to READY
  meas tran enable_peak max v(wake) from=$&on_at to=$&ready_at
  let enable_peak_pct = 100 * enable_peak / supply
  echo "enable_peak_pct = $&enable_peak_pct"

  * Take DET - DREF at READY against the threshold
  let near_ready = ready_at - 20n
  let detected = v(xtop.det) - v(xtop.dref)
  let across = v(xtop.xcomparator.refg) - v(xtop.dref)
  meas tran det_ready avg detected from=$&near_ready to=$&ready_at
  meas tran trip avg across from=$&near_ready to=$&ready_at
  let det_ready_mv = 1e3 * det_ready
  let trip_mv = 1e3 * trip
  let det_ready_to_trip = det_ready / trip
  echo "det_ready_mv = $&det_ready_mv"
  echo "trip_mv = $&trip_mv"
  echo "det_ready_to_trip = $&det_ready_to_trip"

  * Take the latency of the burst that starts at READY
  let wake_at = -1
  meas tran wake_at when v(wake)=$&half rise=1 td=$&ready_at
  if wake_at > ready_at
    let after_ready_us = 1e6 * (wake_at - ready_at)
    echo "after_ready_us = $&after_ready_us"
  else
    echo "enable: WAKE did not rise after READY"
  end

  * Compare each bias output at READY with its value before EN falls
  let worst = 0
  let late_from = fall_at - 300n
  let late_to = fall_at - 100n
  let at_from = ready_at - 50n
  let at_to = ready_at + 50n
  let o_vgm = v(xtop.vgm)
  let o_vaux = v(xtop.vaux)
  let o_vlob = v(xtop.vlob)
  let o_vocm = v(xtop.vocm)
  let o_vifcm = v(xtop.vifcm)
  let o_vdcm = v(xtop.vdcm)
  let o_iref = i_ref
  foreach out o_vgm o_vaux o_vlob o_vocm o_vifcm o_vdcm o_iref
    meas tran at_ready avg $out from=$&at_from to=$&at_to
    meas tran settled avg $out from=$&late_from to=$&late_to
    let error_pct = 100 * abs(at_ready - settled) / abs(settled)
    echo "enable: $out at READY is $&error_pct % from its settled value"
    if error_pct > worst
      let worst = error_pct
    end
  end
  echo "bias_error_pct = $&worst"

  * Take the supply charge of the window, EN's rise to READY plus 2 us
  let window_end = ready_at + 2u
  meas tran window_charge integ idd from=$&on_at to=$&window_end
  let window_us = 1e6 * (window_end - on_at)
  let window_charge_pc = 1e12 * window_charge
  echo "window_us = $&window_us"
  echo "window_charge_pc = $&window_charge_pc"
end

* Take WAKE's fall at EN's fall, and any glitch after it
let release_at = -1
meas tran release_at when v(wake)=$&half fall=last
if release_at > fall_at
  let release_ns = 1e9 * (release_at - fall_at)
  echo "release_ns = $&release_ns"
  let quiet_from = release_at + 10n
  meas tran after_fall max v(wake) from=$&quiet_from to=8.1u
  let after_fall_pct = 100 * after_fall / supply
  echo "after_fall_pct = $&after_fall_pct"
else
  echo "enable: WAKE was not high when EN fell"
end

* Take the current left 1 us after EN falls, and its tail charge
let tail_end = fall_at + 1u
meas tran tail_charge integ idd from=$&fall_at to=$&tail_end
meas tran idd_after avg idd from=8.0u to=8.1u
meas tran iref_after avg i_ref from=8.0u to=8.1u
let iref_after_fall_na = 1e9 * iref_after
echo "iref_after_fall_na = $&iref_after_fall_na"
let idd_after_ua = 1e6 * idd_after
let tail_charge_pc = 1e12 * tail_charge
echo "idd_after_fall_ua = $&idd_after_ua"
echo "tail_charge_pc = $&tail_charge_pc"

* Average the window over a 1 ms period
* The rest of the period is charged at the current drawn 1 us after EN fell.
* The AC links are still discharging then, so this bounds the average from
* above. The settled off current is the off-current testbench's.
if ready_at > on_at
  let rest = 1m - (window_end - on_at) - 1u
  let listen_ua = 1e6 * (window_charge + tail_charge + idd_after * rest) / 1m
  echo "listen_ua = $&listen_ua"
end
.endc
.end
