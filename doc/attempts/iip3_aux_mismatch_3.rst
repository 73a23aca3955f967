Auxiliary improvement over mismatch, attempt 3
==============================================

Change
   Attempt 2 with the local-interconnect bars of attempt 1 on every DP or DN
   side of a unit, and the auxiliary replica retuned onto the IIP3 peak (its
   I_REF share cut from 3.1 to 2.2 uA and its I_FALL share by a tenth).

Result
   DP and DN wiring fell to 22.0 and 20.2 fF, and the improvement at tt rose
   to 5.92 dB, then 6.05 dB with the replica on the peak. Over the 15
   fixed-seed mismatch samples at tt the improvement is 4.55 to 8.10 dB, with
   9 samples below 6 dB (clean-clone run of commit 2703cf5, ``make test``).
   On the schematic the same samples give 5.52 to 9.07 dB, with 3 below.

Outcome
   Taken into the product. With the nominal only 0.05 dB over the limit,
   about half of the samples fall below it whatever the spread, and a VAUX
   sweep on this core (``doc/vaux_sweep.rst``) shows that no bias recovers
   the upper IM3 side that the wiring spoils. Bare bars on both sides of the
   units gave 19.8 and 18.1 fF and 5.97 dB, no better. The row is recorded
   as out of reach and stays listed in ``signoff/pending`` with its best
   figure.
