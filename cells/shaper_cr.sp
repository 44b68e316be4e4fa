.subckt shaper_cr IN SUM AIN OUT VBL IB VDD VSS

* cr network
* gain follows C1/C2 (10% more C2 with R2 C2 held gives 9% less gain)
* R2 C2 is about 39 ns. with xra and xrb of stage 2 it sets the peaking time, centred on
* the extracted core so that ff_hot at 10 pF and ss_cold at 30 pF sit equally inside the
* row: every resistor of both stages 10% longer gives a 7% later peak
* C1 follows the pole-zero replica's current. it is 3% larger than the schematic's match
* because the drawn core's cf carries about 6 fF of wiring beside the MIM, which lengthens
* the reset's decay. more C1 deepens the undershoot at ff_hot. gain is trimmed with C2
* R2 is 659 um of 0.35 um poly, about 230 um2
xc1 follow SUM sky130_fd_pr__cap_mim_m3_1 w=22.53 l=22.53
xc2 SUM OUT sky130_fd_pr__cap_mim_m3_1 w=5.19 l=5.19
xr2 SUM OUT VSS sky130_fd_pr__res_high_po w=0.35 l=659

* junction areas: ad = as = 0.29 w (nf+1)/(2 nf), pd = ps = (nf+1)(w/nf + 0.29)

* input follower, 20 uA
* C1 hangs from this follower, not from the preamplifier output, because stage 1's summing
* node turns resistive above a few MHz and put a shelf near unity in the preamplifier's loop
* gain. body on source, so its gain stays at 0.94 to 0.95 over the corners and the replica's
* ratio holds
xmfollow VSS IN follow follow sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=3.63 as=3.63 pd=26.45 ps=26.45
xmfsource follow IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45

* mirrors from the 5 uA diode: tail 40 uA, output stage 30 uA, follower 20 uA
* lvt devices keep IB at 1.14 V, well above the sink's compliance at 1.62 V
xmbias IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtail tail IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=5.22 as=5.22 pd=38.61 ps=38.61
xmsource OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=6 ad=4.06 as=4.06 pd=30.03 ps=30.03

* input pair
* wide and near weak inversion for gm (310 uS) and low white noise, bodies on tail.
* 160 um2 a device: this offset reaches the baseline twice through stage 2's gain, and
* pfet_01v8_lvt mismatch is 10.9 mV um, so 80/0.5 gave 2.4 mV rms for the pair and the
* threshold dispersion 509 e
xminv mirror AIN tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=24.65 as=24.65 pd=174.93 ps=174.93
xmnon first VBL tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=24.65 as=24.65 pd=174.93 ps=174.93

* mirror load
* lvt with a low vgs (0.59 V) so that the pair keeps 0.3 V of drain headroom. 40 um2 a
* device, because at 10/1 its offset was as large as the pair's (stage 1 went from 2.7 to
* 1.9 mV rms). the stage keeps 87 degrees of margin with the slower mirror pole
xmmirror mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xmfirst first mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45

* output stage
* sink is 1.5 times the mirror, matching 30 uA against 20 uA for zero systematic offset
xmsink OUT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=2 nf=6 ad=5.075 as=5.075 pd=37.03 ps=37.03
xcc first OUT sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8

* wire estimates
cw_sum SUM VSS 5f
cw_follow follow VSS 10f
cw_out OUT VSS 10f

.ends shaper_cr
