.subckt pulser INJ VINJ_HI VINJ_LO TP_STROBE TP_EN VDD VSS
* junction areas: ad = as = 0.29 w, pd = ps = 2 (w + 0.29)

* strobe gating, injecting while s is high
xi1p sb1 TP_STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n sb1 TP_STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xi2p st sb1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n st sb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
* nand of strobe and enable gives sn
xnap sn st VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbp sn TP_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnan sn st nna VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbn nna TP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3p s sn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n s sn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* level switches
* nmos only, because the levels stay within 0 to 0.5 V where a pfet_01v8 never conducts;
* 2/0.15 is about 500 ohm at ss_cold, so the plate settles in well under 1 ns
xshi plate s VINJ_HI VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xslo plate sn VINJ_LO VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* injection capacitor, about 20 fF, bottom plate on the switched side
xcinj INJ plate sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* wire estimates
cw_plate plate VSS 5f
cw_s s VSS 3f
cw_sn sn VSS 3f
.ends pulser
