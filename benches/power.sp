power: idle supply current averaged from 5 to 6 us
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
xdut in hit vthp vthn vinj_hi vinj_lo strobe en gain_lo vdd 0 channel
.nodeset v(xdut.xbias.vbn)=0.67 v(xdut.xbias.vbp)=1.02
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
* the flop has its own supply, so vdd carries the channel alone
vdd_load vdd_load 0 {vdd}
xload hit vdd_load hitload

.control
save vdd#branch v(vdd)
tran 1n 6u 0 10n
meas tran supply_a avg vdd#branch from=5u to=6u
let current_ma = -supply_a * 1e3
let power_mw = current_ma * v(vdd)[0]
print current_ma power_mw
.endc
.end
