model blocks: the model's parameters at one corner, and the 3 fC peak it is compared with
* runs in the model bench's folder, where run.py writes paths.sp
.include paths.sp

.param cdet=20p qin=1f vth=0.9 span=0 gain_lo=0

vdd vdd 0 {vdd}
xdut in hit vthp vthn vinj_hi vinj_lo strobe en gain_lo vdd 0 channel
.nodeset v(xdut.xbias.vbn)=0.67 v(xdut.xbias.vbp)=1.02
xstrip in det strip
* 2 ns of current with 0.5 ns edges; its middle is at 1.00125 us
iq 0 det dc 0 ac 1 pulse(0 {qin/2n} 1u 0.5n 0.5n 1.5n 10)
* the threshold ramps by span down and back at 10 mV/us after 1 us; span=0 holds it
vthp_src vthp_s 0 pwl(0 {vdd/4+vth} 1u {vdd/4+vth} {1.001u+span*100u} {vdd/4+vth-span}
+ {1.002u+span*200u} {vdd/4+vth})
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
set wr_singlescale
set wr_vecnames

* output noise, 100 Hz to 1 GHz
noise v(xdut.sho) iq dec 20 100 1g
setplot noise1
wrdata model_noise.txt onoise_spectrum

* 1 fC with the comparator quiet: gain, peaking, tail and the preamplifier's decay
save v(xdut.sho) v(xdut.pre) v(hit) v(vthp_s) v(vthn_s)
tran 0.1n 3.5u 0 0.5n
wrdata model_1fc.txt v(xdut.sho) v(xdut.pre)

* 3 fC, the model's comparison
alterparam qin=3f
reset
tran 0.1n 2u 0 0.5n
wrdata model_3fc.txt v(xdut.sho)

* trip points at zero signal: the threshold from +15 mV down to -15 mV and back
alterparam qin=0
alterparam vth=0.015
alterparam span=0.03
reset
tran 1n 7.2u 0 5n
wrdata model_trip.txt v(hit) v(vthp_s) v(vthn_s)
.endc
.end
