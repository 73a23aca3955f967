Auxiliary improvement over mismatch, attempt 2
==============================================

Change
   The generator's contact bars were kept, the DP and DN tracks moved to
   third metal, 0.3 um wide, with their spines on fourth metal away from the
   SP and TP spines, and each unit was turned so that a DP or DN bar meets
   its own net or a dummy across the gap between units, which keeps the
   common centroid.

Result
   The metal change alone gave 42 fF on DP and DN, and with the turned units
   34.1 and 31.7 fF. The improvement at tt rose to 5.02 dB, still below the
   specification's 6 dB.

Outcome
   Kept as the base of attempt 3. The runs were ``signoff sim`` of iip3_aux
   in a clone of the working tree (not kept). The design failures keep the
   same record under "Auxiliary improvement lost in the drawn core".
