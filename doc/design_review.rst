Design review
=============

The plan was reviewed before design work by reviewers who had only the requirement and the plan (R1 to R10). The first schematic and the revised plan were reviewed again after it landed (R11 to R17), and the first release and the plan of the second were reviewed once more (R18 to R32). The table holds each finding with its failing case, its severity, the fix as built and the test or run that covers it. "signoff run" is the whole sign-off of signoff/channel.toml at tt, ss_cold and ff_hot. Figures of R1 to R10 quoted with the first schematic are from its run of 2026-12-22; figures of R11 to R16, and those marked as the current run, are from the `make test` run of 2026-12-22 with the preamplifier core extracted from its layout and the other blocks as schematics. Figures of R18 to R32 in the last column are from the `make test` run of 2026-12-23 on the redrawn core, the run whose results the README gives.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Finding
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - NMOS pairs with their gates at a 0.5 V baseline pass about 0.1 uA at ss_cold (Vth 0.61 V), so the threshold subtraction stops.
     - high
     - VBL is VDD/4 (0.45 V at 1.8 V) from a res_high_po ladder. Every pair at VBL is a PMOS pair with its tail to VDD: both shaper amplifiers, both threshold pairs and the comparator. All are pfet_01v8_lvt except stage 1's pair, pfet_01v8 for its lower mismatch, whose gates stay at VBL and whose tail keeps 0.19 V at ss_cold.
     - pulse bench prints the tail Vds of each such pair at every corner (signoff run): the least in the current run is 344 mV, the threshold pair at ss_cold, whose body is on VDD since the threshold circuit was cascoded (a check deck put the signal tail 0.17 V above its saturation voltage there). hits at ss_cold in signoff run (8 of 8 and 0 of 8). The threshold bench runs its mismatch samples at tt only.
   * - R2
     - The ENC budget used textbook noise; SKY130's cards give about 1000 e at 1500/0.45 and 500 uA, which fails the row.
     - high
     - One device's .noise first (optimise/device_noise.sp: nfet_01v8 at 2000/0.5 and 0.8 mA has Rn about 85 ohm, twice 4kT(2/3)/gm, and a 1/f corner near 2 MHz; nfet_01v8_lvt has a corner near 25 kHz), then `make optimise` over both NMOS flavours, W 1000 to 3000 um, L 0.3 (lvt 0.35) to 1.0 um, 0.4 to 0.9 mA at 10, 20 and 30 pF with the real shaper. The best nfet_01v8 gives 1027 e at 20 pF; the input device is nfet_01v8_lvt 1500/0.4 at 0.8 mA, 822 e. The margin rests on the lvt card's flicker fit (exponent 1.2 against 0.84), for which no silicon data was read here.
     - `make optimise` (doc/optimise.csv, doc/enc_vs_w.png); noise bench at every corner in signoff run: 822 e at tt and 871 e at ff_hot on the first schematic; 702 e at tt and 755 e at ff_hot in the current run, on the extracted core with the schematic shaper.
   * - R3
     - 10 mV/fC x 44 x 0.271 leaves out the preamplifier rise, the reset decay, finite gain and Cf spread: about 93 mV/fC at tt and 81 at ss_cold.
     - high
     - Shaper gain and time constants set on the simulated chain: 120.3 mV/fC and 88.9 ns at tt, 97.0 mV/fC at ss_cold, 143.2 mV/fC at ff_hot. Preamplifier open-loop gain 88 dB (loop bench, a0_db, tt).
     - pulse and loop benches at every corner in signoff run.
   * - R4
     - The planned shaper was CR-RC, with peaking moving from 61 to 80 ns with the strip and 57 ns at ff_hot.
     - high
     - Stage 1 is one zero and one pole (C1 into R2 parallel C2) and carries the mid-band gain; stage 2 is a unity-gain Sallen-Key two-pole low-pass. The preamplifier's rise is counted in the tuning.
     - pulse bench at every corner in signoff run; peaking at 10 and 30 pF is the project's row peaking_strip (current run: 68.6 to 117.4 ns).
   * - R5
     - A mirror of ratio N puts the bias diode's noise on the input-branch source, about 830 e at N = 10.
     - high
     - RC filters inside preamp_load on the source gate (400 kohm, 29 pF), the folded-branch sink, both cascode gates, and in preamp_core on the input cascode gate (400 kohm, 17 pF). The first cut's filter capacitors were wired as junctions; see the failure log.
     - noise bench, whose .noise includes the bias block and the filters, at every corner in signoff run.
   * - R6
     - Tian's probe has no place in an extracted netlist where IN and FB are one net; the same for the shaper loops.
     - medium
     - preamp_core has ports IN and FB, joined in preamp.sp. shaper_cr brings out SUM beside AIN, shaper_lp brings out FB beside AIN, joined in shaper.sp.
     - loop and shaper_loop benches in signoff run; netgen's match of the drawn core, whose IN, FB and PZ are separate labelled ports, in signoff run of signoff/preamp_core.toml, whose row runs the loop bench across FB and IN at 10 pF.
   * - R7
     - The falling strobe injects -Q; at 25 ns high time the eighth peak is 53% low, and a single-injection bench cannot see it.
     - medium
     - The testmode bench drives the sequencer's pattern (8 strobes 1 us apart, 175 ns high, 1 ns edges behind 50 ohm) and takes the mean of the eight peaks.
     - testmode bench at every corner in signoff run; the sequencer testbench checks every strobe's width (7 cycles) and spacing (40 cycles) (sequencer_failures row).
   * - R8
     - At ss_cold a level near 0.87 V settles through megohms, cutting the peak by about 30%.
     - medium
     - Levels limited to 0 to 0.5 V and switched by nfet_01v8 switches of 2/0.15. The testmode bench runs at the top of the range (0.45 to 0.5 V) and prints the plate's settling time.
     - testmode bench at every corner in signoff run (plate_settle_ns).
   * - R9
     - Passive spread of 0.75 to 1.25 on every RC product gives 64 to 65.5 ns at ff_hot from an 85 ns typical.
     - medium
     - Typical peaking 88.9 ns, inside the 88 to 94 ns target; 71.9 ns at ff_hot and 108.4 ns at ss_cold.
     - pulse bench at ff_hot in signoff run; the crossing of fast transistors with low passives at 1.62 V and 70 C in `make crossings` (doc/crossings.csv): 74.4, 78.6 and 82.5 ns at 10, 20 and 30 pF; the closest crossing is ss at 1.62 V and -20 C with low passives, 65.7 ns at 10 pF.
   * - R10
     - Slow-ramp trip points cost about 20 us of transient a mismatch sample, and 30 samples run.
     - medium
     - DC sweeps were built first and dropped: the whole channel needs gmin stepping at every DC point, which costs more than a ramp and loses the comparator's state. The trip points come from a 24 us ramp at 10 mV/us with a 5 ns maximum step, about 4 CPU-seconds a sample at tt; gain from a 2 us pulse. Every transient states its step and maximum step.
     - threshold bench (30 samples) in signoff run; CPU times in the README.
   * - R11
     - C1 looked into stage 1's summing node, which turns resistive above a few MHz, so the preamplifier's loop gain sat near unity from 3 to 10 MHz and its step rose in two parts: 159.3 mV/fC and 67.4 ns at ff_hot with 10 pF, 88.0 mV/fC and 114.4 ns at ss_cold with 30 pF.
     - high
     - A pfet_01v8_lvt source follower (body on source, 20 uA) at shaper_cr's input drives C1, so the preamplifier's load is the follower's gate, the replica's gate and Cf. The open-loop gain falls at 20 dB a decade with or without the shaper (schematic, tt: 676 and 688 at 10 MHz, 218 and 223 at 30 MHz, 10 pF). The three shaping poles are R2 C2 and the Sallen-Key stage.
     - project rows gain_strip and peaking_strip (pulse bench at 10 and 30 pF, every corner) in signoff run; the loop bench prints the crossover at each strip (current run, tt: 32.4, 19.1 and 13.5 MHz at 10, 20 and 30 pF); the pulse bench prints the rise (23.5 ns at 30 pF, tt).
   * - R12
     - A 4 fC pulse at tt undershot by 16% of its peak and rang, because nothing cancelled the reset's 0.77 us tail.
     - high
     - A replica of the reset transconductor in preamp_core, ten times the reset from the same IB_GF diode, compares OUT with the same VREF_PRE and feeds stage 1's summing node through the port PZ. C1 sets the ratio (Gpz / C1 equal to Gf / Cf through the follower's gain). The reset's three units are drawn inside the replica's arrays, every device one finger of the replica's own size, with dummies round each array, and each unit's inner nodes carry 8 to 22 fF of wiring, because the wiring capacitance of these nodes detuned the cancellation on the extracted core (see the failure log).
     - project row undershoot (pulse bench, 4 fC, every corner) in signoff run: 1.14% at tt, 0.64% at ss_cold, 1.86% at ff_hot (current run); hits at every corner.
   * - R13
     - The input device's gate resistance, about 11 ohm with one-sided gate contacts, is invisible to a capacitance-only extraction.
     - medium
     - Each finger of the drawn input device has its gate contacted at both ends. The first layout's estimate of 3.8 ohm was low (R19); the redrawn device's 300 fingers with strapped gates give 0.59 ohm, worked beside the device and simulated in series with the strip.
     - as R19.
   * - R14
     - When the comparator fired, the threshold outputs swung by 211 mV, VBL moved by 2.3 mV, and gain at ff_hot read 143.2 mV/fC against 133.1 with the comparator quiet.
     - high
     - Separate gate-only lines from the ladder for the shaper (VBL_SH) and the threshold circuit (VBL_THR), VREF_PRE on its own poly string, PMOS cascodes on the threshold circuit's summing nodes with a filtered VDD/5 gate, and the threshold pairs' bodies on VDD for drain room. The pulse bench takes gain and peaking with the comparator quiet.
     - project row kick (pulse bench, every corner) in signoff run: at most 0.065% of the 1 fC peak (current run, ff_hot).
   * - R15
     - A pole-zero resistor across C1 would carry the 0.3 V between VREF_PRE and VBL into the shaper's baseline, pulling it about 0.4 V down and stopping every hit.
     - high
     - No resistor crosses C1; the cancellation is the replica of R12, which carries only its offset at rest. The reset's units (pairs 2/4, mirrors 1/2) and the replica of twenty such units are drawn finger by finger in common arrays for the offset between them, with a larger mirror in stage 1. Stage 2 follows with unity gain, so its offset and stage 1's reach the baseline once.
     - pulse bench's baseline_offset_mv (current run: -0.08 mV at tt, -2.07 at ss_cold, +2.29 at ff_hot), hits rows at every corner, and the dispersion row with the replica in place: 437 e over 30 samples at tt (current run).
   * - R16
     - Gain and peaking bind at ff_hot with 10 pF and at ss_cold with 30 pF; the first schematic's gain ratio between them was 1.81, where the rows allow 1.67.
     - medium
     - The typical targets are set so both ends sit inside the rows with about equal margin: gain 118.0 mV/fC and peaking 90.2 ns at tt with 20 pF. The preamplifier's rise at 30 pF and tt is 23.5 ns, within the aim of about 26 ns.
     - project rows gain_strip and peaking_strip in signoff run (current run: gain 6.8% inside the upper limit at ff_hot 10 pF and 8.4% inside the lower at ss_cold 30 pF, peaking 5.5% and 6.1%); margins printed in the README.
   * - R17
     - A model that applied the reset's decay, which the shaper now cancels, would lose 5 to 7% of the peak against the transistors.
     - medium
     - model/channel.sv takes the charge step into a CR-RC2 of the corner's peaking time with a slow exponential beside the differentiator, weighted to give the residual tail that a 1 fC transistor run shows one microsecond after the peak at that corner; the reset's own decay is not applied. Gain, peaking, tail, ENC and trip points come from model/blocks.sp on the corner's netlist.
     - model_agreement row (model bench, every corner, extracted core) in signoff run: -0.58% at tt, -0.60% at ss_cold, -1.15% at ff_hot (make test run of 2026-12-22).
   * - R18
     - The input device's source returned to VSS through a metal2 bus 1.5 um wide and 187 um long, about 19.5 ohm that a capacitance-only extraction cannot see; with it the noise bench read 777 e at tt and 846 e at ff_hot.
     - high
     - The input device is drawn as 300 fingers of 5 um in its own substrate region, with source and guard on the port SRC through wide m3 and m4 straps and via arrays to a bar under the device. The source path, worked from the drawn geometry and the kit's typical sheet and contact resistances, is 0.15 ohm (0.22 ohm at the high-resistance corner); preamp.sp ties SRC to VSS through it (r_source), and the loop bench does the same.
     - noise bench at every corner in signoff run, with r_source and r_gate in the netlist: ENC 712, 658, 760 e at tt, ss_cold and ff_hot (make test run of 2026-12-23, extracted core).
   * - R19
     - The gate straps were fed from one end through single via2 cuts, about 7 ohm in all against the 3.8 ohm estimated beside the device.
     - medium
     - Every finger's gate is contacted at both ends; the m1 and m2 straps carry via arrays and are fed from the middle of a 4 um m3 spine. From the drawn geometry the gate path is 0.59 ohm (0.81 ohm at the high-resistance corner), in series with the strip in preamp.sp (r_gate) and in the loop bench.
     - as R18; the working stands beside xmin in cells/preamp_core.sp.
   * - R20
     - The extraction puts a plate-to-plate capacitor of about 2.5 fF beside each bare MIM unit, on top of the kit's own perimeter term, so Cf reads high and the gain at ff_hot with 10 pF moved by about 6% when it was removed.
     - medium
     - The gain is centred so that both ends of the strip range keep at least 3% margin to the gain row with and without those capacitors. `make fringe` (outside CI) runs the pulse bench at tt, ss_cold and ff_hot with 10, 20 and 30 pF on the extracted core with and without the 2.473 fF of each unit on FB to OUT and OUT to cf1, and writes doc/fringe.csv.
     - make fringe on the drawn core of 2026-12-23 (doc/fringe.csv, outside CI): without the 2.473 fF of each bare unit the gain rises by 3.8 to 5.4%, to 139.4 mV/fC at ff_hot with 10 pF (7.1% inside the upper limit), and with it the lowest is 97.0 mV/fC at ss_cold with 30 pF (7.7% inside the lower).
   * - R21
     - The replica pair and its mirror were drawn one row per device without dummies, and the reset's tail stack sat 107 um from the replica's tail array.
     - low
     - Every reset unit device is one finger of the replica's kind, drawn inside the replica's arrays: the pair array is a point-symmetric checkerboard framed by dummies, the mirrors one array with dummies, and the units' tail stacks in the middle rows of the replica's tail array. Units 1 and 2 share the replica's centroid; unit 3, on only in low gain, straddles it.
     - layout/preamp_core.tcl, DRC and LVS in signoff run of signoff/preamp_core.toml; the dispersion rows (423, 470 and 385 e at tt, ss_cold and ff_hot, 30 samples each).
   * - R22
     - 1 nA of strip leakage moved the shaper's baseline by 12.7 mV, and 10 nA stopped the channel: HIT stuck high at +10 nA, and at ss_cold the reset's 10 nA tail saturated with the preamplifier output at 0 V.
     - high
     - A slow leakage path beside the reset: a transconductor of about 1 nA compares OUT with VREF_PRE and, through two outputs skewed 7:6 in opposite senses, drives the gates of a long nfet sink and a long pfet source on FB, each hold node a MOS capacitor on its own device's rail. Neither conducts while OUT sits within about 5 mV of VREF_PRE, so the path adds no noise without leakage and the units never carry more than that. The baseline shift that remains is printed for the datasheet; the restorer of the next release takes it out.
     - project rows leakage_gain, leakage_out_low and leakage_out_high (leakage bench, +20 and -20 nA, every corner) in signoff run: tt +0.08% and -0.02% of gain, OUT -9.7 and +2.8 mV; ss_cold +0.15% and -0.08% of gain, OUT -8.5 and +4.2 mV; ff_hot +0.25% and -0.06% of gain, OUT -10.1 and +2.2 mV at +20 and -20 nA.
   * - R23
     - After a supply ramp with every node at zero, IN and the strip charged through the reset's 10 nA, and the preamplifier needed 0.88 ms at tt and 1.30 ms at ss_cold.
     - medium
     - A start-up assist: while OUT sits at its upper rail a wide pfet detector lets a 0.5 uA source from IB_GF lift IN; in operation its gate sits at VDD and its off-state leakage is in the noise bench. A start-up boost, the overload boost's mirror image, sources up to 50 nA while OUT is more than about 35 mV above VREF_PRE. What remains is the 11.6 us filter on the input source's gate line.
     - project row ready (startup bench, every corner): the time from the supply passing 90% until every 2 fC pulse of a train fires with the shaper within 5 mV of its rest, 72, 82, 62 us at tt, ss_cold and ff_hot.
   * - R24
     - After 60 fC the reset slewed for about 6 us and rang, VREF_PRE was kicked by 52 mV, and the shaper was back within 5 mV after 9.7 us at tt and 11.7 us at ss_cold.
     - medium
     - A skewed detector pair (1:9) with a threshold of half its tail adds, beyond about 75 mV below VREF_PRE, its excess current into FB and ten times it into PZ, so the replica follows the faster recovery. The unit mirrors are 1/2, which keeps their pole about five times above the reset's corner, and the units' gates load VREF_PRE with a few um2.
     - project rows overload_recovery, overload_detect and overload_vref (overload bench, every corner): recovery 2.37, 2.99, 1.91 us, VREF_PRE moved by 2.7, 2.1, 3.5 mV at tt, ss_cold and ff_hot, and the 2 fC pulse after it fired at every corner.
   * - R25
     - The model's pulse is about 55% wider than the transistors' and its noise has the parallel-noise spectrum.
     - medium
     - Not in this release: the model's poles fitted to the transistors' pulse and its noise split into series and parallel parts come with the baseline restorer.
     - later work (the model rows of the next release).
   * - R26
     - A HIT already high when a window opens is not counted.
     - low
     - Not in this release: the fix and its testbench case come with the baseline restorer.
     - later work (a sequencer testbench case with HIT high across a window boundary).
   * - R27
     - The reset tail of 1/90 of a constant-gm current gave 934, 1642 and 402 ns of decay (4.1 to 1), and a weak-inversion pair cannot hold 20 nA at that gf.
     - high
     - IB_GF comes from a weak-inversion beta multiplier whose current is n UT ln 8 over a res_high_po resistor, so the units' gm follows 1/R and Cf/gf the RC product. Each unit is 1/180 of IB_GF. The leakage capacity comes from the separate slow path of R22.
     - project rows reset_decay (tt, 0.5 to 1 us) and reset_decay_corners (ss_cold and ff_hot within 415 to 1035 ns, which holds the spread within 2.5 to 1), from the model bench's decay: 684, 1015, 443 ns at tt, ss_cold and ff_hot.
   * - R28
     - With the restorer bypassed the converter's load would take the shaper's second stage below 55 degrees.
     - high
     - Not in this release: the restorer's output buffer drives every discriminator.
     - later work (the shaper_loop row with the converter's load).
   * - R29
     - With only the backplane's 2 pF on IN the low gain's margin was about 53.7 degrees at ff_hot.
     - medium
     - Cf1 (a third 50 fF unit) switches in beside Cf, and 0.4 pF of MIM on OUT switches in with it, which brings the low gain's crossover back to that of high gain.
     - project rows preamp_pm_2p (2 pF, high gain) and preamp_pm_low (2, 10, 20 and 30 pF, GAIN_LO high), loop bench at every corner: at least 64.5 deg at 2 pF in high gain and 68.7 deg in low gain.
   * - R30
     - The neighbours' series noise coupled through the interstrip capacitance is outside the ENC budget.
     - medium
     - Not in this release: measured on the strip array of the eight-channel block.
     - later work (the noise bench on the strip array).
   * - R31
     - The default peaking's window is narrow, and one crossing left out read 64.55 ns.
     - medium
     - Not in this release: the crossings over every combination and the four peaking settings come with the restorer.
     - later work (`make crossings` over the sixteen combinations and each setting's rows). The miss stands on this core: the peaking row fails at crossings of passives against transistors at both ends of the strip range, listed in signoff/pending.
   * - R32
     - The dispersion row is taken at tt; at ss_cold the same 30 samples gave 529 e.
     - medium
     - The shaper's second stage is a unity-gain follower with stage 1 carrying the gain, the pairs and mirrors were sized for mismatch, and the threshold pair was enlarged, which brought the offset at the shaper output from about 8.7 to 5 mV rms before the new reset. A project row holds the dispersion at ss_cold and ff_hot.
     - project row dispersion_corners (threshold bench, 30 fixed-seed samples at ss_cold and ff_hot) and the locked row at tt: 423, 470 and 385 e at tt, ss_cold and ff_hot, 30 samples each.
