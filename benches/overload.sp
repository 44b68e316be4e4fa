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
set wr_singlescale
set wr_vecnames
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

* 60 fC, then 2 fC 3 us later, written out for benches/overload.py
tran 0.1n 5u 0 0.5n
wrdata overload_60fc.txt v(xdut.sho) v(xdut.pre) v(xdut.vref_pre) v(hit)
let gain_mv_fc = $gain_mv_fc
print gain_mv_fc
.endc
.end
