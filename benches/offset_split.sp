offset_split: offset at the shaper output of one mismatch sample, split by block; the threshold bench with its operating point probed (not part of CI)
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
* baseline terms at the shaper output, from the operating point
op
let vbl = v(xdut.vbl_sh)
let stage1_mv = (v(xdut.pz) - vbl) * 1e3
let reset_mv = (v(xdut.xsh.stage1) - v(xdut.pz)) * 1e3
let stage2_mv = (v(xdut.sho) - v(xdut.xsh.xlp.pos)) * 1e3
let lines_mv = (vbl - v(xdut.vbl_thr)) * 1e3
let base_mv = (v(xdut.sho) - v(xdut.vbl_thr)) * 1e3
let preamp_mv = (v(xdut.pre) - v(xdut.vref_pre)) * 1e3
print stage1_mv reset_mv stage2_mv lines_mv base_mv preamp_mv

* trip points as in the threshold bench, with the comparator's input at each edge
save v(hit) v(vthp_s) v(vthn_s) v(xdut.thp) v(xdut.thn)
tran 1n 29u 0 5n
let reference = v(vthn_s)[0]
let above = v(hit) gt 0.9
let count = length(above)
let edge = above[1,count-1] - above[0,count-2]
let later = time[1,count-1]
let ramp = v(vthp_s)[1,count-1] - reference
let split = v(xdut.thp)[1,count-1] - v(xdut.thn)[1,count-1]
let rises = (edge gt 0.5) * (later gt 1u) * (later lt 13u)
let falls = (edge lt -0.5) * (later gt 13u) * (later lt 25u)
let rise_count = floor(mean(rises) * length(rises) + 0.5)
let fall_count = floor(mean(falls) * length(falls) + 0.5)
let trip_down = vecmax(rises * (ramp + 1)) - 1
let trip_up = vecmax(falls * (ramp + 1)) - 1
let trip_mv = (trip_down + trip_up) / 2 * 1e3
let comparator_in = (vecmax(rises * (split + 10)) + vecmax(falls * (split + 10))) / 2 - 10

* threshold circuit gain from two points of the ramp before the first edge
meas tran early_p find v(xdut.thp) at=1.5u
meas tran early_n find v(xdut.thn) at=1.5u
meas tran late_p find v(xdut.thp) at=3u
meas tran late_n find v(xdut.thn) at=3u
meas tran ramp_early find v(vthp_s) at=1.5u
meas tran ramp_late find v(vthp_s) at=3u
let slope = (late_p - late_n - early_p + early_n) / (ramp_late - ramp_early)
let comparator_mv = comparator_in / slope * 1e3
let threshold_mv = trip_mv - op1.base_mv - comparator_mv
let threshold_gain = -slope
if rise_count = 1
  if fall_count = 1
    print trip_mv comparator_mv threshold_mv threshold_gain
  else
    echo "offset_split: hit fell $&fall_count times on the upward ramp"
  end
else
  echo "offset_split: hit rose $&rise_count times on the downward ramp"
end
.endc
.end
