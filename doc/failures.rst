Design failures
===============

Each failure met while the first cut was built, with its cause and fix. A
failure that is not fixed yet says so and is listed in ``signoff/pending``.

Bias
----

Reference starved at ss_cold
   The beta multiplier's ratio-4 device sat in triode at ss_cold. A
   pfet_01v8 mirror needs about 1.36 V of V_SG there. The mirrors are
   pfet_01v8_lvt.

No headroom in the falling-current loop
   At 1.62 V the V_GS/R loop (nfet_01v8 V_GS, follower and pfet diode) needed
   more than the supply. The loop uses nfet_01v8_lvt devices, the lower one in
   weak inversion.

Threshold sink at a sixth of a unit
   Five series mirror units gave a sixth of the unit current, not a fifth,
   because of body effect on the upper units. Four units in series give
   2.2 uA.

BGOOD following VDD early in the ramp
   Below about 0.6 V the start-up pull-up lost to leakage, so the sense node
   sat low and BGOOD rose with VDD. A 0.2 pF MIM capacitor from VDD couples the
   sense node up with the ramp.

WAKE pulse when the loop starts
   At tt WAKE pulsed to 64% of VDD as the bias started, because BGOOD rose at
   10% of I_REF while DET - DREF swung 0.11 V for about 0.4 us. BGOOD is now
   delayed by a small current charging 0.8 pF (3.5 us at tt).

BGOOD leaking high at ff_hot
   At V_SG = 0 an lvt pfet leaks more than an nfet conducts at a gate of
   VDD below 0.5 V, so BGOOD followed VDD at ff_hot. The BGOOD output pull-up
   is a pfet_01v8.

Falling-current loop with 4 degrees of phase margin
   Opened at the follower's gate, the V_GS/R loop crossed unity near 520 MHz
   with 4 degrees of margin at tt, because its only capacitance at FD was the
   follower's gate and the pole at FG lies below that crossing. A current step
   into FD overshot by 85%. A 0.4 pF MIM capacitor on FD (XCFD) brings the
   crossing to 21 to 46 MHz and the margin to 83 to 87 degrees over the corners.

WAKE pulse at ff_hot with one offset sample
   With 30 mismatch samples of the start-up bench, sample 29 at ff_hot pulsed
   WAKE to 61% of VDD. I_REF comes up early in the ramp at ff_hot, so BGOOD
   rose at 6.0 us, while VDD was still at 1.18 V. DET - DREF was well below the
   threshold, but the comparator's output stage was not yet decided and its
   level-converter output still sat high. The BGOOD delay is now about 10 us
   (XMD1 at l = 12), so BGOOD rises after the 10 us ramp at every corner (10.1
   to 11.9 us at ff_hot, 23 to 35 us at ss_cold).

False wake on a slow supply ramp
   The BGOOD delay is a time, so it covers the 10 us ramp of the start-up
   testbench but not a slower one. On a 500 us ramp BGOOD rose near 0.6 V,
   while the comparator's input devices still sat in triode under DET (about
   30 mV across them at 0.79 V), and WAKE followed VDD up to about 1.19 V on
   12 of 30 samples at ff_hot and one at tt. A replica of the comparator's
   headroom (a detector follower, half an input device and a load at twice
   its current density) now discharges the delay capacitor until the tail
   clears the load's V_GS, so the delay starts near 1.36 to 1.41 V at ff_hot
   and 0.99 to 1.06 V at ss_cold. The first sizing of that replica (XHN at
   l = 4 w = 1, for a 0.2 V margin) raised BGOOD only at 1.78
   to 1.89 V at ff_hot, too near the 1.88 V that the supply step reaches, so
   XHN is l = 2 w = 2. The slow-ramp testbench and its rows were added with
   the fix.

WAKE leak through the output pull-up at ff_hot
   Near VDD = 0.28 V at ff_hot, before any bias runs, the comparator's output
   pull-up (pfet_01v8, l = 0.15) leaks about 4 nA at V_SG = 0, more than the
   pull-down conducts with 0.24 V on its gate, and WAKE reached 6.9 to 10.1%
   of VDD on the 500 us ramp (10.9% at ff_hot_low). BGOOD plays no part in
   this. A pull-up at l = 0.3 gave 0.030 to 0.039% on all 30 ff_hot samples in
   a copy.

IF amplifier, detector and comparator
-------------------------------------

WAKE leaking high during the supply ramp at ff_hot
   With the comparator's output pull-up a pfet_01v8_lvt, WAKE rose to 18% of
   VDD at ff_hot while VDD passed 0.4 to 0.5 V, although BGOOD was low. The
   pull-up is a pfet_01v8, and the peak falls below 1%.

Rising trip below the threshold
   The rising trip came 1.4 mV below I_TH*R_TH, because the pair's drains sit
   0.6 V apart while WAKE is low and the latch regenerates before the currents
   balance. One cross-coupled load device is 1% wider than its diode.

Hysteresis collapse with a low detector level
   With DET near 0.2 V, and at ff_hot, the hysteresis fell below 1 mV and the
   trip error grew to 3 to 5 mV. The input pfet on one side was in triode.
   VIFCM and VDCM moved from 0.9 V to two thirds of VDD (1.2 V at tt), the
   pair grew from 20/4 to 40/4 and the load from 4/2 to 8/2.

