hits: threshold at 0.8 fC from a 1 fC calibration, then eight 2 fC and eight 0.4 fC injections 1 us apart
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

.param cdet=20p vth=0.1 qcal=1f q2=0 q04=0 gain_lo=0

vdd vdd 0 {vdd}
xdut in hit vthp vthn vinj_hi vinj_lo strobe en gain_lo vdd 0 channel
.nodeset v(xdut.xbias.vbn)=0.67 v(xdut.xbias.vbp)=1.02
xstrip in det strip
icalib 0 det pulse(0 {qcal/2n} 1u 0.5n 0.5n 1.5n 10 1)
itwo 0 det pulse(0 {q2/2n} 2u 0.5n 0.5n 1.5n 1u 8)
ismall 0 det pulse(0 {q04/2n} 10u 0.5n 0.5n 1.5n 1u 8)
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
save v(xdut.sho) v(hit)
tran 0.1n 1.8u 0 0.5n
meas tran base avg v(xdut.sho) from=0.8u to=0.99u
meas tran peak max v(xdut.sho) from=1u to=1.6u
let gain_cal_mv_fc = (peak - base) * 1e3
let threshold_v = 0.8 * (peak - base)
let threshold_mv = threshold_v * 1e3
print gain_cal_mv_fc threshold_mv
alterparam vth=$&threshold_v
alterparam qcal=0
alterparam q2=2f
alterparam q04=0.4f
reset
tran 0.1n 18u 0 0.5n
let high = v(hit) gt 0.9
let count = length(high)
let rising = (high[1,count-1] - high[0,count-2]) gt 0.5
let later = time[1,count-1]
let in_two = rising * (later ge 2u) * (later lt 10u)
let in_small = rising * (later ge 10u) * (later lt 18u)
let fired_2fc = floor(mean(in_two) * length(in_two) + 0.5)
let fired_0p4fc = floor(mean(in_small) * length(in_small) + 0.5)
print fired_2fc fired_0p4fc
.endc
.end
