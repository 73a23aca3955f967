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
       The whole-chain deck draws its mismatch in another order than the
       threshold decks, so the worst threshold sample cannot be picked out
       in it. ``make wake-quiet`` runs ``wake_quiet`` on 10 fixed-seed
       samples at every corner instead, recorded in ``doc/wake_quiet.rst``:
       no sample raised WAKE after the LO start had settled (largest
       2.2e-7 % of VDD). The start transient is in the design failures
       ("WAKE high for 1.5 us after the LO starts").
   * - DR3
     - The load common-mode loop has 16 to 38 degrees of phase margin,
       because the sense midpoint drives the load gates through R_cm/2.
     - serious
     - Lead capacitors across the sense resistors and a dominant-pole CMFB
       amplifier.
     - ``load_loop_phase_margin`` (two-injection loop gain, every corner),
       and the ``cm_step`` testbench (a common-mode current step into the
       outputs, every corner), with ``cm_step_settling``,
       ``cm_step_overshoot`` and ``cm_step_ringing``.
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
       1 mV of DREF + I_TH*R_TH), and ``ith_mirror_mismatch`` (I_TH*R_TH per
       unit of I_REF over 30 samples at tt, mean and 3 sigma within 0.725 to
       1.0 kohm).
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
     - ``make vaux-sweep`` (VAUX plus and minus 30 mV in 5 mV steps at every
       corner) on the drawn core, recorded in ``doc/vaux_sweep.rst``. With
       the I_REF share cut from 3.1 to 2.2 uA and the I_FALL share by a
       tenth, the replica sits -0.2 and 0.0 mV from the peak at tt and
       ff_hot, and +22.8 mV at ss_cold, where it gives 11.93 against 12.57
       dBm. Both shares move VAUX least at ss_cold (the retune moved it
       -5.4, -7.8 and -11.5 mV at ss_cold, tt and ff_hot), so no mix of them
       reaches the ss_cold peak without leaving the other two. Three
       recorded attempts and that analysis show the ss_cold peak out of
       reach of the replica's shares. The peak at tt gives 6.05 dB of
       improvement, limited by the DP and DN wiring (design failures,
       "Auxiliary improvement lost in the drawn core"). It stays listed in
       ``signoff/pending`` as out of reach at ss_cold.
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
       start-up bench prints the WAKE peak during the ramp over 30 samples at
       every corner. The planted dead start-up is caught by
       ``bias_startup``.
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
       isolated ones. An assertion counts only once the synchronised WAKE
       has been seen low inside the window.
     - ``testmode_bench`` (Icarus, with the model as the chain, run
       ``ci-8053523``). A WAKE high
       when TESTEN rises is not counted (10 of 10 later ones). A dropped
       bit at the end of a run of ones leaves the count unchanged, the
       documented blind spot. A drop inside a run does not, because WAKE
       falls for the dropped bit and the run splits in two, so the count
       rises by one (16 against 14). The testbench prints both as blind
       spots. The planted fault ``testmode_wake_high_counted`` counts a
       WAKE high at the opening and is caught.
   * - DR12
     - The CI time left out the wake bench at three corners, the supply
       current, fault reruns, extraction and the flow.
     - minor
     - The budget includes them, and faults aim at short benches.
     - Per-bench times are taken from the run folders of a whole
       ``signoff run``. The clean-clone run of commit ec7391a took 37 min
       34 s on 8 cores, of which the specification's runs took 34.4 min
       and the faults 2.4 min. Its runs add up to 274 minutes of wall time
       under full load. The two-tone runs (33) take 75, the threshold runs
       (93) 75 and the auxiliary-pair runs (16) 48 minutes. The model fit
       takes 6.5, the test logic's flow 2.4 and its testbenches 0.8
       minutes, and the longest single run is the model fit (390 s). The
       same unchanged testbenches took about 1.5 times as long a run as in
       the clean-clone run of 2703cf5 (25 min 49 s, 197 minutes), so most of
       the growth is the machine's, not the added benches'.
   * - DR13
     - Threshold current and detector law move together by about 4 dB over
       corners.
     - minor
     - Budget recomputed, with a falling share in I_TH as the knob.
     - ``wake_threshold`` at tt, ss_cold and ff_hot. ``make crossings`` on
       the current cells (recorded in ``doc/crossings.rst``) meets every row
       at the four crossing corners. Its least margins are conversion gain
       (8.12 dB) and the comparator's trip error (-0.73 mV), both at
       ff_hot_low. The first run, on earlier cells, had missed both.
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
       ``iip3_aux_mismatch`` (15 samples at tt) gives 4.55 to 8.10 dB on
       the extracted core, with nine samples below 6 dB, and 5.52 to 9.07 dB
       on the schematic, with three. Three recorded attempts show it out of
       reach (``doc/attempts/``), so the row carries out_of_reach and stays
       listed in ``signoff/pending``.

