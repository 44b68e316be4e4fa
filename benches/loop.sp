loop: preamplifier loop gain, probe between preamp_core's FB (driving) and IN (driven)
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

.param cdet=20p gain_lo=0

vdd vdd 0 {vdd}
xstrip in det strip
xvthp vthp ref10k value={vdd/4+0.1}
xvthn vthn ref10k value={vdd/4}
xhi vinj_hi ref10k_dec value=0.5
xlo vinj_lo ref10k_dec value=0.45
vstrobe strobe_src 0 0
rstrobe strobe_src strobe 50
ven en_src 0 0
ren en_src en 50
xgain gain_lo logic50 value={gain_lo*vdd}
xload hit vdd hitload
xbias vbl_sh vbl_thr vref_pre ib_pre ib_gf ib_sh1 ib_sh2 ib_thr ib_cmp vdd 0 bias
xtp in vinj_hi vinj_lo strobe en vdd 0 pulser
xcore gate fb pre pz fold vcasp vcas_in vref_pre ib_gf gain_lo src vdd 0 preamp_core
rgate in gate {r_gate}
rsource src 0 {r_source}
xpload fold pre vcasp vcas_in ib_pre ib_gf vdd 0 preamp_load
xsh pre pz sho vbl_sh ib_sh1 ib_sh2 vdd 0 shaper
xthr sho vbl_thr vthp vthn thp thn ib_thr vdd 0 threshold
xcmp thp thn hit ib_cmp vdd 0 comparator
iq 0 det dc 0
vprobe fb in dc 0 ac 0
iprobe 0 fb dc 0 ac 0
.nodeset v(xbias.vbn)=0.67 v(xbias.vbp)=1.02

.control
set wr_singlescale
set wr_vecnames
save v(fb) v(in) v(pre) v(fold) vprobe#branch
op
alter @vprobe[acmag]=1
alter @iprobe[acmag]=0
ac dec 20 1 10g
let vx = v(fb)
let gain_open = v(pre) / v(in)
let a0_db = db(gain_open[0])
print a0_db
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 1 10g
let iy = i(vprobe)
let vx = ac1.vx
wrdata loop_probe.txt vx iy
.endc
.end
