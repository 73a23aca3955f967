* aldwake model fit wake-up time
.include $ROOT/benches/include/sources.spice
.include $ROOT/cells/aldwake_mixer.spice
.include $ROOT/cells/aldwake_top.spice

* Drop EN for 2 us, then raise it with the sources at rest
Vdd vdd 0 {vdd}
Ven en 0 PWL(0 {vdd} 1u {vdd} 1.002u 0 3u 0 3.002u {vdd})
Venv env 0 0
Xrf rfp rfn env bench_rf_source
Rlop lop 0 50
Rlon lon 0 50
Xtop rfp rfn lop lon en wake ready vdd 0 aldwake_top
Cwake wake 0 1p
Cready ready 0 1p

.control
set num_threads=1
save vdd ready @m.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
op
let iref = 1e6 * @m.xtop.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"
tran 5n 10u 0 5n
let half = v(vdd)[0] / 2
let ready_at = -1
meas tran ready_at when v(ready)=$&half rise=1 td=3u
if ready_at > 3.001u
  let wakeup_ns = 1e9 * (ready_at - 3.001u)
  echo "wakeup_ns = $&wakeup_ns"
else
  echo "wakeup: READY did not rise after EN"
end
.endc
.end
