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
* IB_GF follows n ut over r (bias.sp), and the units' pairs run in weak inversion, so gf
* follows 1/r and cf/gf the rc product: 0.66 us at tt, 1.0 at ss_cold, 0.45 at ff_hot.
* this diode also sets the input cascode in preamp_load
xmgfref IB_GF IB_GF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 m=18
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset units
* three equal units of 1/180 of IB_GF, the third on only with GAIN_LO, so gf steps with
* cf by exactly 3/2. the mirror is small because its pole must sit well above the reset's
* own corner, or the decay rings. every unit device is one finger of the replica's kind,
* drawn inside the replica's arrays; only units 1 and 2 share the replica's centroid

xmu1t1 u1s1 IB_GF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu1t2 u1s2 IB_GF u1s1 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu1t3 u1s3 IB_GF u1s2 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu1t4 u1s4 IB_GF u1s3 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu1t5 u1s5 IB_GF u1s4 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu1sw unit1 VSS u1s5 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu1a umir1 OUT unit1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu1b FB VREF_PRE unit1 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu1m umir1 umir1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu1o FB umir1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmu2t1 u2s1 IB_GF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu2t2 u2s2 IB_GF u2s1 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu2t3 u2s3 IB_GF u2s2 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu2t4 u2s4 IB_GF u2s3 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu2t5 u2s5 IB_GF u2s4 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu2sw unit2 VSS u2s5 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu2a umir2 OUT unit2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu2b FB VREF_PRE unit2 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu2m umir2 umir2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu2o FB umir2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

xmu3t1 u3s1 IB_GF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu3t2 u3s2 IB_GF u3s1 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu3t3 u3s3 IB_GF u3s2 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu3t4 u3s4 IB_GF u3s3 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu3t5 u3s5 IB_GF u3s4 VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu3sw unit3 gain_hi u3s5 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu3a umir3 OUT unit3 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu3b FB VREF_PRE unit3 VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu3m umir3 umir3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu3o FB umir3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* overload boost
* a pair skewed 1:9 and a threshold of half its tail keep the boost off until OUT is
* about 75 mV below VREF_PRE, past the 6 fC of the low gain. beyond it the excess, about
* 100 nA at most, goes into FB and ten times it into PZ, so the replica follows the faster
* recovery and the shaper sees no step. short devices keep bdet fast
xmbt bt IB_GF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=4 ad=0.87 as=0.87 pd=7.9 ps=7.9
xmba bdet OUT bt VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbb VSS VREF_PRE bt VDD sky130_fd_pr__pfet_01v8_lvt w=9 l=0.5 nf=9 ad=1.45 as=1.45 pd=14.5 ps=14.5
xmbr bref IB_GF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2 ad=0.44 as=0.44 pd=4.37 ps=4.37
xmbrd bref bref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbth bdet bref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbd bdet bdet VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.44 as=0.44 pd=4.37 ps=4.37
xmbk FB bdet VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.44 as=0.44 pd=4.37 ps=4.37
xmbkp PZ bdet VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=20 ad=3.05 as=3.05 pd=27.1 ps=27.1