Slow comparator after widening
   The delay grew to 75 ns, because a latch loop gain near 1.06 on heavier
   internal nodes regenerates slowly. Quarter-size output mirrors brought it
   to 65 ns, which the 0.5 us wake-latency limit allows.

IF gain spread with the bias current
   An 11% sigma of I_REF over mismatch samples gave 1.2 dB sigma of IF gain.
   The IF and detector mirrors are larger. The remaining spread comes from
   I_REF and is open for the corners and mismatch work.

Detector moved by a supply step
   At tt under a -60 dBm carrier, a 0.1 V step of VDD in 100 ns moved
   DET - DREF from 1.8 mV to 20.4 mV, beyond the trip near 17.4 mV. AP and AN
   follow VDD through their loads and the detector gates followed them through
   their links, while the replica gates sat on VDCM. The replica gates now take
   the common mode of AP and AN through a link of the same 200 ns time
   constant, and the comparator filters its reference like DET. The
   excursion fell to 2.3 mV (0.13 of the trip) on the whole chain.

Threshold dip on a supply step
   With the reference filtered, a supply step still moved the comparator's
   input by about 4 mV, because the reference filter saw R_TH in series with
   its own resistor and lagged DET. The reference filter resistor is the
   detector's 25 kohm less R_TH.

WAKE held through the zero after a strong burst
   At -10 dBm WAKE fell about 1.1 us after a burst at tt and 1.3 us at
   ss_cold, so the zero after every one read as one. A burst that ends
   abruptly leaves each AC link charged by up to the signal amplitude over
   omega*tau, depending on the IF phase at the end. The 100 kohm input link
   kept about 10 mV, which the three stages amplified into 0.6 V at AP - AN,
   and the detector rectified that step. DET then discharged from about
   0.2 V through an RC near 130 ns, which the comparator's input pair
   lengthens. The detector filter resistor is now 25 kohm, which shortens the
   discharge by about 0.2 us, which was not enough.

   Links of 1 us at the input and 2.5 us between the stages brought the
   release to 0.52 us at tt and 0.61 us at ss_cold, but they were taken out
   again. With mismatch, the mixer's output offset changes by 30 to 50 mV
   when the LO starts switching, and the long input link held that step for
   several microseconds. The IF amplifier saturated through the threshold
   bench's gain window (chain gain down to 28.8 dB). The same step at
   power-up could outlast BGOOD's delay, which was not simulated.

   Fixed with three changes. Every IF link is now 2 pF with 500 kohm (1 us),
   so the charge left after an abrupt end is small. The comparator's
   cross-coupled load, which a strong burst drove hard enough to leave X at
   VSS and add about 160 ns to the release, is now a mirror, with the
   hysteresis as a switched current of about 0.8 uA into the other side
   while WAKE is high. The threshold testbench now composes the threshold at
   the IF amplifier's input, because the mixer's output offset step when the
   LO starts would hold the IF amplifier saturated through the gain window.
   The strong-burst testbench then read no bit errors, with the release 0.43,
   0.49 and 0.35 us after the last burst at tt, ss_cold and ff_hot, and the
   8-bit pattern at -10 and -40 dBm at tt was clean (``signoff sim`` at one
   corner, /tmp/aldwake_runs/h1, burst2, burst3, pattern_m10 and pattern_m40).

WAKE high for 1.5 us after the LO starts
   The first whole-chain run over mismatch samples, with a -60 dBm carrier,
   raised WAKE on nearly every sample from about 65 ns to 1.5 us. On ss_cold
   sample 1, DET - DREF reached 96 mV and was back at 2.1 mV by 2 us, against
   a trip near 14 mV. The testbench starts the LO at t = 0 from the operating
   point, and on a mismatch sample that start steps the mixer's differential
   output offset, which the 1 us IF links carry to the detector. Both LO
   sources, the one that starts at -0.6 V and the one that starts halfway up
   its edge, gave the same pulse. In the product the LO runs while the supply
   comes up, and BGOOD holds WAKE low for about 10 us, so the quiet-wake
   testbench now reads WAKE from 2 to 2.6 us and prints the start transient
   apart. An LO that is started after BGOOD, as the later duty-cycled LO
   enable will do, must hold WAKE low for about 2 us. The runs are the
   first ``make wake-worst`` run, which became ``make wake-quiet``, and two
   3 us reruns of ss_cold sample 1 in /tmp/aldwake_runs/me/wq_long (not
   kept).

Glitch on WAKE at the trip
   The first switched hysteresis current had its switch on the source side,
   and switching it kicked IB_CMP through the current source's gate
   capacitance, which glitched WAKE. The switch is on the drain side.

Rising trip 2.3 mV low at ff_hot
   A short pfet_01v8_lvt hysteresis switch leaked about 0.2 uA into Y at
   ff_hot. The switch is a pfet_01v8 with l = 1.

Comparator trip read after the decision
   The comparator testbench read the trip at DET, which the pair's tail
   kicks by about 3.6 mV through the input gate capacitance once the output
   flips. The trip is read at the ramp source.

