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
