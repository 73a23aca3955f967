cd sweep_missing/spec/iip3/tt_power_dbm_-15.0 && ngspice -b run.sp
