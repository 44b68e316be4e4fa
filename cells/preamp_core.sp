.subckt preamp_core IN FB OUT PZ FOLD VCASP VCAS_IN VREF_PRE IB_GF GAIN_LO SRC VDD VSS win=1500 lin=0.4 nfin=300

* junction estimate for nf fingers with shared diffusion:
* ad = as = 0.29*w*(nf+1)/(2*nf), pd = ps = (nf+1)*(w/nf+0.29)

* input device
* nfet_01v8_lvt 1500/0.4 at isrc = 0.8 mA (0.75 mA in the device at tt), from make optimise (doc/optimise.csv, tt, 20 pF): 822 e.
* the flavour decides it: nfet_01v8's card has a flicker exponent of 0.84 and a 1/f corner
* near 2 MHz, inside the shaper's band, and its best point in the box is 1027 e (3000/0.3,
* 0.9 mA); the lvt card's exponent is 1.2 and its corner near 25 kHz (doc/device_noise.txt).
* with little 1/f left, white noise and capacitive matching set w: 1000 to 2000 um lie within
* 2% at 20 pF, 1500 is within 2% of the best at 10 and 30 pF too. l=0.4 is the shortest above
* the lvt minimum of 0.35 (0.35 gives 2% less). 0.9 mA would give 3% less noise for 0.18 mW
* above the plan's budget. the ENC margin rests on the lvt card's flicker fit
* drawn as 300 fingers of 5 um (two halves of five rows on a shared middle ring), each gate
* contacted at both ends, in its own substrate region whose guard ring is SRC, so the body
* is on SRC too. the source and gate paths are wires that a capacitance-only extraction
* cannot see, so preamp.sp adds them (r_source from SRC to VSS, r_gate from the channel's
* IN to this IN). worked from the drawn geometry with the kit's typical values (sky130A ngspice
* r+c, res_typical: poly 48.2 ohm/sq, licon 145.28 on poly and 182 on n-diff, mcon 9.3,
* via 4.5, via2 and via3 3.41, m1 and m2 0.125 ohm/sq, m3 and m4 0.047), each branch
* weighted by the square of its share of the current:
* gate, from the IN label at the middle of the 4 um m3 spine: a finger is 602 ohm of poly,
* 50.2 ohm seen from both ends (r/12); each end adds licon, mcon, via1 and 0.19 um of poly
* (22.9 ohm), 182 ohm, so 141 ohm a finger and 0.47 ohm for 300. the m1+m2 straps, fed
* from the middle (r/12), add 0.055, their via2 onto the spine (20 cuts, 10 at the ends)
* 0.034 and the spine 0.032: 0.59 ohm
* source, from the SRC label at the middle of the m3+m4 bar under the device: a source
* strip has 14 licon (13.0 ohm), 14 mcon (0.66), its m1 (0.16) and 6 via1 cuts (0.75),
* 14.6 ohm, so 0.094 ohm for 160 strips. the m2 tracks, their via2 (30 cuts a stripe and
* row), eight m3 stripes of 2.4 um and the m3+m4 bar add about 0.06: 0.15 ohm.
* the high-resistance corner gives 0.81 and 0.22 ohm
xmin input_drain IN SRC SRC sky130_fd_pr__nfet_01v8_lvt w={win} l={lin} nf={nfin}
+ ad={0.29*win*(nfin+1)/(2*nfin)} as={0.29*win*(nfin+1)/(2*nfin)}
+ pd={(nfin+1)*(win/nfin+0.29)} ps={(nfin+1)*(win/nfin+0.29)}

* input cascode
* without it the folding node swings 22 times the input and cgd of the input device
* appears tenfold on IN, which lowers the feedback factor and the crossover
xmincas FOLD VCAS_IN input_drain VSS sky130_fd_pr__nfet_01v8 w=400 l=0.25 nf=20
+ ad=60.9 as=60.9 pd=426.1 ps=426.1

* folding cascode
* lvt because a standard pfet at 40 uA needs vsg near 1.05 V, which would push vcasp to
* ground at 1.62 V. l=1 for gm/gds near 55, which sets the open-loop gain
xmcas OUT VCASP FOLD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=4
+ ad=14.5 as=14.5 pd=101.5 ps=101.5

* feedback capacitors, bottom plates on the output
* cf is two 50 fF units and cf1 a third, so the low gain's 150 fF is exactly 3/2 of cf
xcfa FB OUT sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfb FB OUT sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcf1 cf1 OUT sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* gain switches
* in high gain cf1 is shorted onto OUT, so it neither loads OUT nor floats; the open
* series switch then sits between IN and OUT with 0.45 V of negative vgs
xswlo cf1 GAIN_LO FB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xswhi cf1 gain_hi OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp gain_hi GAIN_LO VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn gain_hi GAIN_LO VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.15 as=0.15 pd=1.58 ps=1.58

