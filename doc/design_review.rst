Design review
=============

The plan was reviewed by reading and calculation before any circuit was
drawn, and each fault below was shown by a failing case. A second reading of
the plan and the specification added one more case. Every fix is in the
circuits, and each case has a row or a run that covers it, or says plainly
that it is not run yet.

A row named in the last column is a row of ``signoff/aldwake.toml`` or of the
specification's limits, and runs in ``make test`` at the corners it lists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The detector output (0.54 to 0.61 V) is too low for an nfet input
       pair and its tail sink, which sit in triode at every corner.
     - serious
     - pfet_01v8_lvt input pair with its tail from VDD and a cross-coupled
       nfet load.
     - ``comparator_tail_headroom`` (comparator bench, tail V_DS - V_DSAT at
       least 50 mV, every corner). The bench also prints the pair current
       against IB_CMP. ``wake_latency`` runs at ss_cold.
   * - DR2
     - With one AC coupling at the IF input, the first stage's offset
       reaches the detector amplified and is rectified into a false wake
       at -60 dBm.
     - serious
     - AC coupling between the IF stages and into the detector, whose gates
       sit on VDCM like the replica's.
     - ``threshold_quiet_margin`` (30 mismatch samples at every corner, trip
       less DET - DREF with no RF, through the mismatched IF amplifier).
       ``wake_quiet`` on the worst sample is not run yet; it belongs to the
       corners and mismatch work.
   * - DR3
     - The load common-mode loop has 16 to 38 degrees of phase margin,
       because the sense midpoint drives the load gates through R_cm/2.
     - serious
     - Lead capacitors across the sense resistors and a dominant-pole CMFB
       amplifier.
     - ``load_loop_phase_margin`` (two-injection loop gain, every corner).
       The common-mode current step in a transient is not run yet.
   * - DR4
     - A self-biased load leaves the mixer stack 0.1 V short at ss_cold,
       and VLOB at 1.0 V leaves the main V_DS near zero at the LO crossing.
     - serious
     - Current-source loads held at VOCM by the CMFB amplifier, and VLOB
       from a quad replica on a 0.35 V drain target.
     - ``mixer_headroom`` (least V_DS - V_DSAT of main, quad and load
       devices over the two-tone run, every corner), with
       ``conversion_gain`` and ``iip3`` at ss_cold.
   * - DR5
     - The threshold current returned through DREF's filter resistor moves
       the threshold from about 20 mV to 125 to 225 mV.
     - serious
     - DREF from the replica's common source with no RC, and I_TH sourced
       and sunk by matched mirrors.
     - ``comparator_trip_error`` (slow DET ramp at typical, trip within
       1 mV of DREF + I_TH*R_TH). The 30 mismatch samples of the I_TH
       mirrors are not run yet.
   * - DR6
     - A full-size auxiliary replica on a tenth-size string puts the tap
       34 mV off, beyond the null's window at ff_hot.
     - serious
     - Replicas whose strings scale with them. Since the second review (SR1
       below), both replicas are full size on a full-size string.
     - ``aux_replica_match`` (real less replica auxiliary V_GS within 2 mV,
       every corner), then ``iip3`` and ``iip3_aux_improvement``.
   * - DR7
     - The beta-multiplier current doubles over temperature while the
       ideal auxiliary current is nearly flat, so VAUX drifts off the null.
     - serious
     - A falling V_GS/R current mixed into the auxiliary replica current,
       whose ratio is the knob.
     - The VAUX sweep of plus and minus 30 mV at every corner is not built
       yet; it belongs to the corners work.
   * - DR8
     - Setting each source to the open-circuit voltage of P reads 6 dB high.
     - minor
     - Each 50 ohm source has an EMF amplitude of sqrt(200 ohm * P).
     - ``rf_source_power`` (bench source into 100 ohm within 0.1 dB).
   * - DR9
     - A start-up guard at half the typical I_REF fails a running bias at
       ss_cold, and WAKE floats during the supply ramp.
     - minor
     - The guard is a floor of 4 uA, at least 10% of the expected I_REF at
       every corner, and BGOOD holds WAKE low.
     - ``bias_running_*`` rows in every transistor bench, and the bias
       start-up bench prints the WAKE peak during the ramp. The mismatch
       start-up runs and the planted dead start-up are not built yet.
   * - DR10
     - 1 nF DC blocks make VGM slew for about 73 us.
     - minor
     - 100 pF DC blocks in every bench source.
     - ``bias_startup`` at every corner, with the RF source network attached.
   * - DR11
     - The edge counter misses a dropped bit inside a run of ones and
       counts a WAKE already high at the window's opening.
     - minor
     - Count assertions, ignore a WAKE high at the opening, and test with
       isolated ones.
     - The test logic is not built yet.
   * - DR12
     - The CI time left out the wake bench at three corners, the supply
       current, fault reruns, extraction and the flow.
     - minor
     - The budget includes them, and faults aim at short benches.
     - Per-bench times are taken from the run folders of a whole
       ``signoff run`` (the longest single run is the 8-bit pattern, 5 to 7
       minutes depending on load; the 93 threshold runs take the most CPU time in all).
   * - DR13
     - Threshold current and detector law move together by about 4 dB over
       corners.
     - minor
     - Budget recomputed, with a falling share in I_TH as the knob.
     - ``wake_threshold`` at tt, ss_cold and ff_hot. The crossings are not
       run yet.
   * - DR14
     - G_m is nearer 1.85 mS, so the gain margin at the worst corner is
       1 to 1.5 dB.
     - minor
     - Budget recomputed, with R_cm as the knob.
     - ``conversion_gain`` at every corner.
   * - SR1
     - A tenth-size auxiliary replica (2/0.15) has a threshold sigma of
       about 6 mV, so a 3-sigma part misses the null's window, and no IIP3
       row samples mismatch.
     - serious
     - Full-size main and auxiliary replicas on a full-size degeneration
       string, at about 0.4 mA more supply current.
     - ``aux_replica_match`` at every corner, and ``iip3_mismatch`` (15
       fixed-seed mismatch samples of the two-tone IIP3 at tt and ss_cold).
       The auxiliary improvement under mismatch is not sampled yet.
