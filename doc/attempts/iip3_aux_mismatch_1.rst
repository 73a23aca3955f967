Auxiliary improvement over mismatch, attempt 1
==============================================

The auxiliary pair's improvement over 15 mismatch samples at tt stays below
the specification's 6 dB on most samples, because the drawn core's wiring on
the quad's source nodes (DP, DN) spoils the upper IM3 side.

Change
   In a copy of the layout script, the DP and DN contact bars were drawn in
   local interconnect only, with a contact pad under their own track, and
   their tracks were narrowed to 0.4 um.

Result
   DP and DN wiring fell from 47.8 and 46.6 fF to 28.6 and 27.3 fF. The
   drawn core's own sign-off passed, and conversion gain at ff_hot rose to
   8.61 dB. The improvement at tt rose from 3.77 to 4.90 dB, and mismatch
   samples 1 to 3 gave 5.31, 5.48 and 3.20 dB.

Outcome
   Not taken into the product, because the bars then carry their current
   through local interconnect, whose resistance the capacitance-only
   extraction does not see. The runs were ``signoff run
   signoff/aldwake_core.toml`` and ``signoff sim`` of iip3_aux and conv_gain
   in a clone of the working tree (not kept). The design failures keep the
   same record under "Auxiliary improvement lost in the drawn core".
