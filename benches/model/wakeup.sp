* aldwake model fit wake-up time
* The bias and mode control alone: READY comes from the mode control's latch,
* headroom sense and delay, and none of them sees the rest of the chain.
.include $ROOT/cells/aldwake_bias.spice
.include $ROOT/cells/aldwake_mode.spice

* Drop EN for 2 us, then raise it
Vdd vdd 0 {vdd}
* Drive EN as a PMIC's CMOS output does: a 2 ns edge through 1 kohm
Ven en_drive 0 PWL(0 {vdd} 1u {vdd} 1.002u 0 3u 0 3.002u {vdd})
Ren en_drive en 1k
Xbias vdd 0 run off run_d vgm vaux vlob vocm vifcm vdcm ibcm ibif ibdet ibcmp ibth pg pf ng su aldwake_bias
Xmode vdd 0 en pg pf ng su vdcm run off run_d bgood ready holdn aldwake_mode
Cready ready 0 20f

* Load VGM with the 10 pF of the RF input's terminations
Cvgm vgm 0 10p

* Hold each sink's output at VDD, as the chain's diode loads hold it near VDD
Vibcm vdd ibcm 0
Vibif vdd ibif 0
Vibdet vdd ibdet 0
Vibcmp vdd ibcmp 0
Vibth vdd ibth 0

.control
set num_threads=1
save vdd ready @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
op
let iref = 1e6 * @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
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
