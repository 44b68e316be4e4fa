.subckt shaper_lp IN FB AIN OUT VBL IB VDD VSS

* sallen-key network
* move xra and xrb together with R2 of stage 1
* unity gain: Q is half the root of xca over xcb plus the pair's gate, its overlap and
* about 25 fF of wire and poly on pos, near 0.6. a larger ratio also raises the gain
* (5% more xcb gives 2.6% less gain and a 0.8% later peak)
* each resistor is about 60 um2
xra IN mid VSS sky130_fd_pr__res_high_po w=0.35 l=170
xrb mid pos VSS sky130_fd_pr__res_high_po w=0.35 l=170
xca mid OUT sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
xcb pos VSS sky130_fd_pr__cap_mim_m3_1 w=7.71 l=7.71

* unity-gain feedback
* the stage is a follower, so the pair's and mirror's offsets reach the baseline once and
* no divider or copy of VBL adds its own. FB and AIN stay ports for the loop probe, and
* xrfb (about 0.7 kOhm) joins FB to OUT. VBL is not used inside
xrfb OUT FB VSS sky130_fd_pr__res_high_po w=1.41 l=2

* junction areas: ad = as = 0.29 w (nf+1)/(2 nf), pd = ps = (nf+1)(w/nf + 0.29)

* mirrors from the 5 uA diode: tail 30 uA, output stage 30 uA
* four times the width the currents need, for a low vdsat, because the pair follows the
* output and a 4 fC peak at ss_cold leaves the tail little room
xmbias IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
xmtail tail IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=24 ad=14.5 as=14.5 pd=107.25 ps=107.25
xmsource OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=24 ad=14.5 as=14.5 pd=107.25 ps=107.25

* input pair
* the pair follows the full output, so its size trades the top of its input range (tail
* room at ss, 1.62 V, cold) against its drain room at ff, 1.62 V, hot, where cgd to first
* then changes along the pulse. 160/0.75 holds the 4 fC linearity near 3% at both ends
* (3.3 and 2.8%), where 240/0.5 read 1.3 and 12% and 120/1 6.2 and 1.4%. 120 um2 a device
* for its offset
xminv mirror AIN tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=0.75 nf=16 ad=24.65 as=24.65 pd=174.93 ps=174.93
xmnon first pos tail tail sky130_fd_pr__pfet_01v8_lvt w=160 l=0.75 nf=16 ad=24.65 as=24.65 pd=174.93 ps=174.93

* mirror load
* 12/1.5, about 2.3 times the area of 8/1 for its offset. 16/2 cost the linearity at ff,
* 1.62 V, hot about half a percent more. its slower pole is paid by xrz
xmmirror mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1.5 nf=4 ad=2.175 as=2.175 pd=16.45 ps=16.45
xmfirst first mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=1.5 nf=4 ad=2.175 as=2.175 pd=16.45 ps=16.45

* output stage
* the amplifier's gain at 5 MHz sets how far the filter's f0 and Q drift with gm, hence
* the 30 uA pair. xcc is twice the size that a gain of two needed, which gives the same
* loop gain with unity feedback. xrz (about 3.6 kOhm, above 1/gm of the sink) moves the
* zero of xcc into the left half plane, which keeps 65 degrees with the threshold circuit
* on OUT
* sink 21/1 against the 12/1.5 mirror for zero systematic offset (within 1 mV)
xmsink OUT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=21 l=1 nf=4 ad=3.81 as=3.81 pd=27.7 ps=27.7
xrz first zero VSS sky130_fd_pr__res_high_po w=1.41 l=14.5
xcc zero OUT sky130_fd_pr__cap_mim_m3_1 w=13.49 l=13.49

* wire estimates
cw_pos pos VSS 5f
cw_out OUT VSS 10f

.ends shaper_lp