* start-up boost
* the same detector for OUT above VREF_PRE, skewed 2:5 for a threshold near 35 mV,
* sources up to about 50 nA into FB, which finishes charging the strip once the start-up
* assist below lets go. signals only take OUT below VREF_PRE
xmut ut bref VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.44 as=0.44 pd=4.37 ps=4.37
xmua updet OUT ut VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=2 ad=0.44 as=0.44 pd=4.37 ps=4.37
xmub VDD VREF_PRE ut VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=5 ad=0.87 as=0.87 pd=8.7 ps=8.7
xmuth updet IB_GF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2 ad=0.44 as=0.44 pd=4.37 ps=4.37
xmud updet updet VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=2 ad=0.44 as=0.44 pd=4.37 ps=4.37
xmuk FB updet VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* leakage path
* a slow transconductor with two outputs holds a sink and a source off until OUT sits
* about 5 mV from VREF_PRE. the outputs are skewed 7:6 in opposite senses, so only one of
* the two can conduct, and neither adds noise without leakage. the skew is a count of equal
* fingers because a wider finger lands in another model bin. each hold node sits on the
* rail of its own device, so both start off at power-up
xmla lca OUT ltail VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlb lcb VREF_PRE ltail VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlt ltail nref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmlda lca lca VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=10 nf=6 ad=1.02 as=1.02 pd=9.03 ps=9.03
xmldb lcb lcb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=10 nf=6 ad=1.02 as=1.02 pd=9.03 ps=9.03
xmlca lna lca VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=10 nf=6 ad=1.02 as=1.02 pd=9.03 ps=9.03
xmlna lna lna VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=10 nf=6 ad=1.02 as=1.02 pd=9.03 ps=9.03
xmlsu sink_hold lcb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=10 nf=6 ad=1.02 as=1.02 pd=9.03 ps=9.03
xmlsd sink_hold lna VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=10 nf=7 ad=1.16 as=1.16 pd=10.32 ps=10.32
xmlpu source_hold lcb VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=10 nf=7 ad=1.16 as=1.16 pd=10.32 ps=10.32
xmlpd source_hold lna VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=10 nf=6 ad=1.02 as=1.02 pd=9.03 ps=9.03
xcsh VSS sink_hold VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcsr VDD source_hold VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsk1 FB sink_hold sk1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmsk2 sk1 sink_hold sk2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmsk3 sk2 sink_hold sk3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmsk4 sk3 sink_hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmsr1 FB source_hold sr1 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsr2 sr1 source_hold sr2 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsr3 sr2 source_hold sr3 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsr4 sr3 source_hold VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slow bias, about 19 nA
xmnr1 nr1 IB_GF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnr2 nr2 IB_GF nr1 VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnr3 nref IB_GF nr2 VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnref nref nref VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up assist
* with OUT at its upper rail xmdet is off, sense falls and xmlift charges IN and the strip
* with about 0.5 uA from xmlfs, slow enough for the loop to take over without ringing. in
* operation sense sits at VDD and xmlift is off
xmdet sense OUT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=4 ad=0.73 as=0.73 pd=6.45 ps=6.45
xmdpd sense nref VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlfs lift IB_GF VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 nf=10 ad=1.6 as=1.6 pd=14.1 ps=14.1
xmlift IN sense lift VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pole-zero replica
* twenty units, drawn finger by finger: the pair a point-symmetric checkerboard framed by
* dummies on VDD, the mirror point-symmetric in one array framed by dummies on VSS, the
* tail stacks two to a row with the 1 uA diode in the first and last rows
xmpt1 ps1 IB_GF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 nf=20 ad=5.8 as=5.8 pd=51.6 ps=51.6
xmpt2 ps2 IB_GF ps1 VDD sky130_fd_pr__pfet_01v8 w=20 l=4 nf=20 ad=5.8 as=5.8 pd=51.6 ps=51.6
xmpt3 ps3 IB_GF ps2 VDD sky130_fd_pr__pfet_01v8 w=20 l=4 nf=20 ad=5.8 as=5.8 pd=51.6 ps=51.6
xmpt4 ps4 IB_GF ps3 VDD sky130_fd_pr__pfet_01v8 w=20 l=4 nf=20 ad=5.8 as=5.8 pd=51.6 ps=51.6
xmpt5 ps5 IB_GF ps4 VDD sky130_fd_pr__pfet_01v8 w=20 l=4 nf=20 ad=5.8 as=5.8 pd=51.6 ps=51.6
xmpsw pz_tail VSS ps5 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=20 ad=5.8 as=5.8 pd=51.6 ps=51.6
xmpza pz_mirror OUT pz_tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=20 ad=11.6 as=11.6 pd=91.6 ps=91.6
xmpzb PZ VREF_PRE pz_tail VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=20 ad=11.6 as=11.6 pd=91.6 ps=91.6
xmpzm pz_mirror pz_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=20 ad=5.8 as=5.8 pd=51.6 ps=51.6
xmpzo PZ pz_mirror VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=20 ad=5.8 as=5.8 pd=51.6 ps=51.6

.ends preamp_core
