noise: output noise at 20 pF and the 1 fC peak, for the enc post script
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
xstrip in det strip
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
xdut in hit vthp vthn vinj_hi vinj_lo strobe en gain_lo vdd 0 channel
.nodeset v(xdut.xbias.vbn)=0.67 v(xdut.xbias.vbp)=1.02
iq 0 det dc 0 ac 1 pulse(0 0.5u 1u 0.5n 0.5n 1.5n 10)

.control
set wr_singlescale
set wr_vecnames
* the spectrum starts at 100 Hz, below the reset corner, so the flicker noise the shaper passes is counted
noise v(xdut.sho) iq dec 20 100 1g
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum

save v(xdut.sho)
tran 0.1n 2u 0 0.5n
meas tran base avg v(xdut.sho) from=0.8u to=0.99u
meas tran peak max v(xdut.sho) from=1u to=1.6u
let pk = peak - base
echo "peak_1fc $&pk" > noise_peak.txt
.endc
.end