Review of the first cut
-----------------------

The landed first cut was read as netlists and testbenches and simulated at
single corners. Each case below was measured on the first cut. FR1 is also
the second review's case 2 (SR2), and FR2 its case 3 (SR3).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - FR1 (SR2)
     - A 0.1 V supply step in 100 ns under a -60 dBm carrier moved
       DET - DREF from 1.8 to 20.2 mV, beyond the trip, because the
       detector gates followed AP and AN while DREF followed VDCM.
     - serious
     - The replica gates take the AP/AN common mode through a link of the
       same 200 ns time constant, and the comparator filters its reference
       like DET. Fixed.
     - ``wake_low_supply_step`` and ``supply_step_excursion`` (whole chain,
       every corner, excursion 0.135, 0.186 and 0.094 of the trip at tt,
       ss_cold and ff_hot), ``supply_step_mismatch`` and
       ``wake_low_supply_step_mismatch`` (block testbench, 30 samples, every
       corner), and the planted fault that ties the replica gates back to
       VDCM.
   * - FR2 (SR3)
     - The start-up testbench had no mismatch, so a comparator offset of
       either sign at power-up was never tried.
     - serious
     - With 30 samples one ff_hot sample pulsed WAKE to 61% of VDD, because
       BGOOD rose mid-ramp. BGOOD's delay is now about 10 us, and it
       starts only once a replica of the comparator's headroom shows that
       the comparator can decide (near 1.4 V at ff_hot), so slow ramps are
       covered too. The comparator's output pull-up is longer, because it
       leaked WAKE to 10% of VDD near VDD = 0.28 V at ff_hot. Fixed.
     - ``wake_low_at_startup`` (10 us ramp) and ``slow_ramp_wake`` with
       ``bgood_supply_level`` (500 us ramp), each with 30 samples at every
       corner, and the planted dead start-up caught by ``bias_startup``.
   * - FR3
     - The two-tone IIP3 moved by several dB with reltol, step and record.
     - minor
     - A 2.5 ps largest step and reltol 1e-4 in iip3 and iip3_aux, where a
       halved step, a doubled record and a tenfold tighter reltol each move
       the figure by 0.1 dB or less. The LO source now starts halfway up its
       edge, so 200 ns of settling is enough, and one 5 MHz period is
       recorded. Fixed.
     - The study is recorded in the design failures ("IIP3 moved by the
       simulator settings").
   * - FR4
     - Between -25 and -15 dBm the IM3 lines grew about 1.1 dB per dB at
       tt, so the specification's -20 dBm point sat in the MDS sweet spot,
       and the extrapolation at -30 dBm gave about 12 dBm.
     - minor
     - None in the circuit. The case is not seen on the current design
       with the core extracted. The IM3 slope at -20 dBm is 3.44, 3.50 and
       3.15 dB per dB at tt, ss_cold and ff_hot, and the IIP3 at -30 dBm
       (16.70, 12.32 and 15.75 dBm) lies within 0.42 dB of the figure at
       -20 dBm. Above -20 dBm the slope rises past 3, and the least mixer
       headroom falls below zero from -15 dBm at ss_cold and from -12.5 dBm
       at tt.
     - ``make iip3-sweep`` (two tones from -35 to -10 dBm in 2.5 dB steps
       at every corner, with the IIP3 testbench's settings), recorded in
       ``doc/iip3_sweep.rst`` and plotted in the datasheet. Below -30 dBm
       the IM3 lines lie more than 90 dB under the tones, and a tenfold
       tighter reltol moved the IIP3 by 0.75 dB at -35 dBm.
   * - FR5
     - Conversion gain at ff_hot was 8.30 dB against 8 before extraction.
     - minor
     - Main devices of 40/0.15 and sense resistors of 3.33 kohm. Fixed, with
       8.49 dB at ff_hot on the extracted core, 0.49 dB over the limit. At
       the crossing ff_hot_low (1.62 V) it was 7.90 dB, 8.05 dB once the IF
       links were lengthened for FR6, and 8.12 dB on the current cells.
     - ``conversion_gain`` on the extracted core at every corner.
   * - FR6
     - At -10 dBm every zero after a one read as one.
     - serious
     - The AC links kept a residual of the burst that the detector
       rectified, and the comparator's latch load, driven hard, was slow to
       recover. Every IF link is now 1 us, the comparator has a mirror load
       with a switched hysteresis current, and the threshold testbench
       composes the threshold at the IF amplifier's input, so the mixer's
       offset step when the LO starts no longer saturates its gain window.
       Fixed.
     - ``wake_strong_burst`` (isolated ones and zeros at -10 dBm, every
       corner, release time printed) and ``make typ RF=-10dBm``.
   * - FR7
     - The bias block's inner loops had no stability figure.
     - minor
     - The falling-current loop had 4.4 degrees of margin at tt. A 0.4 pF
       capacitor on FD makes its pole dominant. Fixed.
     - ``falling_loop_phase_margin``, ``vgm_loop_phase_margin`` and
       ``vaux_loop_phase_margin`` (two injections, every corner, 83 to 110
       degrees).
   * - FR8
     - The static-state noise estimate took its transfer at the IF.
     - minor
     - The transfer is taken at 915 MHz, and the transconductor's flicker
       terms, which a switching quad moves away from the IF, are dropped.
       The stretch attempt (200 ohm degeneration) missed 20 dB and cost the
       auxiliary pair's 6 dB, so it was dropped. The method is fixed, and the
       stretch row is unmet.
     - ``noise_figure_dsb`` at every corner (stretch, printed).

Review of the drawn core
------------------------

The landed drawn core was read as netlists and layout script and simulated,
one corner a run. DC1, DC2 and DC4 are planned for the later work of the
architecture's sections after the specification (more drawn blocks, and
selectivity, layout and trim); DC3 is fixed by the duty-cycled mode.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DC1
     - The auxiliary pair's improvement is met by 0.05 dB on the extracted
       core (6.05 dB at tt), and its 15 mismatch samples give 4.55 to 8.10
       dB, because about 21 fF of wiring on each quad source node lets the
       quad add third-order current.
     - serious
     - Planned for later work: the main and quad devices drawn as one
       diffusion stack (with AS7's short strap). Not built yet. The
       duty-cycled mode leaves the VGM and VAUX paths as they were: no
       switch is in either, and both voltages rest on their capacitors while
       EN is low, because with VLOB at VSS nothing discharges them.
     - ``iip3_aux_improvement`` on the extracted core at tt, 6.05 dB in
       run ``ci-8053523``, still met; ``iip3_aux_mismatch`` stays out of reach
       and listed in ``signoff/pending``.
   * - DC2
     - The degeneration string is mirrored, not interleaved, so a linear
       gradient reaches G_m and the tap ratio of the two sides with
       opposite signs.
     - moderate
     - Planned for later work: the P and N units of the string interleaved
       in the next drawing of the core. Not built yet.
     - Not run yet.
   * - DC3
     - With the chain settled and the LO started under a -60 dBm carrier,
       most mismatch samples at tt and ss_cold raised WAKE, for up to 1.5 us.
     - serious
     - The duty-cycled mode's hold: while READY is low each IF and detector
       link is held at its bias by a pfet switch against a stiff reference,
       and WAKE is released 0.3 us or more after the links. Fixed.
     - ``make enable-mismatch`` at tt and ss_cold, 30 samples of the whole
       chain each with the LO starting at EN under a -60 dBm carrier, on
       commit 920b4f7: every enable row met on all 30 samples at both
       corners, WAKE before READY at most 6.6e-05 % of VDD; ranges in the
       datasheet's section on duty-cycled listening
       (``doc/enable_mismatch_tt.rst``, ``doc/enable_mismatch_ss_cold.rst``).
       In CI, ``wake_low_at_enable`` (nominal, every corner, WAKE peak at
       most 5.5e-05 % of VDD in run ``ci-8053523``) and
       ``enable_step_mismatch``.
   * - DC4
     - A single -40 dBm carrier at 935 or 965 MHz raises WAKE at tt.
     - serious
     - Planned for later work: the IF band-pass of the selectivity section.
       Not built yet.
     - Not run yet.

Review of the duty-cycled listening plan
----------------------------------------

The plan of the duty-cycled mode was worked through by reading and
calculation before it was built. Every case but PR5 is fixed in the built
mode; PR5 belongs to the IF band-pass, which is later work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - PR1
     - BGOOD reran its 10 us delay at every EN rise, so a burst at READY
       was not seen for 5 to 23 us.
     - serious
     - BGOOD is latched at its first rise and cleared only through the
       supply's headroom check; READY is BGOOD, the headroom check and the
       wake-up delay together. Fixed.
     - ``wakeup_time`` (2.92, 3.81, 2.31 us at tt, ss_cold and ff_hot) and
       ``wake_after_ready`` (0.076, 0.088, 0.076 us) on the enable testbench
       in run ``ci-8053523``,
       and ``startup_with_enable_low``, with EN rising only after BGOOD.
   * - PR2
     - The average-current goal failed by arithmetic: 2.07 mA for 5 us every
       500 us is already 20.7 uA.
     - serious
     - The budget is the charge of one EN window over a 1 ms period plus
       the off current over the rest. Fixed.
     - ``listen_current``: 15.4 uA at tt in run ``ci-8053523``, an upper bound (the window
       counts EN's rise to READY plus 2 us and 1 us after EN falls).
   * - PR3
     - Thirty whole-chain samples of the EN rise at three corners would
       cost 200 to 370 CPU-minutes in CI.
     - serious
     - The nominal enable testbench runs in CI at each corner, mismatch
       runs on a block testbench of IF amplifier, detector and comparator
       driven by twice the largest LO-start step, and the whole-chain
       samples are the recorded ``make enable-mismatch``. Fixed.
     - ``enable_step_mismatch`` (30 samples, every corner, worst
       0.090 of the trip against 0.2 in run ``ci-8053523``), and the
       recorded runs of DC3.
   * - PR4
     - The start-up pull-up XMS1 alone drew about 1 uA, the whole
       off-current budget.
     - moderate
     - XMS1 is cut at its source while the bias is off, and every path
       left on is listed in the datasheet's off-current budget. Fixed.
     - ``off_current`` (8.1 nA at tt, 0.173 nA at ss_cold) and
       ``off_current_hot`` (2.26 uA at ff_hot) in run ``ci-8053523``, from a
       1 ms transient
       with EN low.
   * - PR5
     - A band-pass low edge in the first IF link would cost about 1 dB of
       conversion gain at ff_hot, where the margin is 0.67 dB.
     - moderate
     - Planned for later work with the band-pass: both edges after the
       first stage. Not built yet.
     - Not run yet; ``conversion_gain`` at ff_hot stays the guard
       (8.67 dB in run ``ci-8053523``).
   * - PR6
     - VIFCM's divider can't hold six links quickly: about 1.35 us of time
       constant, still 40 mV off at 3 us.
     - moderate
     - A stiff divider in each of the IF amplifier and the detector, switched
       on only while the links are held; T_WU sized from the enable
       testbench. Fixed.
     - ``enable_step_mismatch`` at READY, and ``bias_settled_at_ready``
       (every bias within 0.26 % of its settled value at READY,
       worst corner).

Second review of the plan after the specification
-------------------------------------------------

Read against the landed cells and the start-up logs of a full run, and
worked by arithmetic. AS1, AS2 and AS4 are fixed in the duty-cycled mode;
AS6's testbench budgets are kept, but CI as a whole is over its 45 minutes
and stays open; AS3, AS5 and AS7 belong to later work (selectivity, the trim
and the second drawing of the core) and say so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - AS1
     - BGOOD never rose if EN stayed low through the supply ramp, and a
       latch with no defined power-up state could come up set on a slow
       ramp.
     - serious
     - The bias runs while EN is high or BGOOD is low; the latch comes up
       cleared and is held clear while the headroom check is low; READY is
       gated by that check. Fixed. In runs ``ci-5b4c5e7`` (one ff_hot
       sample) and ``ci-7d10afc`` (one ss_cold sample) BGOOD fell in the
       first EN window; the cause was the testbench's 100 ns largest
       step, which let the delay's edge and the latch move in one step,
       and the testbench now puts a time point every 20 ns through that
       window (design failures, "BGOOD falling in the first EN window").
     - ``startup_with_enable_low``, ``wake_low_with_enable_low`` and
       ``bgood_with_enable_low``: 30 samples at every corner, at the 10 us
       and 500 us ramps with EN low: READY at most 3.15, 4.15 and 2.45 us
       after the first EN window at tt, ss_cold and ff_hot in run
       ``ci-8053523``, all 180 runs met. ``slow_ramp_wake`` and
       ``bgood_supply_level`` keep the 500 us ramp with EN tied high.
   * - AS2
     - A delay made from I_REF alone would give about 6.7 us at ss_cold
       against 5 us.
     - serious
     - The delay current mixes I_REF and the falling current as the main
       pair's current does, into a 4 pF MIM capacitor, set at ss_cold with
       margin. Fixed.
     - ``wakeup_time`` at every corner (2.92, 3.81, 2.31 us), and
       ``bias_settled_at_ready`` at ff_hot, where T_WU is shortest
       (0.26 %), in run ``ci-8053523``.
   * - AS3
     - A second-order high side would let a 935 MHz blocker wake the chain
       at ff_hot.
     - serious
     - Planned for later work: a fourth-order high side in the IF
       band-pass. Not built yet.
     - Not run yet.
   * - AS4
     - A held link released under a signal keeps the instantaneous IF
       voltage, so DET - DREF could pass the trip for 50 to 180 ns after
       the release.
     - moderate
     - READY, and with it WAKE, comes at least 0.3 us after the links are
       released, through an RC delay in the bias cell. Fixed.
     - ``enable_step_mismatch``, ``wake_low_enable_step_mismatch`` and
       ``ready_after_release_mismatch`` (a 10 MHz tone at the level of a
       -56 dBm carrier at four phases of the release, 30 samples, every
       corner; least gap 0.411 us in run ``ci-8053523``), ``ready_after_release`` on
       the whole chain, and the planted fault ``ready_with_release``,
       which ``ready_after_release_block`` (the same testbench with
       nominal devices, every corner) must catch.
   * - AS5
     - The trim can't be loaded, and its power-up code decides a binding
       row.
     - moderate
     - Planned for later work with the trim. Not built yet.
     - Not run yet.
   * - AS6
     - The new testbenches could push CI past its time.
     - moderate
     - A budget for each new testbench: the enable testbench at most 15
       CPU-minutes a corner, the block mismatch testbench at most 20 for its
       30 samples. The mode logic is a block of its own (aldwake_mode),
       which the always-on block testbenches tie to its always-on levels.
       CI as a whole does not keep to its 45 minutes, which stays open in
       ``signoff/pending``.
     - Run ``ci-8053523``: the enable testbench took 22.8 run-minutes for
       its three corners (7.6 a corner against 15) and the enable-step
       testbench 25.9 for its 93 runs (8.6 a corner's 31 runs against 20);
       the start-up testbench with EN low took 34.0 and the off-current
       testbench 3.7. The whole of ``.ci/run`` took 89 min 43 s on 8 cores
       (specification check 4747 s, planted faults 600 s), over its 45
       minutes, with 631 run-minutes in the specification check and 14
       single-thread decks of the lowest scheduling weight beside it (design
       failures, "Mismatch runs cut off beside CI"). The bias cell's mode
       logic took the always-on block testbenches from 74 to 161
       transistors, and the first 200 ns of the conversion-gain testbench
       at tt took 2.3 times the device-load time at the same time points
       (scratch runs, not kept). The CI run of commit a5ea5a1 then ran past
       its 7200 s time-out (design failures, "CI past its two-hour
       time-out"). Since commit c761ec2 the mode logic is a block of its
       own, aldwake_mode, which the always-on block testbenches tie to its
       always-on levels, with the same figures at tt within 0.1%.
       Run ``ci-c761ec2`` took 7259 s in all, past the 7200 s time-out
       (specification check 6178 s, planted faults 1025 s, where the
       detector-replica fault ran its 90 samples one after another; it now
       aims at a row with nominal devices, three short runs, not yet
       measured in a full run), with 820 run-minutes in the
       specification check: threshold 119 (93 runs), IIP3 115 (33),
       auxiliary pair 106 (16), start-up with EN low 86 (186), enable step
       61 (93), enable 57 (3), strong burst 54 (3), wake 51 (3), slow ramp
       28, block supply step 24, pattern 24, supply step 23, comparator 19,
       start-up 16 and the rest 27. On that run the enable testbench took
       18.9 run-minutes a corner against its budget of 15, and the
       enable-step testbench 20.3 for a corner's 31 runs against 20. The
       machine ran slower than in run ``ci-8053523``: on the cells before
       the split the two-tone testbench at tt took 355 s in a scratch run,
       eight runs at a time, against 256 s a run on average in run
       ``ci-8053523`` (141 run-minutes for 33 runs). Tying the mode control
       in the always-on whole-chain testbenches (wake, strong burst, pattern
       and supply current, 134 run-minutes) would save more, but would take
       those whole-chain rows off the full top level, so it is not done.
       Not adopted: ngspice's device bypass moved the conversion gain by
       +0.09 dB and the threshold's mixer gain by +0.35 dB at tt, and KLU
       gave the same two-tone figures but no shorter run on a 40 ns
       profile, where device evaluation takes 72% of the time (scratch
       runs, not kept). Fewer samples or a coarser step would ease a gate.
       Listed as ``ci_time`` in ``signoff/pending``.
   * - AS7
     - Shared diffusion can't leave DP with no wire; a short strap remains.
     - moderate
     - Planned for later work with DC1. Not built yet.
     - Not run yet.
