pulse: gain, peaking and preamplifier rise for an external 1 fC with the comparator quiet, the kick of a firing comparator, the undershoot at 4 fC
.include board.sp
.include ../cells/channel.sp
.include ../cells/preamp.sp
.include ../cells/shaper.sp
.include ../cells/bias.sp
.include ../cells/pulser.sp
.include ../cells/preamp_core.sp
.include ../cells/preamp_load.sp
.include ../cells/shaper_cr.sp
.include ../cells/shaper_lp.sp
.include ../cells/threshold.sp
.include ../cells/comparator.sp

.param cdet=20p qin=1f vth=0.9 gain_lo=0

vdd vdd 0 {vdd}
xdut in hit vthp vthn vinj_hi vinj_lo strobe en gain_lo vdd 0 channel
.nodeset v(xdut.xbias.vbn)=0.67 v(xdut.xbias.vbp)=1.02
xstrip in det strip
* 2 ns of current with 0.5 ns edges; its middle is at 1.00125 us
iq 0 det pulse(0 {qin/2n} 1u 0.5n 0.5n 1.5n 10)
xvthp vthp ref10k value={vdd/4+vth}
xvthn vthn ref10k value={vdd/4}
xhi vinj_hi ref10k_dec value=0.5
xlo vinj_lo ref10k_dec value=0.45
vstrobe strobe_src 0 0
rstrobe strobe_src strobe 50
ven en_src 0 0
ren en_src en 50
xgain gain_lo logic50 value={gain_lo*vdd}
xload hit vdd hitload

.control
set wr_singlescale
set wr_vecnames
save v(xdut.sho) v(xdut.pre) v(xdut.vbl_thr) v(hit) v(vdd)
+ v(xdut.xsh.xcr.tail) v(xdut.xsh.xlp.tail)
+ v(xdut.xthr.tail_sig) v(xdut.xthr.tail_thr) v(xdut.xcmp.tail)

* 1 fC, threshold 0.9 V above the baseline, so the comparator stays quiet
tran 0.1n 2u 0 0.5n
wrdata pulse_quiet.txt v(xdut.sho) v(xdut.pre) v(xdut.vbl_thr) v(hit) v(vdd)
let vdd_v = v(vdd)[0]
let tail_vds_shaper_cr_mv = (vdd_v - v(xdut.xsh.xcr.tail)[0]) * 1e3
let tail_vds_shaper_lp_mv = (vdd_v - v(xdut.xsh.xlp.tail)[0]) * 1e3
let tail_vds_threshold_sig_mv = (vdd_v - v(xdut.xthr.tail_sig)[0]) * 1e3
let tail_vds_threshold_thr_mv = (vdd_v - v(xdut.xthr.tail_thr)[0]) * 1e3
let tail_vds_comparator_mv = (vdd_v - v(xdut.xcmp.tail)[0]) * 1e3
print tail_vds_shaper_cr_mv tail_vds_shaper_lp_mv
print tail_vds_threshold_sig_mv tail_vds_threshold_thr_mv tail_vds_comparator_mv

* the same pulse with the threshold at half its peak, so the comparator fires
meas tran base avg v(xdut.sho) from=0.8u to=0.99u
meas tran peak max v(xdut.sho) from=1u to=1.6u
let vth_fire = (peak - base) / 2
alterparam vth=$&vth_fire
reset
tran 0.1n 2u 0 0.5n
wrdata pulse_firing.txt v(xdut.sho) v(hit) v(vdd)

* 4 fC at the same threshold, over 3 us of tail; the comparator can fire here, because 4 fC
* steers the threshold circuit's signal pair fully
alterparam vth=0.9
alterparam qin=4f
reset
tran 0.1n 4u 0 0.5n
wrdata pulse_4fc.txt v(xdut.sho) v(hit) v(vdd)
.endc
.end
