cd tt_temp_105.0 && ngspice -b run.sp
