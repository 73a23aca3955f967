* aldwake enable step on the IF chain

* Raise EN after 0.2 us off
* The transient starts from the operating point with EN low, where every bias
* current is zero and both dividers sit at VSS, as after a long off time.
.param ten = 0.2u
Vdd vdd 0 {vdd}
* Drive EN as a PMIC's CMOS output does: a 2 ns edge through 1 kohm
Ven en_drive 0 PWL(0 0 {ten} 0 {ten + 2n} {vdd})
Ren en_drive en 1k

* Drive the IF amplifier like the mixer output
* 1.3 kohm a side at the output common mode, which the mixer's CMFB holds at
* VOCM. At EN's rise the output steps by 100 mV differential, twice the
* largest offset step at LO start, and the 10 MHz line of a -56 dBm carrier
* starts, 4 dB above the -60 dBm line of 0.705 mV peak a side. The loop below
* sets shift so that the tone is at each of four phases when HOLD_N rises.
.param peak = {0.705m * 10^(4/20)}
.param shift = 0
Ecm cm 0 vocm 0 1
Bsrcp srcp cm V = min(max((time - {ten}) / 2n, 0), 1) * (0.05 + {peak} * sin(2 * pi * 10e6 * (time - {ten}) + {shift} * pi / 180))
Bsrcn srcn cm V = -min(max((time - {ten}) / 2n, 0), 1) * (0.05 + {peak} * sin(2 * pi * 10e6 * (time - {ten}) + {shift} * pi / 180))
Rsrcp srcp inp 1.3k
Rsrcn srcn inn 1.3k

* Bias, IF amplifier, detector and comparator
Xbias vdd 0 run off run_d vgm vaux vlob vocm vifcm vdcm ibcm ibif ibdet ibcmp ibth pg pf ng su aldwake_bias
Xmode vdd 0 en pg pf ng su vdcm run off run_d bgood ready holdn aldwake_mode
Xifamp inp inn ap an vifcm ibif holdn off vdd 0 aldwake_ifamp
Xenvdet ap an det dref vdcm ibdet holdn off vdd 0 aldwake_envdet
Xcomparator det dref ready off wake ibcmp ibth vdd 0 aldwake_comparator
Cwake wake 0 1p

.control
set num_threads=1
set saved = ( vdd holdn ready det dref wake xcomparator.refg @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] )
save $saved

* Keep ten equal to the parameter above
set ten = 0.2e-6
set failed = 0

* Find the release and READY on a first run
* The release is timed on chip, so the tone's phase at the release can only
* be set once a run of the same sample has shown when it comes.
* Stop this run once HOLD_N has risen
op
let half = v(vdd) / 2
set half = "$&half"
stop after $ten when v(holdn) > $half
tran 2n 5.2u 0 2n
delete all

* Check the bias started from zero current
let iref = @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
let iref_ua = 1e6 * iref[length(iref) - 1]
echo "iref_ua = $&iref_ua"

* Time the release
* READY follows at most 1 us later, so each phase runs to the release plus
* 4.1 us, 3.1 us past READY.
let t_release = -1
meas tran t_release when v(holdn)=$half rise=1 td=$ten
if t_release > 0
  set release_found = "$&t_release"
  let stop = 100n * ceil((t_release + 4.1u) / 100n)
  set stop = "$&stop"
  let release_us = 1e6 * (t_release - $ten)
  echo "enable_step: release $&release_us us after EN"
else
  set failed = 1
  echo "enable_step: HOLD_N did not rise after EN"
end
destroy all

* Run each phase of the tone at the release
* DET - DREF is taken as settled 3 us after READY, three time constants of
* the IF links, where it lies within 0.3% of the trip of its value another
* 3 us on. That is a whole number of IF periods after READY, so the ripple on
* DET is read at the same phase both times.
set worst_error = -1
set worst_wake = -1
set least_trip = 1
set latest_release = -1
set latest_ready = -1
set least_gap = 1
if $failed = 0
  foreach target 0 90 180 270
    let preset = $target - 360 * 10e6 * ($release_found - $ten)
    let preset = preset - 360 * floor(preset / 360)
    alterparam shift = $&preset

    * Restore the saved list, which reset drops
    reset
    save $saved
    tran 2n $stop 0 2n
    let input = v(det) - v(dref)
    let across = v(xcomparator.refg) - v(dref)
    let t_release = -1
    let t_ready = -1
    meas tran t_release when v(holdn)=$half rise=1 td=$ten
    meas tran t_ready when v(ready)=$half rise=1 td=$ten

    * Read DET - DREF at READY and settled
    * READY at or before the release is read too: its gap comes out negative
    * and the READY-after-release row judges it.
    if t_release > 0 and t_ready > 0
      let late = t_ready + 3u
      let at_ready = 1e3
      let settled = 1e3
      let trip = -1
      let wake_peak = -1
      meas tran at_ready find input at=$&t_ready
      meas tran settled find input at=$&late
      let early = late - 1u
      meas tran trip avg across from=$&early to=$&late
      meas tran wake_peak max v(wake) from=$ten
      if at_ready < 1e3 and settled < 1e3 and trip > 0 and wake_peak > -1
        let error = abs(at_ready - settled) / trip
        let wake_pct = 100 * wake_peak / v(vdd)[0]
        let phase = 360 * 10e6 * (t_release - $ten) + preset
        let phase = phase - 360 * floor(phase / 360 + 0.5)
        let at_mv = 1e3 * at_ready
        let settled_mv = 1e3 * settled
        echo "enable_step: phase $target deg (read $&phase): DET - DREF $&at_mv mV at READY, $&settled_mv mV settled, error $&error of the trip, WAKE peak $&wake_pct %"
        if error > $worst_error
          set worst_error = "$&error"
        end
        if wake_pct > $worst_wake
          set worst_wake = "$&wake_pct"
        end
        if trip < $least_trip
          set least_trip = "$&trip"
        end
        if t_release > $latest_release
          set latest_release = "$&t_release"
        end
        if t_ready > $latest_ready
          set latest_ready = "$&t_ready"
        end
        let gap = t_ready - t_release
        if gap < $least_gap
          set least_gap = "$&gap"
        end
      else
        set failed = 1
        echo "enable_step: a measure failed at phase $target deg"
      end
    else
      set failed = 1
      echo "enable_step: HOLD_N or READY did not rise at phase $target deg"
    end
    destroy all
  end
end

* Print the worst phase
if $failed = 0
  let trip_mv = 1e3 * $least_trip
  let release_us = 1e6 * ($latest_release - $ten)
  let ready_us = 1e6 * ($latest_ready - $ten)
  let ready_gap_us = 1e6 * $least_gap
  echo "dref_error_to_trip = $worst_error"
  echo "wake_peak_pct = $worst_wake"
  echo "trip_mv = $&trip_mv"
  echo "release_us = $&release_us"
  echo "ready_us = $&ready_us"
  echo "ready_after_release_us = $&ready_gap_us"
else
  echo "enable_step: a run failed, no figures"
end
quit
.endc
.end
