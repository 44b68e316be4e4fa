lowgain: gain against high gain, linearity to 6 fC and undershoot after 6 fC with GAIN_LO high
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

.param cdet=20p qin=1f gain_lo=0

vdd vdd 0 {vdd}
xdut in hit vthp vthn vinj_hi vinj_lo strobe en gain_lo vdd 0 channel
.nodeset v(xdut.xbias.vbn)=0.67 v(xdut.xbias.vbp)=1.02
xstrip in det strip
* 2 ns of current with 0.5 ns edges; its middle is at 1.00125 us
iq 0 det pulse(0 {qin/2n} 1u 0.5n 0.5n 1.5n 10)
xvthp vthp ref10k value={vdd/4+0.9}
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
save v(xdut.sho) v(hit) v(vdd)

* vectors made before the first run stay visible in every later plot
let gain_high = vector(2)
let charges = vector(5)
let charges[0] = 0.5
let charges[1] = 1
let charges[2] = 2
let charges[3] = 4
let charges[4] = 6
let per_fc = vector(5)
let index = 0

* high gain, 1 fC
tran 0.1n 1.8u 0 0.5n
meas tran base avg v(xdut.sho) from=0.8u to=0.99u
meas tran peak max v(xdut.sho) from=1u to=1.6u
let gain_high[0] = (peak - base) * 1e3

* low gain, 0.5 to 4 fC
alterparam gain_lo=1
foreach q 0.5f 1f 2f 4f
  alterparam qin=$q
  reset
  tran 0.1n 1.8u 0 0.5n
  meas tran base avg v(xdut.sho) from=0.8u to=0.99u
  meas tran peak max v(xdut.sho) from=1u to=1.6u
  let per_fc[index] = (peak - base) / charges[index]
  let index = index + 1
end

* 6 fC over 3 us of tail, for the undershoot too
alterparam qin=6f
reset
tran 0.1n 4u 0 0.5n
meas tran base avg v(xdut.sho) from=0.8u to=0.99u
meas tran peak max v(xdut.sho) from=1u to=1.6u
let per_fc[4] = (peak - base) / charges[4]
wrdata lowgain_6fc.txt v(xdut.sho) v(hit) v(vdd)

let gain_low_mv_fc = per_fc[1] * 1e3
let gain_high_mv_fc = gain_high[0]
let gain_ratio = gain_low_mv_fc / gain_high_mv_fc
let deviation = abs(per_fc / per_fc[1] - 1) * 100
let lin_dev_pct = vecmax(deviation)
print gain_high_mv_fc gain_low_mv_fc gain_ratio lin_dev_pct
.endc
.end
