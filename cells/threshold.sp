.subckt threshold SIN VBL VTHP VTHN OUTP OUTN IB VDD VSS

* junction areas: ad = as = 0.29*w*(nf+1)/(2*nf), pd = ps = (nf+1)*(w/nf+0.29)

* bias mirror
xbias IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=5 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
* tails of 12.5 uA, long and wide because their ratio error scales the threshold
xtail_sig tail_sig IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xtail_thr tail_thr IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74

* signal pair
* bodies on vdd: the higher |vth| gives the pairs about 0.1 V more drain room under
* the cascodes, and the tails still keep 0.17 V above vdsat at ss_cold
xsig_in sum_n SIN tail_sig VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=3 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45
xsig_ref sum_p VBL tail_sig VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=3 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45

* threshold pair
* the signal pair's W/L, so the threshold scale stays 1, at four times its area for offset.
* its gates see only VTHP and VTHN, while the signal pair's gate loads the shaper output
xthr_p sum_p VTHP tail_thr VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=6 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61
xthr_n sum_n VTHN tail_thr VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=6 nf=8 ad=10.44 as=10.44 pd=74.61 ps=74.61

* cascodes
* the outputs swing by 200 mV when the comparator fires and sit 0.5 V apart with the
* threshold out of range; the cascodes keep both off the pairs' drains, so neither
* reaches SIN or VBL through cgd and the signal pair never leaves saturation
xcas_p OUTP vcas sum_p VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45
xcas_n OUTN vcas sum_n VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=4 ad=7.25 as=7.25 pd=51.45 ps=51.45

* cascode gate at vdd/5
* it follows the supply as vbl does, which keeps the pairs' drains at 0.9 to 1.0 V at
* every corner; gate-only, 2.6 uA, filtered to 0.8 MHz
xdiv_top VDD vcas VSS sky130_fd_pr__res_high_po w=0.35 l=600
xdiv_bottom vcas VSS VSS sky130_fd_pr__res_high_po w=0.35 l=150
xcvcas vcas VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* loads
* differential gain 2.5 to 2.6 over the corners, outputs 0.35 to 0.58 V at balance
xload_p OUTP VSS VSS sky130_fd_pr__res_high_po w=1.41 l=160
xload_n OUTN VSS VSS sky130_fd_pr__res_high_po w=1.41 l=160

* wire estimates
cw_outp OUTP VSS 5f
cw_outn OUTN VSS 5f
cw_sum_p sum_p VSS 5f
cw_sum_n sum_n VSS 5f

.ends
