.subckt shaper_cr IN SUM AIN OUT VBL IB VDD VSS

* cr network
* C2 and R2 are split into two sections in series. this doubles the stage's gain and keeps
* the corner spread of C1/C2 that a single 5.2 um C2 has. middle carries about 25 fF of
* the resistors' poly, so xc2a is larger than xc2b by that much, and the two sections
* still give one pole and one zero at R2 C2 (xr2b, xc2b)
* gain follows C1/xc2b (10% more C2 with R2 C2 held gives 9% less gain)
* R2 C2 is about 39 ns. with xra and xrb of stage 2 it sets the peaking time, centred on
* the extracted core so that ff_hot at 10 pF and ss_cold at 30 pF sit equally inside the
* row: every resistor of both stages 10% longer gives a 7% later peak
* C1 follows the pole-zero replica's current. it is 3% larger than the schematic's match
* because the drawn core's cf carries about 6 fF of wiring beside the MIM, which lengthens
* the reset's decay. more C1 deepens the undershoot at ff_hot. gain is trimmed with C2
* each R2 section is 659 um of 0.35 um poly, about 230 um2
xc1 follow SUM sky130_fd_pr__cap_mim_m3_1 w=22.53 l=22.53
xc2a SUM middle sky130_fd_pr__cap_mim_m3_1 w=6.29 l=6.29
xr2a SUM middle VSS sky130_fd_pr__res_high_po w=0.35 l=659
xc2b middle OUT sky130_fd_pr__cap_mim_m3_1 w=5.26 l=5.26
xr2b middle OUT VSS sky130_fd_pr__res_high_po w=0.35 l=659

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
* pfet_01v8, whose mismatch is 5.9 mV um against 10.9 for the lvt flavour. both gates sit
* at VBL, so its higher vsg costs only tail room: 0.19 V at ss_cold, about 45 mV above
* vdsat, where the tail gives 24 uA instead of 28. bodies on tail
xminv mirror AIN tail tail sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 ad=24.65 as=24.65 pd=174.93 ps=174.93
xmnon first VBL tail tail sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=16 ad=24.65 as=24.65 pd=174.93 ps=174.93

* mirror load
* nfet_01v8 (3.4 mV um), since the pfet_01v8 pair leaves its drains 0.7 V of room
xmmirror mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xmfirst first mirror VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45

* output stage
* sink is 1.5 times the mirror, matching 30 uA against 20 uA for zero systematic offset
* xcc holds the crossover near 20 MHz with the feedback factor that the two C2 sections halve
xmsink OUT first VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=2 nf=6 ad=5.075 as=5.075 pd=37.03 ps=37.03
xcc first OUT sky130_fd_pr__cap_mim_m3_1 w=3.97 l=3.97

* wire estimates
cw_sum SUM VSS 5f
cw_follow follow VSS 10f
cw_out OUT VSS 10f

.ends shaper_cr
