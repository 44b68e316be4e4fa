Design review
=============

The plan was reviewed before design work by reviewers who had only the requirement and the plan (R1 to R10). The first schematic and the revised plan were reviewed again after it landed (R11 to R17). The table holds each finding with its failing case, its severity, the fix as built and the test or run that covers it. "signoff run" is the whole sign-off of signoff/channel.toml at tt, ss_cold and ff_hot. Figures of R1 to R10 quoted with the first schematic are from its run of 2026-12-22; figures of R11 to R16, and those marked as the current run, are from the `make test` run of 2026-12-22 with the preamplifier core extracted from its layout and the other blocks as schematics.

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
     - Each of the 75 fingers of the drawn input device has its gate contacted at both ends. The estimate beside the device in cells/preamp_core.sp is 3.8 ohm (2.7 ohm of poly, 1.0 ohm of contacts), about 1.5% of the output noise power and 0.8% of the ENC. The estimate is not simulated.
     - layout/preamp_core.tcl, checked by DRC and LVS in signoff run of signoff/preamp_core.toml; the note beside the device.
   * - R14
     - When the comparator fired, the threshold outputs swung by 211 mV, VBL moved by 2.3 mV, and gain at ff_hot read 143.2 mV/fC against 133.1 with the comparator quiet.
     - high
     - Separate gate-only lines from the ladder for the shaper (VBL_SH) and the threshold circuit (VBL_THR), VREF_PRE on its own poly string, PMOS cascodes on the threshold circuit's summing nodes with a filtered VDD/5 gate, and the threshold pairs' bodies on VDD for drain room. The pulse bench takes gain and peaking with the comparator quiet.
     - project row kick (pulse bench, every corner) in signoff run: at most 0.065% of the 1 fC peak (current run, ff_hot).
   * - R15
     - A pole-zero resistor across C1 would carry the 0.3 V between VREF_PRE and VBL into the shaper's baseline, pulling it about 0.4 V down and stopping every hit.
     - high
     - No resistor crosses C1; the cancellation is the replica of R12, which carries only its offset at rest. The reset pair (12/12) and the replica (40/4, ten times its W/L) are sized for the offset between them, with a larger mirror in stage 1. Stage 2 follows with unity gain, so its offset and stage 1's reach the baseline once.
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
