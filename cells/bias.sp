.subckt bias VBL_SH VBL_THR VREF_PRE IB_PRE IB_GF IB_SH1 IB_SH2 IB_THR IB_CMP VDD VSS
* junction areas: ad = as = 0.29 w for one finger, pd = ps = 2 (w + 0.29)

* constant-gm core, 10 uA at tt
* gm of xn1 follows 1/r of xrs, so every rise and shaping time tracks res_high_po
xp1 vbn vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xp2 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn1 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* k = 4 gives gm1 = 1/rs; four instances so their mismatch averages
xn2a vbp vbn nrs VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn2b vbp vbn nrs VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn2c vbp vbn nrs VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn2d vbp vbn nrs VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 6.7 kohm
xrs nrs VSS VSS sky130_fd_pr__res_high_po w=1 l=20
* vbn decoupling, 2 pF
xcbn vbn VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* start-up
* xsp is a weak always-on pull-up of about 0.4 uA; once vbn is up, xss holds x low and xst is off
xsp x VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xss x vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xst vbp x VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* current outputs, sunk from each block's pmos diode
* unit xn1 is 10/2 at 10 uA; 5.3/2 gives 5 uA after the narrow-width shift
xoa IB_PRE vbn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xob IB_SH1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=5.3 l=2 ad=1.54 as=1.54 pd=11.18 ps=11.18
xoc IB_SH2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=5.3 l=2 ad=1.54 as=1.54 pd=11.18 ps=11.18
xod IB_THR vbn VSS VSS sky130_fd_pr__nfet_01v8 w=5.3 l=2 ad=1.54 as=1.54 pd=11.18 ps=11.18
xoe IB_CMP vbn VSS VSS sky130_fd_pr__nfet_01v8 w=5.3 l=2 ad=1.54 as=1.54 pd=11.18 ps=11.18
* reset reference, about 1 uA at tt
* a weak-inversion beta multiplier sets n ut ln 8 across xrg, so the current follows
* n ut over r. the reset pairs are the same flavour, so their gm follows 1/r and cf/gf
* follows the rc product
xg1 gpg gpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=3 as=3 pd=24 ps=24
xg2 gmir gpg grs grs sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 m=8 ad=3 as=3 pd=24 ps=24
xrg VDD grs VSS sky130_fd_pr__res_high_po w=0.35 l=1000
xgn1 gmir gmir VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgn2 gpg gmir VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xof IB_GF gmir VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgsp gx VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgss gx gmir VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgst gpg gx VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference ladders, vdd/4 and 5 vdd/12
* each level is a ratio of one poly string, so it holds over process and temperature
* and follows the supply, which keeps the pfet_01v8_lvt pairs at vbl in saturation at 1.62 V
* vref_pre has its own string, so nothing that disturbs the vbl node reaches the preamplifier
xla vbl VSS VSS sky130_fd_pr__res_high_po w=0.35 l=98
xlb VDD vbl VSS sky130_fd_pr__res_high_po w=0.35 l=294
xlc vref_ladder VSS VSS sky130_fd_pr__res_high_po w=0.35 l=163
xld VDD vref_ladder VSS sky130_fd_pr__res_high_po w=0.35 l=229
* 5 pF on the ladder's vbl node, 2 pF on the vref_pre string
xcbl vbl VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcref vref_ladder VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* reference lines
* each user gets its own gate-only line behind about 100 kohm, so a kick on one
* line is divided by the ladder's capacitance before it reaches another
* vbl_thr gets 4 pF because the threshold circuit's signal pair couples its
* moving tail into it through cgs
xrsh vbl VBL_SH VSS sky130_fd_pr__res_high_po w=0.35 l=100
xcsh VBL_SH VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
xrthr vbl VBL_THR VSS sky130_fd_pr__res_high_po w=0.35 l=100
xcthr VBL_THR VSS sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xrref vref_ladder VREF_PRE VSS sky130_fd_pr__res_high_po w=0.35 l=100
* about 10 pF, because 60 fC takes OUT down by 0.5 V and the drawn core couples OUT and
* the replica's tail into VREF_PRE: about 11 mV of kick at tt with 2 pF, under 4 mV with this
xcrf VREF_PRE VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* wire estimates
cw_vbl_sh VBL_SH VSS 30f
cw_vbl_thr VBL_THR VSS 30f
cw_vref VREF_PRE VSS 30f
cw_vbn vbn VSS 30f
.ends bias
