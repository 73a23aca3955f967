* aldwake bench two-tone IIP3
.include $ROOT/benches/include/sources.spice
.include $ROOT/cells/aldwake_mixer.spice

* Power the bias
Vdd vdd 0 {vdd}
Xbias vdd 0 vgm vaux vlob vocm vifcm vdcm bgood ibcm ibif ibdet ibcmp ibth aldwake_bias

* Drive two tones of -20 dBm at 915 and 920 MHz
.param power_dbm = -20
.param emf = {sqrt(200 * 1e-3 * pow(10, power_dbm / 10))}
Xrf rfp rfn bench_rf_two_tone emf={emf}
Xlo lop lon bench_lo_source

* Load the mixer with the IF amplifier
Xmixer rfp rfn lop lon ifp ifn vgm vaux vlob vocm ibcm vdd 0 aldwake_mixer
Xifamp ifp ifn ap an vifcm ibif vdd 0 aldwake_ifamp

.control
set num_threads=1
set specwindow=none
save v(ifp) v(ifn) v(xrf.emfp)
save @m.xmixer.xcore.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xmixer.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmixer.xcore.xm2.msky130_fd_pr__nfet_01v8[vds] @m.xmixer.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmixer.xcore.xq1.msky130_fd_pr__nfet_01v8[vds] @m.xmixer.xcore.xq1.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmixer.xcore.xq2.msky130_fd_pr__nfet_01v8[vds] @m.xmixer.xcore.xq2.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmixer.xcore.xq3.msky130_fd_pr__nfet_01v8[vds] @m.xmixer.xcore.xq3.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmixer.xcore.xq4.msky130_fd_pr__nfet_01v8[vds] @m.xmixer.xcore.xq4.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xmixer.xcore.xl1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmixer.xcore.xl1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xmixer.xcore.xl2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xmixer.xcore.xl2.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* Check the bias at the operating point
op
let iref = 1e6 * @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
echo "iref_ua = $&iref"

* Record two 5 MHz periods after 400 ns of settling
tran 12.20703125p 799.987793n 400n 10p

* Take the least headroom over the record
let m1 = abs(@m.xmixer.xcore.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xmixer.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let m2 = abs(@m.xmixer.xcore.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xmixer.xcore.xm2.msky130_fd_pr__nfet_01v8[vdsat])
let q1 = abs(@m.xmixer.xcore.xq1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xmixer.xcore.xq1.msky130_fd_pr__nfet_01v8[vdsat])
let q2 = abs(@m.xmixer.xcore.xq2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xmixer.xcore.xq2.msky130_fd_pr__nfet_01v8[vdsat])
let q3 = abs(@m.xmixer.xcore.xq3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xmixer.xcore.xq3.msky130_fd_pr__nfet_01v8[vdsat])
let q4 = abs(@m.xmixer.xcore.xq4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xmixer.xcore.xq4.msky130_fd_pr__nfet_01v8[vdsat])
let l1 = abs(@m.xmixer.xcore.xl1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmixer.xcore.xl1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let l2 = abs(@m.xmixer.xcore.xl2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xmixer.xcore.xl2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let main_mv = 1e3 * min(vecmin(m1), vecmin(m2))
let quad_mv = 1e3 * min(min(vecmin(q1), vecmin(q2)), min(vecmin(q3), vecmin(q4)))
let load_mv = 1e3 * min(vecmin(l1), vecmin(l2))
let headroom = min(min(main_mv, quad_mv), load_mv)
echo "headroom_main_mv = $&main_mv"
echo "headroom_quad_mv = $&quad_mv"
echo "headroom_load_mv = $&load_mv"
echo "headroom_min_mv = $&headroom"

* Take the IF lines by FFT
* 32768 points at a fixed step put the bins on multiples of 2.5 MHz: IM3 at
* 5 and 20 MHz (bins 2 and 8), fundamentals at 10 and 15 MHz (bins 4 and 6).
linearize v(ifp) v(ifn) v(xrf.emfp)
let vif = v(ifp) - v(ifn)
let vemf = v(xrf.emfp)
fft vif vemf
let im3_low = db(mag(vif[2]))
let fund_low = db(mag(vif[4]))
let fund_high = db(mag(vif[6]))
let im3_high = db(mag(vif[8]))

* Extrapolate each side and keep the lower
* The tone power is taken from the source's own 915 MHz line.
let emf_peak = mag(vemf[366])
let power_in = 10 * log10(emf_peak^2 / 200 / 1e-3)
let iip3_low = power_in + (fund_low - im3_low) / 2
let iip3_high = power_in + (fund_high - im3_high) / 2
let iip3 = min(iip3_low, iip3_high)
echo "power_in_dbm = $&power_in"
echo "iip3_low_dbm = $&iip3_low"
echo "iip3_high_dbm = $&iip3_high"
echo "iip3_dbm = $&iip3"
.endc
.end
