threshold: input-referred trip offset of one mismatch sample, from a ramp of vthp - vthn down and up at zero signal and the gain of a 2 us pulse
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
iq 0 det pulse(0 0.5u 27u 0.5n 0.5n 1.5n 10 1)
* 10 mV/us from +60 mV to -60 mV and back; dc sweeps of the whole channel fall back to gmin
* stepping at every point, which costs 0.3 s a point and forgets the comparator's state
vthp_src vthp_s 0 pwl(0 {vdd/4+60m} 1u {vdd/4+60m} 13u {vdd/4-60m} 25u {vdd/4+60m})
rthp vthp_s vthp 10k
vthn_src vthn_s 0 {vdd/4}
rthn vthn_s vthn 10k
xhi vinj_hi ref10k_dec value=0.5
xlo vinj_lo ref10k_dec value=0.45
vstrobe strobe_src 0 0
rstrobe strobe_src strobe 50
ven en_src 0 0
ren en_src en 50
xgain gain_lo logic50 value={gain_lo*vdd}
xload hit vdd hitload

.control
save v(hit) v(vthp_s) v(vthn_s) v(xdut.sho)
tran 1n 29u 0 20n
let reference = v(vthn_s)[0]
let above = v(hit) gt 0.9
let count = length(above)
let edge = above[1,count-1] - above[0,count-2]
let later = time[1,count-1]
let ramp = v(vthp_s)[1,count-1] - reference
let rises = (edge gt 0.5) * (later gt 1u) * (later lt 13u)
let falls = (edge lt -0.5) * (later gt 13u) * (later lt 25u)
let rise_count = floor(mean(rises) * length(rises) + 0.5)
let fall_count = floor(mean(falls) * length(falls) + 0.5)
meas tran base avg v(xdut.sho) from=26.8u to=26.99u
meas tran peak max v(xdut.sho) from=27u to=27.6u
let gain_mv_fc = (peak - base) * 1e3
let trip_down = vecmax(rises * (ramp + 1)) - 1
let trip_up = vecmax(falls * (ramp + 1)) - 1
let trip_mv = (trip_down + trip_up) / 2 * 1e3
let hysteresis_mv = (trip_up - trip_down) * 1e3
* a positive trip point lowers the effective threshold, so the offset is its negative
let offset_e = -trip_mv / gain_mv_fc * 6241.5
if rise_count = 1
  if fall_count = 1
    print gain_mv_fc trip_mv hysteresis_mv offset_e
  else
    echo "threshold: hit fell $&fall_count times on the upward ramp"
  end
else
  echo "threshold: hit rose $&rise_count times on the downward ramp"
end
.endc
.end