Threshold spread set by the reference current
   At ss_cold the threshold's sigma over 30 samples was 2.2 dB, and after
   the changes above 1.78 dB (3 sigma low edge -56.92 dBm against -56). The
   FR1 filters are not the cause. I_REF itself varies by 10.6% sigma at
   ss_cold, mostly from the beta multiplier's pfet_01v8_lvt mirror (8/1,
   about 3.8 mV sigma of V_T each), then R_B, and the IF amplifier's gain
   follows about I^1.7 there, because its later stages sit near weak
   inversion. The reference mirror and every mirror of PG now use one 8/4
   unit (the same W/L and current density a finger as the old 2/1, with 16
   times the gate area), and R_B is w = 1.41 l = 17.85. Because the longer
   unit runs at its nominal ratio where the l = 1 copies ran 15 to 29% high,
   the auxiliary and quad replica sources were widened to hold VAUX and VLOB
   within 1 mV, and the BGOOD delay device was lengthened to l = 15 to hold
   its current. I_REF's sigma fell to 3.2% at ss_cold, and the threshold's
   3 sigma window to -54.59 to -48.63 dBm at ss_cold, -52.96 to -48.62 dBm at
   tt and -49.02 to -46.59 dBm at ff_hot (``signoff sim`` with 30 samples in
   a copy of the working tree, /tmp/aldwake_runs/h5, thr_ss and thr_tt_ff).
   Start-up settling doubled (3.8, 6.7 and 2.4 us), from the larger gate
   capacitance on PG, and stays inside 20 us.

Mixer
-----

IIP3 near 4.5 dBm, made worse by the auxiliary pair
   With 0.55 V of LO on the quad gates, the main drain rose to 0.79 V at the
   LO peak and the quad left saturation. Shunt capacitors in the LO coupling
   cut the gate swing to 0.32 V, which was worth about 5 dB.

Auxiliary pair nulled the transconductor but not the mixer
   With 100/0.5 loads the load carried a fifth of the IF current, and the CMFB
   modulated its output conductance at the IM2 frequency. Loads of 200/1 fix
   it, and they also raised the conversion gain from 8.4 dB (load r_o near
   7.6 kohm) to about 11 dB.

Null too shallow with the tap halfway
   The tap voltage follows the signal and cancels part of the auxiliary gate
   drive. The tap sits a quarter of the way up R_s (225 and 75 ohm).

Main drain in triode with VLOB at 1.0 V
   The quad's V_GS with body effect is about 0.8 V, so 0.35 V at the crossing
   needs VLOB near 1.17 V at tt. VLOB comes from the quad replica.

Core main current 15% low against its replica
   The diode-connected main replica ran at a V_DS of 0.82 V while the core's
   main devices sit near 0.24 V, so the core carried 338 uA for the replica's
   401 uA, and the auxiliary V_GS differed from its replica's by 36 mV. Both
   replicas now sit under quad copies gated from VLOB, so their drains are
   where the core's are at the LO crossing, and the difference is below 0.4 mV
   at every corner.

Auxiliary improvement hidden by the IF amplifier
   At -20 dBm per tone the IF amplifier's first stage clipped, and its 48/0.3
   input devices drew a nonlinear current through their Cgs. That set the
   mixer's IIP3 near 6 dBm, below its 8 dBm with the auxiliary gates off, so
   the auxiliary pair showed -1.5 dB of improvement. With a linear stand-in
   load the same mixer gave 10.7 dBm off and 26.5 dBm at the VAUX optimum. The
   IF amplifier now starts with a degenerated stage (16/0.15 lvt inputs, 2.35
   kohm to one shared tail) that stays linear at 0.27 V peak, and a third stage
   restores the gain.

Bench stimulus traps
   Two SIN() terms on one voltage source silently gave a wrong stimulus, so the
   two-tone source uses two sources in series. ngspice's fft zero-pads to a
   power of two, so the benches take 32768 points at a 12.207 ps step.

Split-tail noise in the degenerated IF stage
   Two tails with the degeneration resistor between the sources raised the
   input noise from 12 to 33 nV/rtHz, because the tails' noise appears
   differentially. The stage uses one shared tail with half the resistor on
   each side (18 nV/rtHz).

IIP3 moved by the simulator settings
   The two-tone figure at tt read 17.8 to 20.8 dBm as reltol, the largest
   step and the record changed, because the IM3 lines lie about 75 dB below
   the tones. With the 10 ps step of the first cut, reltol 1e-3, 1e-4 and
   1e-5 gave 19.9, 17.8 and 20.8 dBm. At 5 ps they gave 20.3, 20.3 and
   19.8 dBm, and at 2.5 ps 20.4, 20.4 and 20.5 dBm. A 1.25 ps step gave
   20.5 dBm and an 800 ns record 20.5 dBm. The iip3 and iip3_aux testbenches
   use a 2.5 ps step and reltol 1e-4, where halving the step, doubling the
   record and tightening reltol tenfold each move the figure by 0.1 dB or
   less (tt, ss_cold and ff_hot). A run takes about 105 s at tt instead of
   30 to 45 s. The study ran on the schematic of the first cut with
   ``signoff sim`` at one corner per deck variant.

   The record was later shortened to one 5 MHz period to save CI time. On
   the extracted core of commit d54078e, a 200 ns record after the same
   400 ns of settling gave 14.24, 10.64 and 15.42 dBm at tt, ss_cold and
   ff_hot against 14.29, 10.66 and 15.45 dBm, and moved each side's figure by
   0.2 dB or less. Shortening the settling to 200 ns as well moved the lower
   side at tt by 0.6 dB, so the settling stayed at 400 ns. The runs are
   ``signoff sim`` of the two deck variants in a clone of that commit, in
   /tmp/aldwake_runs/me/study_rec, study_rec_c and study_rec_c2 (not kept).

   The settling was then traced to the LO source. Its trapezoid started at
   -0.6 V, so the operating point charged the quad's gate links to a
   switched state, and those links (20 kohm and 1.84 pF, 37 ns) took a few
   hundred nanoseconds to forget it. Each LO period now starts halfway up its
   rising edge, where the source sits at its average. With that source, 200
   ns of settling gave 13.82, 10.01 and 15.26 dBm at tt, ss_cold and ff_hot
   against 13.83, 10.02 and 15.26 dBm after 400 ns, each side within 0.05 dB.
   The iip3, iip3_aux and vaux_sweep testbenches now record one 5 MHz period
   after 200 ns. On the auxiliary-pair testbench at tt this moved the
   improvement by 0.015 dB or less on the nominal run and mismatch samples 1
   and 2, and halved its run time. The runs are ``signoff sim`` of the deck
   variants on commit 3e4f5f1, in /tmp/aldwake_runs/me/lo_settle,
   lo_settle_c, aux_rec and aux_new (not kept).

