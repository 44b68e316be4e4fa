.subckt comparator INP INN HIT IB VDD VSS

* junction areas: ad = as = 0.29*w*(nf+1)/(2*nf), pd = ps = (nf+1)*(w/nf+0.29)

* bias mirror and 20 uA tail
xbias IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=8 ad=0.652 as=0.652 pd=7.11 ps=7.11
xtail tail IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=16 ad=2.46 as=2.46 pd=21.93 ps=21.93

* input pair
xin_p left INP tail tail sky130_fd_pr__pfet_01v8_lvt w=64 l=1.5 nf=8 ad=10.4 as=10.4 pd=74.61 ps=74.61
xin_n right INN tail tail sky130_fd_pr__pfet_01v8_lvt w=64 l=1.5 nf=8 ad=10.4 as=10.4 pd=74.61 ps=74.61

* diode loads
xload_l left left VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_r right right VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bleed currents
* keep both diodes conducting while the input is overdriven at rest, so the starved side recovers within a few ns
xbleed_l left IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbleed_r right IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hysteresis current steered into the side that is ahead
* 0.53 wide for 2.3 mV at ss_cold and 4.4 mV at ff_hot, referred to the inputs
xhyst1 hyst_1 IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.53 l=2 ad=0.154 as=0.154 pd=1.64 ps=1.64
xhyst2 hyst_2 IB hyst_1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.53 l=2 ad=0.154 as=0.154 pd=1.64 ps=1.64
xhyst3 hyst IB hyst_2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.53 l=2 ad=0.154 as=0.154 pd=1.64 ps=1.64
xsteer_l left HIT hyst VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsteer_r right hit_b hyst VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage
xmirror_l stage2 left VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_r mirror right VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_d mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 nf=2 ad=2.61 as=2.61 pd=18.87 ps=18.87
xmirror_o stage2 mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=4 nf=2 ad=2.61 as=2.61 pd=18.87 ps=18.87

* output inverters
xinv1_n hit_b stage2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xinv1_p hit_b stage2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinv2_n HIT hit_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2_p HIT hit_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cw_stage2 stage2 VSS 2f
cw_hit_b hit_b VSS 2f

.ends