* low-gain compensation
* cf1 raises the feedback factor by half, and with the strip's backplane share alone on IN
* (2 pF) the loop crossed over near 110 MHz with 50 degrees. 0.4 pF on OUT in low gain
* brings the crossover back to that of high gain. in high gain it is shorted onto OUT
xccomp OUT ccomp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xcclo ccomp GAIN_LO VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xcchi ccomp gain_hi OUT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset transconductor
* the 1 uA diode that preamp_load mirrors for the input cascode
xmgfref IB_GF IB_GF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 m=18
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset units
* each device is one finger of the replica's size, drawn inside the replica's arrays on
* its own diffusion. the pairs take the middle row of the pair array, units 1 and 2
* mirrored about its centre and unit 3 across it with a dummy between. the mirrors take
* the two rows either side of the tap ring between the two mirror arrays, laid out the same
* way, and the tail stacks the two middle rows of the tail array, units 1 and 2 diagonal
* about its centre. unit 3's pair and mirror straddle the centre and its stack sits beside
* it, so only units 1 and 2 share the replica's centroid. each unit's source carries 8 to
* 10 fF of wiring and its mirror node 18 to 22 fF, most of it the column down through the
* upper mirror array
xmu1t1 u1s1 IB_GF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu1t2 u1s2 IB_GF u1s1 VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu1t3 u1s3 IB_GF u1s2 VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu1t4 u1s4 IB_GF u1s3 VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu1t5 u1s5 IB_GF u1s4 VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu1sw unit1 VSS u1s5 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu1a umir1 OUT unit1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu1b FB VREF_PRE unit1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu1m umir1 umir1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu1o FB umir1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmu2t1 u2s1 IB_GF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu2t2 u2s2 IB_GF u2s1 VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu2t3 u2s3 IB_GF u2s2 VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu2t4 u2s4 IB_GF u2s3 VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu2t5 u2s5 IB_GF u2s4 VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu2sw unit2 VSS u2s5 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu2a umir2 OUT unit2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu2b FB VREF_PRE unit2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu2m umir2 umir2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu2o FB umir2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmu3t1 u3s1 IB_GF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu3t2 u3s2 IB_GF u3s1 VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu3t3 u3s3 IB_GF u3s2 VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu3t4 u3s4 IB_GF u3s3 VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu3t5 u3s5 IB_GF u3s4 VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu3sw unit3 gain_hi u3s5 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu3a umir3 OUT unit3 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu3b FB VREF_PRE unit3 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu3m umir3 umir3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu3o FB umir3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pole-zero replica
* twenty units in parallel, drawn finger by finger. the pair is a checkerboard of a and b
* fingers on separate diffusions, point-symmetric about the array's centre and framed by
* dummies on VDD, and the mirror is drawn the same way in two arrays with dummies on VSS.
* the tail stacks run two to a row of the tail array, outwards from a middle VDD strip,
* each with its switch at the row's end, and the 1 uA diode takes the first and last rows
xmpt1 ps1 IB_GF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=20 ad=5.8 as=5.8 pd=51.6 ps=51.6
xmpt2 ps2 IB_GF ps1 VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=20 ad=5.8 as=5.8 pd=51.6 ps=51.6
xmpt3 ps3 IB_GF ps2 VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=20 ad=5.8 as=5.8 pd=51.6 ps=51.6
xmpt4 ps4 IB_GF ps3 VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=20 ad=5.8 as=5.8 pd=51.6 ps=51.6
xmpt5 ps5 IB_GF ps4 VDD sky130_fd_pr__pfet_01v8 w=20 l=2 nf=20 ad=5.8 as=5.8 pd=51.6 ps=51.6
xmpsw pz_tail VSS ps5 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=20 ad=5.8 as=5.8 pd=51.6 ps=51.6
xmpza pz_mirror OUT pz_tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=20 ad=11.6 as=11.6 pd=91.6 ps=91.6
xmpzb PZ VREF_PRE pz_tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=20 ad=11.6 as=11.6 pd=91.6 ps=91.6
xmpzm pz_mirror pz_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 nf=20 ad=5.8 as=5.8 pd=51.6 ps=51.6
xmpzo PZ pz_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 nf=20 ad=5.8 as=5.8 pd=51.6 ps=51.6

.ends preamp_core
