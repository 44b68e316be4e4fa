.subckt shaper_cr IN SUM AIN OUT VBL IB VDD VSS

* cr network
* gain follows C1/C2 (10% more C2 with R2 C2 held gives 9% less gain)
* R2 C2 is about 31 ns, set with the preamplifier's own rise: 10% more R2 gives a 2.2 ns
* later peak and 6% more gain
* R2 is 500 um of 0.35 um poly, about 180 um2
xc1 IN SUM sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xc2 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=5.32 l=5.32
xr2 SUM OUT VSS sky130_fd_pr__res_high_po w=0.35 l=500

* junction areas: ad = as = 0.29 w (nf+1)/(2 nf), pd = ps = (nf+1)(w/nf + 0.29)

* mirrors from the 5 uA diode: tail 40 uA, output stage 30 uA
* lvt devices keep IB at 1.14 V, well above the sink's compliance at 1.62 V
xmbias IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtail tail IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61
xmsource OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=6 ad=4.06 as=4.06 pd=30.03 ps=30.03

* input pair
* wide and near weak inversion for gm (310 uS) and low white noise, bodies on tail.
* 160 um2 a device: this offset reaches the baseline twice through stage 2's gain, and
* pfet_01v8_lvt mismatch is 10.9 mV um, so 80/0.5 gave 2.4 mV rms for the pair and the
* threshold dispersion 509 e; at 160/0.5 the dispersion is 412 e (30 samples, tt)
xminv mirror AIN tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=24.65 as=24.65 pd=174.93 ps=174.93
xmnon first VBL tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=24.65 as=24.65 pd=174.93 ps=174.93

* mirror load
* lvt with a low vgs (0.59 V) so that the pair keeps 0.3 V of drain headroom
xmmirror mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=2.17 as=2.17 pd=15.87 ps=15.87
xmfirst first mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=2.17 as=2.17 pd=15.87 ps=15.87

* output stage
* sink is 1.5 times the mirror, matching 30 uA against 20 uA for zero systematic offset
xmsink OUT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xcc first OUT sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8

* wire estimates
cw_sum SUM VSS 5f
cw_out OUT VSS 10f

.ends shaper_cr
