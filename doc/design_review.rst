Design review
=============

The plan was reviewed before design work by reviewers who had only the requirement and the plan. The table holds each finding with its failing case, its severity, the fix as built in the schematic and the test or run that covers it. "signoff run" is the whole sign-off of signoff/channel.toml at tt, ss_cold and ff_hot; the figures quoted are from its run of 2026-12-22 on the schematic.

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
     - VBL is VDD/4 (0.45 V at 1.8 V) from a res_high_po ladder. Every pair at VBL is pfet_01v8_lvt with its tail to VDD: both shaper amplifiers, the second stage's reference follower, both threshold pairs and the comparator.
     - pulse bench prints the tail Vds of each such pair at every corner (signoff run): the least is 440 mV, the threshold circuit's reference pair at ss_cold. hits at ss_cold in signoff run (8 of 8 and 0 of 8). The threshold bench runs its mismatch samples at tt only.
   * - R2
     - The ENC budget used textbook noise; SKY130's cards give about 1000 e at 1500/0.45 and 500 uA, which fails the row.
     - high
     - One device's .noise first (optimise/device_noise.sp: nfet_01v8 at 2000/0.5 and 0.8 mA has Rn about 85 ohm, twice 4kT(2/3)/gm, and a 1/f corner near 2 MHz; nfet_01v8_lvt has a corner near 25 kHz), then `make optimise` over both NMOS flavours, W 1000 to 3000 um, L 0.3 (lvt 0.35) to 1.0 um, 0.4 to 0.9 mA at 10, 20 and 30 pF with the real shaper. The best nfet_01v8 gives 1027 e at 20 pF; the input device is nfet_01v8_lvt 1500/0.4 at 0.8 mA, 822 e. The margin rests on the lvt card's flicker fit (exponent 1.2 against 0.84), for which no silicon data was read here.
     - `make optimise` (doc/optimise.csv, doc/enc_vs_w.png); noise bench at every corner in signoff run: 822 e at tt, 871 e at ff_hot on the schematic. The extracted preamplifier core that the row names is not drawn yet.
   * - R3
     - 10 mV/fC x 44 x 0.271 leaves out the preamplifier rise, the reset decay, finite gain and Cf spread: about 93 mV/fC at tt and 81 at ss_cold.
     - high
     - Shaper gain and time constants set on the simulated chain: 120.3 mV/fC and 88.9 ns at tt, 97.0 mV/fC at ss_cold, 143.2 mV/fC at ff_hot. Preamplifier open-loop gain 88 dB (loop bench, a0_db, tt).
     - pulse and loop benches at every corner in signoff run.
   * - R4
     - The planned shaper was CR-RC, with peaking moving from 61 to 80 ns with the strip and 57 ns at ff_hot.
     - high
     - Stage 1 is one zero and one pole (C1 into R2 parallel C2); stage 2 is a Sallen-Key two-pole low-pass of gain 2. The preamplifier's rise is counted in the tuning.
     - pulse bench at every corner in signoff run; peaking at 10 and 30 pF not yet run.
   * - R5
     - A mirror of ratio N puts the bias diode's noise on the input-branch source, about 830 e at N = 10.
     - high
     - RC filters inside preamp_load on the source gate (400 kohm, 29 pF), the folded-branch sink, both cascode gates, and in preamp_core on the input cascode gate (400 kohm, 17 pF). The first cut's filter capacitors were wired as junctions; see the failure log.
     - noise bench, whose .noise includes the bias block and the filters, at every corner in signoff run.
   * - R6
     - Tian's probe has no place in an extracted netlist where IN and FB are one net; the same for the shaper loops.
     - medium
     - preamp_core has ports IN and FB, joined in preamp.sp. shaper_cr brings out SUM beside AIN, shaper_lp brings out FB beside AIN, joined in shaper.sp.
     - loop and shaper_loop benches in signoff run; netgen's match of the ports not yet run (no layout yet).
   * - R7
     - The falling strobe injects -Q; at 25 ns high time the eighth peak is 53% low, and a single-injection bench cannot see it.
     - medium
     - The testmode bench drives the sequencer's pattern (8 strobes 1 us apart, 175 ns high, 1 ns edges behind 50 ohm) and takes the mean of the eight peaks.
     - testmode bench at every corner in signoff run; the sequencer's strobe-width check is not built yet.
   * - R8
     - At ss_cold a level near 0.87 V settles through megohms, cutting the peak by about 30%.
     - medium
     - Levels limited to 0 to 0.5 V and switched by nfet_01v8 switches of 2/0.15. The testmode bench runs at the top of the range (0.45 to 0.5 V) and prints the plate's settling time.
     - testmode bench at every corner in signoff run (plate_settle_ns).
   * - R9
     - Passive spread of 0.75 to 1.25 on every RC product gives 64 to 65.5 ns at ff_hot from an 85 ns typical.
     - medium
     - Typical peaking 88.9 ns, inside the 88 to 94 ns target; 71.9 ns at ff_hot and 108.4 ns at ss_cold.
     - pulse bench at ff_hot in signoff run; the crossing of fast transistors with low passives at 1.62 V not yet run.
   * - R10
     - Slow-ramp trip points cost about 20 us of transient a mismatch sample, and 30 samples run.
     - medium
     - DC sweeps were built first and dropped: the whole channel needs gmin stepping at every DC point, which costs more than a ramp and loses the comparator's state. The trip points come from a 24 us ramp at 10 mV/us with a 5 ns maximum step, about 4 CPU-seconds a sample at tt; gain from a 2 us pulse. Every transient states its step and maximum step.
     - threshold bench (30 samples) in signoff run; CPU times in the README.
