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

WAKE leaking high during the supply ramp at ff_hot
   With the comparator's output pull-up a pfet_01v8_lvt, WAKE rose to 18% of
   VDD at ff_hot while VDD passed 0.4 to 0.5 V, although BGOOD was low. The
   pull-up is a pfet_01v8, and the peak falls below 1%.

IF amplifier, detector and comparator
-------------------------------------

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
