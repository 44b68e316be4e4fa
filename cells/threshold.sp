.subckt threshold SIN VBL VTHP VTHN OUTP OUTN IB VDD VSS

* junction areas: ad = as = 0.29*w*(nf+1)/(2*nf), pd = ps = (nf+1)*(w/nf+0.29)

* bias mirror
xbias IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=5 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
* tails of 12.5 uA, long and wide because their ratio error scales the threshold
xtail_sig tail_sig IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xtail_thr tail_thr IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=5 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74

* signal pair
xsig_in OUTN SIN tail_sig tail_sig sky130_fd_pr__pfet_01v8_lvt w=32 l=3 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45
xsig_ref OUTP VBL tail_sig tail_sig sky130_fd_pr__pfet_01v8_lvt w=32 l=3 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45

* threshold pair
xthr_p OUTP VTHP tail_thr tail_thr sky130_fd_pr__pfet_01v8_lvt w=32 l=3 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45
xthr_n OUTN VTHN tail_thr tail_thr sky130_fd_pr__pfet_01v8_lvt w=32 l=3 nf=4 ad=5.8 as=5.8 pd=41.45 ps=41.45

* loads
xload_p OUTP VSS VSS sky130_fd_pr__res_high_po w=1.41 l=190
xload_n OUTN VSS VSS sky130_fd_pr__res_high_po w=1.41 l=190

* wire estimates
cw_outp OUTP VSS 5f
cw_outn OUTN VSS 5f

.ends
