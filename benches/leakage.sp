leakage: a DC current into the strip against the same deck without it, for the preamplifier's level and the gain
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

.param cdet=20p leak=20n on=0 gain_lo=0

vdd vdd 0 {vdd}
xdut in hit vthp vthn vinj_hi vinj_lo strobe en gain_lo vdd 0 channel
.nodeset v(xdut.xbias.vbn)=0.67 v(xdut.xbias.vbp)=1.02
xstrip in det strip
ileak 0 det dc {on*leak}
iq 0 det pulse(0 0.5u 1u 0.5n 0.5n 1.5n 10 1)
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
save v(xdut.sho) v(xdut.pre) v(vdd)

* reference without leakage
tran 0.1n 2u 0 0.5n
meas tran base_dry avg v(xdut.sho) from=0.8u to=0.99u
meas tran peak_dry max v(xdut.sho) from=1u to=1.6u
meas tran out_dry avg v(xdut.pre) from=0.8u to=0.99u
let gain_dry = (peak_dry - base_dry) * 1e3
set gain_dry = "$&gain_dry"
set base_dry = "$&base_dry"
set out_dry = "$&out_dry"

alterparam on=1
reset
tran 0.1n 2u 0 0.5n
meas tran base_wet avg v(xdut.sho) from=0.8u to=0.99u
meas tran peak_wet max v(xdut.sho) from=1u to=1.6u
meas tran out_wet avg v(xdut.pre) from=0.8u to=0.99u
meas tran supply avg v(vdd) from=0.8u to=0.99u
let gain_wet = (peak_wet - base_wet) * 1e3
let gain_dry = $gain_dry
let base_dry = $base_dry
let out_dry = $out_dry

let out_dc_v = out_wet
let out_shift_mv = (out_wet - out_dry) * 1e3
let out_to_vss_mv = out_wet * 1e3
let out_to_vdd_mv = (supply - out_wet) * 1e3
let gain_change_pct = (gain_wet / gain_dry - 1) * 100
let baseline_shift_mv = (base_wet - base_dry) * 1e3
let leak_na = @ileak[dc] * 1e9
let baseline_mv_per_na = baseline_shift_mv / leak_na
print leak_na gain_dry gain_wet gain_change_pct out_dc_v out_shift_mv out_to_vss_mv out_to_vdd_mv baseline_shift_mv baseline_mv_per_na
.endc
.end