Noise estimate dominated by the transconductor's flicker noise
   The static-state estimate took its transfer at the 10 MHz IF, where the
   100 pF DC blocks and the auxiliary links attenuate the signal path but not
   the circuit's own noise. With the transfer taken at 915 MHz (the 10 MHz
   gain scaled by the output short-circuit current at 915 MHz over that at
   10 MHz) the estimate at tt fell from 31.4 to 25.5 dB. More than half of the
   remaining output noise was the main pair's flicker noise at 10 MHz, which
   a static quad passes but a switching quad moves to the LO harmonics. The
   estimate drops the flicker terms of the core's nfet_01v8 devices and keeps
   the loads' (22.4 dB at tt for the first cut).

Noise attempt that cost the auxiliary pair's improvement
   The loads' thermal noise (46% of the output noise) and the degeneration
   (21%) set the estimate. Degeneration of 200 ohm with the tap still a
   quarter of the way up (R_a 150 ohm, R_b 50 ohm) and the sense resistors at
   2.7 kohm gave 20.96, 19.80 and 22.55 dB at tt, ss_cold and ff_hot, and
   the loads at 100/1 as well gave 20.5, 19.3 and 22.1 dB, with estimated
   parasitics of 25 fF on DP and DN, 35 fF on IFP and IFN and 25 fF on the
   quad gates. The degenerated pair alone was then less linear (9.5 dBm with
   the auxiliary gates off) and the best auxiliary bias gave 15.0 dBm, so the
   improvement stayed below 5.5 dB against the 6 dB that the specification
   holds at tt. The 100/1 loads also cost 2.5 dB of IIP3. The attempt was
   dropped, and the stretch row is unmet.

Gain margin at ff_hot
   Conversion gain at ff_hot was 8.30 dB against 8, and 8.19 dB with
   estimated parasitics of 25 fF on DP and DN, 35 fF on IFP and IFN and 25 fF
   on the quad gates. Wider main devices (40/0.15, eight fingers) raise G_m
   and lower V_DSAT, and sense resistors of 3.33 kohm raise R_L. On the
   schematic the gain at ff_hot is then 8.98 dB and the least mixer headroom
   65.8 mV, up from 50.3 mV. With the drawn core extracted the gain at ff_hot
   is 8.49 dB, because the extracted wiring puts about 48 fF on DP and DN
   and 146 fF on IFP and IFN, more than the estimate.

Layout
------

Licon spacing where rows shared a tap ring
   Rows of different widths stacked on one shared ring edge met it in
   T-junctions, where the contacts of the side and of the shared edge came
   closer than 0.17 um (licon.2). Every row now has its own ring, 0.6 um from
   the next, and the two are joined by first-metal bridges.

N-wells of stacked PMOS rows too close
   Two PMOS rows with their own wells left 0.07 um between the wells, under
   the 1.27 um of nwell.2a. The well is filled across the gap, so the rows sit
   in one well.

First metal short of a via on the contact bars
   A via1 is wider than the 0.23 um contact bars and gate pads, so first metal
   did not run past its ends (via.5a). Each via on a bar gets a first-metal pad
   0.06 um beyond it along the bar, and the gate straps are as tall as a via.

Poly resistors too close to their tap ring
   With 0.5 um from the resistor heads to the ring's centre line, the tap came
   within 0.48 um of the resistor (poly.9). Resistor rows keep 0.8 um.

MIM top-plate landing beside the bottom plate
   The third-metal landing of a top plate, 0.38 um below the bottom plate,
   broke capm.2b_a (1.2 um) and capm.11 (1.34 um to the MIM). The landing sits
   1.6 um below the plate, and the channel under the capacitors is deeper.

Cell named after its folder in the GDS
   Saving the cell with ``save build/layout/NAME`` made the folder part of the
   cell name, so the GDS had no cell ``aldwake_mixer_core``. The script sets
   the folder with ``cellname filepath`` before it saves.

Earlier build read back into the new one
   Magic found the previous build's .mag on its search path and drew the new
   cell over it. The script deletes the old .mag files before it starts.

Vias written without a cut
   A via placed at a centre off the 5 nm grid shrank below its cut's
   enclosure when Magic snapped its edges, and Magic then wrote the via's
   metals but no cut. DRC cannot see a missing cut, and with one size set LVS
   found both sense resistors open at their IF ends. The script snaps every
   via centre to the grid before it draws the via.

