.subckt channel IN HIT VTHP VTHN VINJ_HI VINJ_LO TP_STROBE TP_EN GAIN_LO VDD VSS
xbias vbl_sh vbl_thr vref_pre ib_pre ib_gf ib_sh1 ib_sh2 ib_thr ib_cmp VDD VSS bias
xtp IN VINJ_HI VINJ_LO TP_STROBE TP_EN VDD VSS pulser
xpre IN pre pz vref_pre ib_pre ib_gf GAIN_LO VDD VSS preamp
xsh pre pz sho vbl_sh ib_sh1 ib_sh2 VDD VSS shaper
xthr sho vbl_thr VTHP VTHN thp thn ib_thr VDD VSS threshold
xcmp thp thn HIT ib_cmp VDD VSS comparator
.ends channel
