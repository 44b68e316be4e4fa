testmode: eight strobes 1 us apart, 175 ns high, at the top of the level range, against one external 1 fC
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
iq 0 det pulse(0 0.5u 1u 0.5n 0.5n 1.5n 10 1)
xvthp vthp ref10k value={vdd/4+0.6}
xvthn vthn ref10k value={vdd/4}
* 50 mV on about 20 fF is the 1 fC step
xhi vinj_hi ref10k_dec value=0.5
xlo vinj_lo ref10k_dec value=0.45
* the sequencer's pattern, 1 ns edges behind 50 ohm
vstrobe strobe_src 0 pulse(0 {vdd} 4u 1n 1n 174n 1u 8)
rstrobe strobe_src strobe 50
ven en_src 0 {vdd}
ren en_src en 50
xgain gain_lo logic50 value={gain_lo*vdd}
xload hit vdd hitload

* equal copy of the pulser's injection capacitor, measured by an ac run at the corner
xcopy copy_top 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
vcopy copy_top 0 dc 0 ac 1

.control
save v(xdut.sho) v(vinj_hi) v(vinj_lo) v(xdut.xtp.plate) vcopy#branch
op
let level_step = v(vinj_hi) - v(vinj_lo)
ac lin 1 1meg 1meg
let cinj_f = mag(i(vcopy)) / (2 * pi * 1e6)
let cinj_ff = cinj_f * 1e15
let charge_fc = cinj_ff * op1.level_step
set charge_fc = "$&charge_fc"
set cinj_ff = "$&cinj_ff"
tran 0.1n 12u 0 0.5n

meas tran base_ext avg v(xdut.sho) from=0.8u to=0.99u
meas tran peak_ext max v(xdut.sho) from=1u to=1.6u
let gain_ext = (peak_ext - base_ext) * 1e3

meas tran base_tm avg v(xdut.sho) from=3.7u to=3.99u
let peaks = vector(8)
let settle = vector(8)
let index = 0
let start = 4u
while index < 8
  let stop = start + 170n
  let settle_stop = start + 150n
  meas tran peak_k max v(xdut.sho) from=$&start to=$&stop
  let peaks[index] = peak_k - base_tm
  let late = (abs(v(xdut.xtp.plate) - v(vinj_hi)) gt 0.5m) * (time ge start) * (time le settle_stop)
  let settle[index] = vecmax(late * time) - start
  let index = index + 1
  let start = start + 1u
end
let gain_tm = mean(peaks) * 1e3 / $charge_fc
let err_pct = (gain_tm / gain_ext - 1) * 100
let plate_settle_ns = vecmax(settle) * 1e9
let first_peak_mv = peaks[0] * 1e3
let last_peak_mv = peaks[7] * 1e3
let cinj_ff = $cinj_ff
let charge_fc = $charge_fc
print cinj_ff charge_fc gain_ext gain_tm err_pct plate_settle_ns first_peak_mv last_peak_mv
.endc
.end