Auxiliary improvement lost in the drawn core
   With the core extracted, the auxiliary pair's IIP3 improvement at tt
   fell from 8.50 dB on the schematic to about 4 dB. The replica's tap
   voltage, its current and the resistor values all match the drawn core,
   and a VAUX sweep on the extracted core is flat (13.0 to 14.5 dBm from
   -50 to +20 mV), so no bias setting recovers it. Removing extracted
   capacitors one group at a time showed the cause: about 47 fF of wiring on
   each quad source node (DP, DN). Without those capacitors the extracted
   core gives 8.70 dB, and 25 fF on each in the schematic costs 2.7 dB. That
   capacitance lets the switching quad add its own third-order product,
   which the auxiliary pair cannot null. Most of it lies in the rows, not
   the spines (auxiliary 9.4, main 18.0 and quad 18.1 fF on DP), and the
   largest single part is the generator's first metal on both contact bars
   of every finger, 0.21 um apart over 4.9 um (0.8 fF a finger).

   A first attempt, in a copy of the layout script, drew the DP and DN bars
   in local interconnect only, with a contact pad under their own track, and
   narrowed their tracks to 0.4 um. DP and DN fell to 28.6 and 27.3 fF, the
   drawn core's own sign-off passed, and conversion gain at ff_hot rose to
   8.61 dB, but the improvement rose only to 4.90 dB at tt (mismatch samples
   1 to 3: 5.31, 5.48 and 3.20 dB). The bars then carry their current
   through local interconnect, which the capacitance-only extraction does
   not see, so the attempt was not taken into the product. The runs are
   ``signoff run signoff/aldwake_core.toml`` and ``signoff sim`` of iip3_aux
   and conv_gain in a clone of the working tree, in /tmp/aldwake_runs/h2 and
   h4 (not kept).

   A second attempt kept the generator's contact bars and moved the DP and
   DN tracks to third metal, 0.3 um wide, with their spines on fourth metal
   away from the SP and TP spines. Each unit is also turned so that a DP or
   DN bar meets its own net or a dummy across the gap between units, which
   keeps the common centroid. The metal change alone gave 42 fF, and the
   turning 34.1 and 31.7 fF on DP and DN, and the improvement at tt rose to
   5.02 dB. A third attempt, now in the product, adds the
   local-interconnect bars of the first on every DP or DN side of a unit.
   DP and DN fell to 22.0 and 20.2 fF, the drawn core's sign-off passed,
   conversion gain at ff_hot rose from 8.68 to 8.82 dB, and the improvement
   at tt is 5.92 dB (5.96 dB with the shorter record and the reduced
   netlist). Bare bars on both sides of those units gave 19.8 and 18.1 fF
   and 5.97 dB, with the other nets' current in local interconnect too, so
   that variant was not taken. The same variant with DP and DN on the outer
   tracks of each row had as much capacitance and gave 5.56 dB, so the
   improvement does not follow the total alone. The runs are in
   /tmp/aldwake_runs/h6 and me/a3_aux (not kept).

   An extraction with resistance (parasitics = "rc") was tried on the third
   attempt to see the bars' resistance. Its netlist, with 16,724 resistors,
   did not finish the auxiliary-pair or the two-tone testbench in 30
   minutes, nor the conversion-gain testbench in 36 minutes against 71 s
   without resistance, so that check was not made. By estimate, local interconnect of about 12
   ohm/sq over a bar of about 25 squares, fed from one end, puts about 100
   ohm in series with each finger, which is 15 ohm at the main drain and
   about 25 ohm at each quad device's source, small against the quad's
   1/g_m of about 200 ohm.

   A VAUX sweep on the third attempt (doc/vaux_sweep.rst) shows that no bias
   recovers it. At tt the lower IM3 side peaks near +5 mV and the upper one
   near -7 mV, and the lower of the two is at most 16.27 dBm, 0.07 dB above
   the replica's own point. The upper side, at 20 MHz, is the one the wiring
   capacitance spoils. A replica with two instead of three I_FALL fingers
   (VAUX 15 mV lower at tt) moved the peak but not its height
   (/tmp/aldwake_runs/me/a3_paf2, not kept). The replica's I_REF share was
   then cut from 3.1 to 2.2 uA and its I_FALL share by a tenth, which put
   VAUX on the peak at tt and ff_hot and raised IIP3 there by 0.08 and 0.09
   dB (me/a3_vauxC, then ``make vaux-sweep``). At ss_cold the peak lies
   22.8 mV lower, and neither share can reach it without leaving the
   other corners, because both move VAUX least at ss_cold. A third attempt
   traded the I_REF share for I_FALL (0.5 uA of I_REF, four I_FALL fingers)
   and moved VAUX by +6.0, +4.5 and +0.3 mV at ss_cold, tt and ff_hot, so
   the opposite trade moves ss_cold only 1.5 mV more than tt a step, and
   putting ss_cold on its peak would take it about 15 steps, far from the
   other two peaks (me/v3_sweep, not kept).
   With that retune the drawn core's improvement at tt is 6.05 dB, 0.05 dB
   over the limit, and its 15 mismatch samples give 4.55 to 8.10 dB
   (me/aux_final, not kept).

Duty-cycled listening
---------------------

