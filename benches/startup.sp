startup: bias and channel from a 100 us supply ramp with every node at zero, against the operating point with the bias nodeset to its intended state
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

vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
xdut in hit vthp vthn vinj_hi vinj_lo strobe en gain_lo vdd 0 channel
.nodeset v(xdut.xbias.vbn)=0.67 v(xdut.xbias.vbp)=1.02
xstrip in det strip
* 2 fC every 5 us from 92 us, shortly after the supply passes 90%
iq 0 det pulse(0 1u 92u 0.5n 0.5n 1.5n 5u)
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

.control
* the master current is the voltage across the core's resistor, so the ratio needs no resistor value
op
let intended = v(xdut.xbias.nrs)
let vdd_90 = 0.9 * v(vdd)
let rest = v(xdut.sho)
set intended = "$&intended"
set vdd_90 = "$&vdd_90"
set rest = "$&rest"
print intended rest
save v(vdd) v(xdut.xbias.nrs) v(xdut.sho) v(hit)
tran 10n 260u 0 20n uic
let ratio = v(xdut.xbias.nrs) / $intended
meas tran t90 when v(vdd)=$vdd_90 rise=1
meas tran iref_end avg v(xdut.xbias.nrs) from=115u to=120u
let iref_ratio = iref_end / $intended
let outside = abs(ratio - 1) gt 0.02
let last_outside = vecmax(outside * time)
let settle_us = (last_outside - t90) * 1e6
* a bias that settled before the supply passed 90% reads 0
if settle_us < 0
  let settle_us = 0
end
print iref_ratio settle_us

* ready: the first pulse from which every later one fires with the shaper within 5 mV of
* its rest in the microsecond before it. the rest is taken before the last pulse, because
* the train's 0.4 nA moves the baseline by a few millivolts from the operating point
let high = v(hit) gt 0.9
let count = length(high)
let rising = (high[1,count-1] - high[0,count-2]) gt 0.5
let later = time[1,count-1]
meas tran rest_train avg v(xdut.sho) from=251u to=251.98u
let rest_shift_mv = (rest_train - $rest) * 1e3
let off_rest = abs(v(xdut.sho) - rest_train)
let pulses = 33
let good = vector(33)
let k = 0
while k < pulses
  let start = 92u + k * 5u
  let fired = mean(rising * (later ge start) * (later lt start + 2u)) * length(rising)
  let drift = vecmax(off_rest * (time ge start - 1u) * (time lt start - 20n))
  let good[k] = (fired ge 1) * (drift lt 5m)
  let k = k + 1
end
let first_ready = pulses
let k = pulses - 1
while k ge 0
  if good[k] = 0
    break
  end
  let first_ready = k
  let k = k - 1
end
let ready_us = (92u + first_ready * 5u - t90) * 1e6
let pulses_fired = mean(good) * pulses
print first_ready pulses_fired rest_shift_mv ready_us
.endc
.end
