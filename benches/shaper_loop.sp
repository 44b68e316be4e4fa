shaper_loop: loop gain of each shaper stage, probes between summing or feedback node (driving) and the ota input (driven)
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
xpre in pre sum vref_pre ib_pre ib_gf gain_lo vdd 0 preamp
xcr pre sum ain1 stage1 vbl_sh ib_sh1 vdd 0 shaper_cr
xlp stage1 feedback ain2 sho vbl_sh ib_sh2 vdd 0 shaper_lp
xthr sho vbl_thr vthp vthn thp thn ib_thr vdd 0 threshold
xcmp thp thn hit ib_cmp vdd 0 comparator
iq 0 det dc 0
vprobe1 sum ain1 dc 0 ac 0
iprobe1 0 sum dc 0 ac 0
vprobe2 feedback ain2 dc 0 ac 0
iprobe2 0 feedback dc 0 ac 0
.nodeset v(xbias.vbn)=0.67 v(xbias.vbp)=1.02

.control
set wr_singlescale
set wr_vecnames
save v(sum) v(feedback) vprobe1#branch vprobe2#branch
op
alter @vprobe1[acmag]=1
ac dec 20 1 10g
let vx = v(sum)
alter @vprobe1[acmag]=0
alter @iprobe1[acmag]=1
ac dec 20 1 10g
let iy = i(vprobe1)
let vx = ac1.vx
wrdata shaper_cr_probe.txt vx iy
alter @iprobe1[acmag]=0
alter @vprobe2[acmag]=1
ac dec 20 1 10g
let vx = v(feedback)
alter @vprobe2[acmag]=0
alter @iprobe2[acmag]=1
ac dec 20 1 10g
let iy = i(vprobe2)
let vx = ac3.vx
wrdata shaper_lp_probe.txt vx iy
.endc
.end