No operating point with the latch at ss_cold
   BGOOD's latch is the one stored state in the chain. With no guess,
   Newton found no operating point on several testbenches at ss_cold, and
   the transient that ngspice starts instead could leave BGOOD low, so the
   bias never ran. The first fix guessed BGOOD set in the bias cell and
   raised ngspice's iteration limit to 500. In ``make enable-mismatch
   CORNER=ss_cold`` on the cells and enable testbench of commit 8bee9b6
   sample 26 still fell back to the transient operating point, which stopped
   with BGOOD's delay still charging (BGOOD low, DLY at 0.43 V), so the run
   began mid-way through the power-up, READY never rose in its 8 us, and
   the sample gave no wake-up figures. Each failed Newton attempt also ran
   to the raised limit: the threshold testbench's transfer deck took 32 s
   at tt against 22 s without it (scratch runs, not kept). The bias cell now
   guesses the whole settled power-on state (BGOOD, the delay node, BSET,
   the wake-up delay and DONE). With that and the default iteration limit,
   sample 26's deck gave a wake-up of 3.63 us, and the nominal bias-loop,
   comparator, off-current, start-up, slow-ramp, enable and enable-step
   testbenches at ss_cold solved their operating points without the
   transient fallback (``signoff sim`` at ss_cold, not kept). In run
   ``ci-5b4c5e7``, though, threshold sample 4 at ss_cold fell back to the
   transient at each of its transfer deck's operating points and landed
   with no signal through the IF amplifier (0.17 mV of DET - DREF at the
   largest tone), so the limit of 500 is back, beside the fuller guess.
   ``signoff sim`` of the threshold at ss_cold over 30 samples then failed
   the same way on sample 18 (not kept). The guess now covers the release
   chain too (HS, HSF, HS_OK, CLEAR, RELEASE, HOLD_N, RD and READY), and
   sample 18's transfer deck then solved every operating point without the
   fallback, with 19.6 mV of DET - DREF at the sixth tone against 1.3 mV
   (scratch run, not kept).

BGOOD falling in the first EN window
   In run ``ci-5b4c5e7``, on sample 30 of the 500 us ramp at ff_hot with EN
   low, BGOOD was set before EN rose and fell 1.8 us into the first window,
   just before DONE rose, with CLEAR, BSET and HSF low at the 100 ns steps
   the testbench records; the 10 us delay then ran again and READY came
   6.06 us after EN. A pull-down that empties HSF while the bias is off
   (XOHF, beside XOHS on HS) gave 2.34 us on that deck. In run ``ci-7d10afc``
   sample 21 of the same ramp at ss_cold found no READY at all. Cause,
   found on that sample with the sign-off's own ngspice settings: the
   testbench's 100 ns largest step on the 500 us ramp let the wake-up
   delay's DONE edge and the BGOOD latch move within one step, and Newton
   settled the latch on its cleared side (BGOOD from 1.62 V to 0.69 V in
   one step, with CLEAR at 0 V, so no clearing path conducted). It is
   numerical, not a circuit fault: with a 20 ns largest step READY came
   3.73 us after EN. Fix: the testbench puts a time point every 20 ns
   through the first EN window with a small grid source, and READY comes
   3.75 us after EN on that sample. XOHF stays, as a pull-down that
   restarts the filter at every RUN rise.

Device name taken twice
   The first pull-down on HSF was named XOHS, which the headroom sense
   already uses for HS, and every testbench with the bias cell stopped on
   ngspice's "device already exists". It is XOHF.

Off current spent by logic leakage
   A pfet_01v8_lvt of 1/0.35 with V_GS at zero leaks about 0.65 uA at
   ff_hot, so a handful of lvt logic pfets alone would spend the 5 uA of
   the off-current row. Every logic pfet is a pfet_01v8; the mirrors keep
   their lvt devices, which EN turns off by their gates.

Chain still drawing current after EN fell
   A sink's output whose diode load had lost its current floated and turned
   off only by subthreshold decay, and the IF tails mirror their diode 48
   times, so 1.6 us after EN fell the chain still drew 6.6 uA at tt. Every
   sink output is pulled to VDD while the bias is off.

BGOOD cleared by a glitch of the headroom flag
   On some ss_cold mismatch samples the headroom flag HS dipped for a few
   nanoseconds when the hold ended, and cleared BGOOD through the latch's
   clear input. A supply fault lasts far longer than 1 us, so HS reaches
   the clear and READY through a 500 kohm and 2 pF filter.

Start-up settling longer with the holds
   Not a miss. With the link holds in place, the release of the links at
   the end of the always-on start-up moves VIFCM and VDCM, and the
   bias-startup figure at tt rose from 3.81 to 6.88 us, against a limit of
   20 us (scratch runs of the bias-startup bench at tt, not kept).

READY before the release read as a missing edge
   The enable-step testbench judged a run only if READY rose after the
   release. With READY planted on the release itself (the fault
   ready_with_release), READY rose 0.9 ns before the release, and the
   testbench reported that READY had not risen and printed no figure, so
   the row would fail for a missing figure rather than by its value. The
   testbench now reads any READY edge after EN, and the gap of -0.00086 us
   fails the READY-after-release row (``signoff sim`` of the patched copy
   at tt, not kept).

