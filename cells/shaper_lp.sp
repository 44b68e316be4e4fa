.subckt shaper_lp IN FB AIN OUT VBL IB VDD VSS

* sallen-key network
* move xra and xrb together with R2 of stage 1
* the ratio of xca to xcb (plus about 20 fF of gate and wire on pos) sets Q near 0.6
* each resistor is about 60 um2
xra IN mid VSS sky130_fd_pr__res_high_po w=0.35 l=170
xrb mid pos VSS sky130_fd_pr__res_high_po w=0.35 l=170
xca mid OUT sky130_fd_pr__cap_mim_m3_1 w=7.94 l=7.94
xcb pos VSS sky130_fd_pr__cap_mim_m3_1 w=9.6 l=9.6

* gain divider
* the divider returns to ref, a follower copy of VBL made below, because VBL is a
* 45 kOhm gate-only line and signal current into it would move every baseline
* xcbottom plus the AIN gate (about 20 fF) must equal xctop, otherwise the gain
* of two sags between 5 and 20 MHz and the peaking time moves
* each resistor is about 105 um2
xrtop OUT FB VSS sky130_fd_pr__res_high_po w=0.35 l=300
xrbottom FB ref VSS sky130_fd_pr__res_high_po w=0.35 l=300
xctop OUT FB sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xcbottom FB ref sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* junction areas: ad = as = 0.29 w (nf+1)/(2 nf), pd = ps = (nf+1)(w/nf + 0.29)

* mirrors from the 5 uA diode: tail 30 uA, output stage 30 uA, follower 10 uA
xmbias IB IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtail tail IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=6 ad=4.06 as=4.06 pd=30.03 ps=30.03
xmsource OUT IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=6 ad=4.06 as=4.06 pd=30.03 ps=30.03
xmtail_ref tail_ref IB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87

* input pair
* 60 um2 a device: its offset reaches the output with the stage's gain of 2; at 30 um2 it
* was the baseline's largest term (6.4 mV rms at the output). the loop keeps the pair's
* gate-source voltage small, so the wider gates barely load pos
xminv mirror AIN tail tail sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=12 ad=18.85 as=18.85 pd=133.77 ps=133.77
xmnon first pos tail tail sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=12 ad=18.85 as=18.85 pd=133.77 ps=133.77

* mirror load
* left at 8/1: 16/2 would halve its offset but takes the stage's margin from 62 to 48 degrees
xmmirror mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xmfirst first mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87

* output stage
* the amplifier needs an open-loop gain near 60 at 5 MHz, or the filter's f0
* and Q drift with gm, hence the 30 uA pair. xcc is the smallest that holds 60 degrees
* with the threshold circuit on the output
xmsink OUT first VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.9 as=2.9 pd=21.45 ps=21.45
xcc first OUT sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

* reference follower
* long wide mirror keeps the two drains close in voltage, so ref sits 2 mV above VBL.
* the pair is 160 um2 a device and the mirror 80 um2, twice their earlier areas, because
* ref's offset enters the output with gain 1. ref carries no signal, so its speed does not
* matter
xmref_in ref_mirror VBL tail_ref tail_ref sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8 ad=13.05 as=13.05 pd=92.61 ps=92.61
xmref_out ref ref tail_ref tail_ref sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8 ad=13.05 as=13.05 pd=92.61 ps=92.61
xmref_mirror ref_mirror ref_mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xmref_sink ref ref_mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=4 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xcref ref VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* wire estimates
cw_pos pos VSS 5f
cw_out OUT VSS 10f

.ends shaper_lp
