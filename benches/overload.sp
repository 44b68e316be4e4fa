overload: 60 fC into the strip, the shaper's recovery to its rest, a 2 fC pulse 3 us later, and the kick on VREF_PRE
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

.param cdet=20p vth=0.1 qcal=1f qover=0 qafter=0 gain_lo=0

vdd vdd 0 {vdd}
xdut in hit vthp vthn vinj_hi vinj_lo strobe en gain_lo vdd 0 channel
.nodeset v(xdut.xbias.vbn)=0.67 v(xdut.xbias.vbp)=1.02
xstrip in det strip
* 2 ns of current with 0.5 ns edges; the hit's middle is at 1.00125 us
icalib 0 det pulse(0 {qcal/2n} 1u 0.5n 0.5n 1.5n 10 1)
iover 0 det pulse(0 {qover/2n} 1u 0.5n 0.5n 1.5n 10 1)
iafter 0 det pulse(0 {qafter/2n} 4u 0.5n 0.5n 1.5n 10 1)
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
save v(xdut.sho) v(xdut.pre) v(xdut.vref_pre) v(hit)

* threshold at 0.8 fC from a 1 fC calibration
tran 0.1n 1.8u 0 0.5n
meas tran base avg v(xdut.sho) from=0.8u to=0.99u
meas tran peak max v(xdut.sho) from=1u to=1.6u
let gain_mv_fc = (peak - base) * 1e3
let threshold_v = 0.8 * (peak - base)
set gain_mv_fc = "$&gain_mv_fc"
alterparam vth=$&threshold_v
alterparam qcal=0
alterparam qover=60f
alterparam qafter=2f
reset

tran 0.1n 5u 0 0.5n
meas tran rest avg v(xdut.sho) from=0.8u to=0.99u
meas tran vref_rest avg v(xdut.vref_pre) from=0.8u to=0.99u
meas tran pre_rest avg v(xdut.pre) from=0.8u to=0.99u
meas tran pre_min min v(xdut.pre) from=1u to=4u

* recovery: the last time before the 2 fC pulse that the shaper is more than 5 mV from its rest
let hit_time = 1.00125u
let window = (time ge hit_time) * (time lt 3.99u)
let outside = abs(v(xdut.sho) - rest) gt 5m
let last_outside = vecmax(outside * window * time)
let recovery_us = (last_outside - hit_time) * 1e6
let shaper_min_mv = (vecmin(v(xdut.sho) + 10 * (1 - window)) - rest) * 1e3

* rising edges of HIT after the 2 fC pulse
let high = v(hit) gt 0.9
let count = length(high)
let rising = (high[1,count-1] - high[0,count-2]) gt 0.5
let later = time[1,count-1]
let fired_after = floor(mean(rising * (later ge 4u) * (later lt 4.6u)) * length(rising) + 0.5)

let after = time ge hit_time
let vref_kick_mv = vecmax(abs(v(xdut.vref_pre) - vref_rest) * after) * 1e3
let pre_swing_mv = (pre_rest - pre_min) * 1e3
let gain_mv_fc = $gain_mv_fc
print gain_mv_fc recovery_us shaper_min_mv fired_after vref_kick_mv pre_swing_mv
.endc
.end
