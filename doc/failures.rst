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

False wake on a slow supply ramp (not fixed)
   The BGOOD delay is a time, so it covers the 10 us ramp of the start-up
   testbench but not a slower one. With a 500 us ramp, the same ff_hot sample
   raises BGOOD at 0.65 V, and WAKE follows VDD from 0.65 to 1.25 V, because
   the comparator's input pair has no headroom until DET, at two thirds of VDD
   less a follower's V_GS, has risen far enough. The fix needs a supply
   condition in BGOOD that tracks the comparator's headroom, or a comparator
   output that rests low while its pair is starved, and is still open.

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
   discharge by about 0.2 us. This failure is not fixed yet.

   Links of 1 us at the input and 2.5 us between the stages brought the
   release to 0.52 us at tt and 0.61 us at ss_cold, but they were taken out
   again. With mismatch, the mixer's output offset changes by 30 to 50 mV
   when the LO starts switching, and the long input link held that step for
   several microseconds. The IF amplifier saturated through the threshold
   bench's gain window (chain gain down to 28.8 dB). The same step at
   power-up could outlast BGOOD's delay, which was not simulated.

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