No operating point with the latch at ss_cold, again
   In ``make enable-mismatch CORNER=ss_cold`` on commit 8053523 sample 1
   failed Newton at both of its operating points, with gmin and source
   stepping, and the transient fallback stopped with BGOOD low and the
   10 us delay still charging (DLY at 0.41 V), as sample 26 did before the
   fuller guess. READY never rose in the 8 us record, and with BGOOD low the
   bias stayed on after EN fell (12.7 uA of I_REF). The guess of the settled
   power-on state and the iteration limit of 500 did not reach this sample.
   An operating point alone of that sample's deck found the same state, and
   with 1 Tohm from every node to ground (ngspice's rshunt) dynamic gmin
   stepping converged to the settled power-on state (BGOOD set, DLY at
   1.62 V, the links released; scratch runs, not kept). Fix: the enable
   testbench sets rshunt to 1e12; its 818 nodes lose at most about 1.5 nA
   to it together, against the microamps of supply current that it
   measures, and the off current keeps its own testbench with no shunt. With it
   ``signoff sim`` at ss_cold gave sample 1 a wake-up of 3.52 us and met
   every enable row, and the nominal figures at tt, ss_cold and ff_hot were
   those of run ``ci-8053523`` to the printed digits (wake-up 2.92, 3.81 and
   2.31 us; not kept). In ``make enable-mismatch`` on commit 920b4f7 every
   sample at ss_cold solved its operating points by Newton and met every
   enable row. At tt the nominal deck and 6 of the 30 samples still fail
   Newton and land on the settled state through the transient fallback
   (READY rose and every row was met on each).

Mismatch runs cut off beside CI
   ``make enable-mismatch`` at tt and ss_cold ran beside a CI run on the
   same 8 cores. The kernel schedules each session as one group with an
   equal share, whatever its nice value, so in that CI run
   (``ci-8053523-first``, stopped during the planted faults) the pattern
   and auxiliary-pair testbenches at tt ran past signoff's 30-minute
   time-out. Once the mismatch runs' groups were given the lowest weight,
   their samples 24 to 30 at both corners ran past signoff sim's own
   time-out in turn, and the records list them with no figures. Fix: the
   CI run was started again (``ci-8053523``). Beside it the 14 cut decks
   were run again by hand at the lowest weight, but without the
   ``.spiceinit`` that signoff writes for each run (no compatibility mode,
   so every operating point fell back to the transient), so they were
   stopped and not used. ``make enable-mismatch`` was then run again at tt
   and ss_cold alone on the machine with ``JOBS=8``, on commit 920b4f7,
   about 30 minutes a corner, and every one of the 30 samples at each
   corner gave its figures and met every enable row. Nothing should run
   beside CI or beside a mismatch run.

Testbenches
-----------

Whole-chain testbenches slower than needed
   The whole-chain transients ran at a 20 ps step limit, 55 points an LO
   period, and the wake testbench took about 7.5 minutes a corner. With a
   40 ps limit it gave the same latency (0.10197 and 0.12972 us), the same
   five bit levels and the same quiet peak to three digits at tt and
   ss_cold, in half the time. On the whole-chain supply-step testbench at tt
   it moved the largest DET - DREF excursion from 2.388 to 2.370 mV. The
   wake, pattern, quiet-wake and supply-step testbenches use 40 ps. The runs
   are ``signoff sim`` of both deck variants in a clone of commit d54078e, in
   /tmp/aldwake_runs/me/study_step and study_step2 (not kept).

   The strong-burst testbench followed later. At 40 ps it gave 0 bit errors
   and release times of 0.4259, 0.4875 and 0.3406 us at tt, ss_cold and
   ff_hot, against 0.4260, 0.4877 and 0.3404 us at 20 ps, in 5.5 instead of
   9.4 minutes a corner (/tmp/aldwake_runs/me/burst_step, not kept).

CI past its two-hour time-out
   The CI run of commit a5ea5a1, a change to the datasheet alone, was
   stopped at its 7200 s time-out in the specification check; the same
   testbenches had taken 89 min 43 s in run ``ci-8053523``. The always-on
   block testbenches carried the bias cell's 82 mode devices (the BGOOD
   latch, the wake-up delay, the headroom sense, the release and READY)
   and ngspice evaluated each at every time point, although with EN high
   every one of them sits at a rail (device evaluation took 72% of a 40 ns
   two-tone profile at tt, measured after the split). Fix: the mode logic
   is a block of its own, aldwake_mode, and the always-on block testbenches
   tie its outputs to the rails and leave its logic out, while every
   testbench that starts the bias, steps the supply or drives EN, and every
   whole-chain testbench, keeps it. At tt the changed testbenches gave the
   same figures as before within 0.1% (the comparator's trip 17.634 and
   17.644 mV, the detector's output at -50 dBm 18.436 and 18.424 mV), and
   one run each took 193 instead of 355 s for the two-tone testbench, 300 instead of 777 s for the auxiliary pair, 78
   instead of 152 s for the conversion gain and 63 instead of 180 s for the
   threshold composition (``signoff sim`` at tt in scratch clones of
   a5ea5a1 and of the split, six to eight runs at a time, not kept).
   Run ``ci-c761ec2`` of the split then took 7259 s in all on this
   machine, still past the time-out, with 1025 s in the planted faults,
   where the detector-replica fault ran its 90 mismatch samples one after
   another. That fault now aims at a row of the block supply-step
   testbench with nominal devices, which it misses at tt and ss_cold (0.70
   and 1.01 of the trip against 0.5) in three short runs; a full CI run of
   that change has not been made (design review, AS6).

Shared control lines loaded as a circuit
   To share the latency measure between the wake testbench and the model's
   latency testbench, the measure was first a command file read with
   ngspice's ``source``. That loads the file as a new, empty circuit, and an
   analysis run after it simulated nothing. The shared lines are read with
   ``.include`` inside the ``.control`` section, which adds them as
   commands, and the step time reaches them through ``.csparam``.

Extracted core slower than its schematic
   Magic writes every finger of the drawn core as its own transistor, 106
   units with the dummies, against 22 devices in the schematic, and each
   testbench that holds the core ran about twice as long as on the
   schematic. The auxiliary-pair testbench took 13 minutes a sample in CI.
   ``make netlist`` now merges the units that share all four nets, model and
   length into one multi-finger device with the summed width, junction areas
   and perimeters (``scripts/reduce_extracted.py``), drops the dummies whose
   terminals are all on one net, and keeps every extracted capacitor. Both
   configurations simulate that netlist, and signoff's pex check compares
   its capacitance with Magic's own extraction. On the two-tone testbench
   at tt the reduced netlist gave 13.871 against 13.848 dBm, in half the
   time (/tmp/aldwake_runs/me/red_test and t_ext, not kept).

IIP3 testbench refused a power sweep
   ``signoff sim --at power_dbm=...`` refused the two-tone testbench,
   because the tone power appeared only inside the expression for the source
   EMF. The deck now derives ``tone_dbm`` from ``{power_dbm}``, as the
   pattern testbench derives its burst level, and also prints the line
   levels that ``make iip3-sweep`` plots. The circuit and the simulator
   settings are unchanged, and the figure at -20 dBm is the same 16.28 dBm
   at tt.

IIP3 sweep missing rows away from -20 dBm
   ``signoff sim`` exits 1 on the sweep, because rows miss at tone powers
   other than the specification's. The least mixer headroom falls below
   50 mV from -15 dBm at ss_cold and from -12.5 dBm at tt, and reaches
   0.19 mV at -10 dBm at ff_hot. The sweep recipes accept exit 1, stop on
   exit 2, and fail on any run that printed no line levels.

IIP3 sweep unconverged at its low end
   Below -30 dBm the IM3 products lie more than 90 dB under the
   fundamentals. Two tt points rerun with reltol 1e-5 moved the IIP3 by
   0.15 dB at -30 dBm and 0.75 dB at -35 dBm, so the lowest points of
   ``doc/iip3_sweep.rst`` are estimates.

Threshold plot found no sample logs
   The first threshold reader looked for each sample's ``run.log``, but a
   command bench writes ``command.log``. The reader takes ``command.log``,
   and checks the samples against the 3-sigma pair in ``spec/values.csv``.

Model
-----

Mixer load taken with the quad static
   The first fit took R_L with the quad held in one state and read 2735
   ohm, which put the model's gain about 0.5 dB high. The quad's crossings
   join the outputs twice an LO period, so the load is taken with the LO
   running (2578 ohm at tt). With the outputs shorted, the switching run
   then gave an effective G_m of 1.994 mS against G_m times the switching
   factor of 1.993 mS.

Transconductance taken at the IF
   G_m read 1.03 mS at 10 MHz instead of 2.01 mS at 915 MHz, because the
   100 pF DC blocks and the auxiliary gates' 1 pF links attenuate the RF
   path at the IF. The fit takes G_m at 915 MHz.

Model latency 25 ns short
   The first model gave 45.5 ns against 70.8 ns on the whole chain. It used
   the comparator's delay on a clean step, had no detector dead time, and
   derived its IF delay from the band edge. The comparator's delay is now
   fitted behind the model's own detector crossing on a -40 dBm step of the
   detector and comparator, the detector has a dead time, and the IF delay
   is the group delay of the mixer load and the IF amplifier. The model
   then gave 69.5 ns.

Square law fitted by least squares
   The detector law falls below square as the amplitude grows, so a
   least-squares fit over the transfer (0.501 /V) put the model's threshold
   at -50.37 dBm. The law is matched at the trip level by log-log
   interpolation (0.513 /V, -50.51 dBm against -50.71 dBm on the
   transistors).

Model IIP3 3.7 dB low
   Not mended. The model's IIP3 is fitted from a DC sweep of the
   transconductor and gives 12.6 dBm against 16.3 dBm on the whole mixer at
   tt. A two-tone run of the core with its outputs shorted gives 13.2 dBm,
   and weighting the DC transfer over the LO gate waveform 12.7 dBm, so
   about 3 dB of the mixer's figure comes from the output side's own
   third-order term partly cancelling the transconductor's. A single
   third-order term fitted on the transconductor cannot carry that, so the
   datasheet takes IIP3 from the transistors. The runs were scratch runs of
   the fit decks at tt (not kept).

Test logic
----------

Every output sample read as unknown
   The first testbench run reported every sample of TDO and TDO_VALID as
   unknown, while both outputs were 0. Icarus 13's ``$isunknown`` returns 1
   for a concatenation of nets, which a three-line test reproduces. Each
   output is checked with its own ``$isunknown`` in both testbenches.

Mid-shift case read three bits instead of four
   The testbench read the monitor's bit count on the same falling TCLK edge
   at which the monitor samples TDO, which is a race. The count is read one
   falling edge later, when TDO_VALID is already low.
