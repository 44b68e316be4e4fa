pulse: gain and peaking time for an external 1 fC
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

.param cdet=20p qin=1f tq=1u

vdd vdd 0 {vdd}
xdut in hit vthp vthn vinj_hi vinj_lo strobe en vdd 0 channel
.nodeset v(xdut.xbias.vbn)=0.67 v(xdut.xbias.vbp)=1.02
xstrip in det strip
* 2 ns of current with 0.5 ns edges; its middle is at tq + 1.25 ns
iq 0 det pulse(0 {qin/2n} {tq} 0.5n 0.5n 1.5n 10)
xvthp vthp ref10k value={vdd/4+0.1}
xvthn vthn ref10k value={vdd/4}
xhi vinj_hi ref10k_dec value=0.5
xlo vinj_lo ref10k_dec value=0.45
vstrobe strobe_src 0 0
rstrobe strobe_src strobe 50
ven en_src 0 0
ren en_src en 50
xload hit vdd hitload

.control
save v(xdut.sho) v(xdut.pre) v(vdd) v(xdut.xsh.xcr.tail) v(xdut.xsh.xlp.tail) v(xdut.xsh.xlp.tail_ref)
+ v(xdut.xthr.tail_sig) v(xdut.xthr.tail_thr) v(xdut.xcmp.tail) v(xdut.vbl)
tran 0.1n 2u 0 0.5n

meas tran base avg v(xdut.sho) from=0.8u to=0.99u
meas tran peak max v(xdut.sho) from=1u to=1.6u
meas tran preamp_base avg v(xdut.pre) from=0.8u to=0.99u
meas tran preamp_low min v(xdut.pre) from=1u to=1.6u
let at_peak = (v(xdut.sho) ge peak - 1u) * (time ge 1u) * (time le 1.6u)
let t_peak = vecmax(at_peak * time)
let gain_mv_fc = (peak - base) * 1e3
let tpeak_ns = (t_peak - 1.00125u) * 1e9
let preamp_step_mv = (preamp_low - preamp_base) * 1e3
let baseline_mv = base * 1e3
let vbl_mv = v(xdut.vbl)[0] * 1e3
let vdd_v = v(vdd)[0]
let tail_vds_shaper_cr_mv = (vdd_v - v(xdut.xsh.xcr.tail)[0]) * 1e3
let tail_vds_shaper_lp_mv = (vdd_v - v(xdut.xsh.xlp.tail)[0]) * 1e3
let tail_vds_shaper_lp_ref_mv = (vdd_v - v(xdut.xsh.xlp.tail_ref)[0]) * 1e3
let tail_vds_threshold_sig_mv = (vdd_v - v(xdut.xthr.tail_sig)[0]) * 1e3
let tail_vds_threshold_thr_mv = (vdd_v - v(xdut.xthr.tail_thr)[0]) * 1e3
let tail_vds_comparator_mv = (vdd_v - v(xdut.xcmp.tail)[0]) * 1e3
print gain_mv_fc tpeak_ns preamp_step_mv baseline_mv vbl_mv
print tail_vds_shaper_cr_mv tail_vds_shaper_lp_mv tail_vds_shaper_lp_ref_mv
print tail_vds_threshold_sig_mv tail_vds_threshold_thr_mv tail_vds_comparator_mv
.endc
.end
