* aldwake bench supply current
.include $ROOT/benches/include/sources.spice
.include $ROOT/cells/aldwake_mixer.spice
.include $ROOT/cells/aldwake_top.spice

* Run with the LO on and the RF source idle
Vdd vdd 0 {vdd}
Venv env 0 0
Xtop rfp rfn lop lon vdd wake ready vdd 0 aldwake_top
Cwake wake 0 1p
Xlo lop lon bench_lo_source
Xrf rfp rfn env bench_rf_source

.control
save i(vdd)
op
let iref = 1e6 * @m.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"
tran 10p 400n 0 20p

* Average over whole 5 MHz periods after settling
meas tran idd_avg AVG i(vdd) from=200n to=400n
let idd = -1e3 * idd_avg
echo "idd_ma = $&idd"
.endc
.end
