# Microstrip readout channel

One low-noise, self-triggered readout channel for a silicon microstrip tracker on SKY130 (sky130A, transistor level). A positive charge from a strip of 10 to 30 pF enters a folded-cascode charge-sensitive preamplifier with a continuous reset. A source follower drives a CR-RC2 shaper of about 90 ns peaking, and a scaled replica of the reset transconductor cancels the reset's tail in the shaper, so the pulse above the baseline VBL is unipolar. A threshold circuit subtracts a differential DC threshold set from the bench, and a continuous-time comparator gives HIT. A test pulser injects a known charge for production test, and a self-biased bias block with its own start-up feeds every block from the supply alone. The channel follows the front end of FSSR2 (V. Re et al., "FSSR2, a Self-Triggered Low Noise Readout Chip for Silicon Strip Detectors", IEEE Transactions on Nuclear Science, 2006, section II-B).

```
           VINJ_HI VINJ_LO TP_STROBE TP_EN                         VTHP VTHN
                 |    |      |      |                                |   |
              +--------------------+                                 |   |
              |  pulser            |                                 |   |
              |  Cinj 19.8 fF MIM  |                                 |   |
              +---------+----------+                                 |   |
 strip   IN             |     +----------------+  +--------------+  +-----------+  +------------+
 Cd, Rs --o-------------+-----| preamp_core    |->| shaper_cr    |->| threshold |=>| comparator |--> HIT
                              |  (drawn)       |  |  follower, C1|  | cascoded  |  +------------+
                              | Cf 100 fF      |  | shaper_lp    |  | diff. out |
                              | reset, replica |=>|  PZ into sum |  +-----------+
                              | preamp_load    |  | CR-RC2       |
                              +----------------+  +--------------+
            bias: constant-gm reference, start-up, mirrors, VREF_PRE string,
                  VBL ladder with separate filtered lines VBL_SH and VBL_THR ---> every block
```

The preamplifier core (input device, cascodes, reset transconductor, its pole-zero replica and Cf) is drawn in Magic from the kit's device generators by layout/preamp_core.tcl, checked with Magic and netgen, and every channel bench simulates it from its extraction (capacitance only). The other blocks are schematics. A real-number SystemVerilog model of the channel (model/channel.sv) takes its parameters from short transistor runs at each corner and runs the threshold scans that a tester would. The test-mode sequencer (rtl/sequencer.sv) fires bursts of test pulses at 40 MHz and counts hits, and goes through the stock OpenROAD flow for sky130hd. doc/datasheet.md is the reference for a designer who places the channel.

## Results

Every figure below comes from one run of `make test` on 2026-12-22 (`signoff run signoff/channel.toml`), at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C) and ff_hot (ff, 1.98 V, 70 C, low R and C), with the preamplifier core extracted from its layout and every other block a schematic. The strip is 20 pF behind 10 ohm unless a row says otherwise. signoff labels such a row "met on the schematic", because the run holds schematic blocks; each run's netlist under build/signoff/channel/spec/ holds the extracted core.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| ENC at 20 pF (.noise), extracted core, schematic shaper | at most 1000 e | 702 | 645 | 755 | met |
| ENC at 20 pF, stretch | at most 800 e | 702 | 645 | 755 | met (stretch) |
| Charge sensitivity | 90 to 150 mV/fC | 118.0 | 99.6 | 136.8 | met |
| Charge sensitivity at 10 / 30 pF (own row) | 90 to 150 mV/fC | 119.9 / 115.5 | 101.2 / 97.6 | 139.7 / 133.0 | met |
| Peaking time | 65 to 125 ns | 90.2 | 113.2 | 72.0 | met |
| Peaking time at 10 / 30 pF (own row) | 65 to 125 ns | 86.5 / 93.9 | 108.8 / 117.4 | 68.6 / 75.3 | met |
| Undershoot after 4 fC (own row) | at most 3 % of the peak | 1.14 | 0.64 | 1.86 | met |
| Kick of a firing comparator (own row) | at most 2 % of the 1 fC peak | 0.017 | 0.008 | 0.065 | met |
| Linearity 0.5 to 4 fC, stretch | at most 3 % | 0.07 | 0.27 | 0.68 | met (stretch) |
| Threshold dispersion, 30 mismatch samples | at most 500 e rms | 437 | not a row | not a row | met |
| Preamplifier phase margin, 10 / 20 / 30 pF | at least 55 deg | 78.7 / 85.0 / 87.8 | 78.4 / 84.8 / 87.6 | 79.7 / 85.8 / 88.6 | met |
| Shaper phase margin, worst stage | at least 55 deg | 60.3 | 62.1 | 60.0 | met |
| Bias current after start-up over intended | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | met |
| Bias settling after 90% of supply | at most 10 us | 1.10 | 2.51 | 0 (settled before) | met |
| Test-mode sensitivity against external charge | within 10 % | 0.39 | 0.00 | 0.08 | met |
| Idle power | at most 2.5 mW at tt | 1.95 | not a row | not a row | met |
| Hits for eight 2 fC, threshold 0.8 fC | 8 | 8 | 8 | 8 | met |
| Hits for eight 0.4 fC, threshold 0.8 fC | 0 | 0 | 0 | 0 | met |
| Model against transistors, peak for 3 fC (model bench) | within 5 % | -0.58 | -0.60 | -1.15 | met |
| Sequencer testbench: failed checks / checks (RTL around the model, Icarus) | 0 / at least 100 | 0 / 1397 | not a row | not a row | met |
| Sequencer outputs unknown after reset (Icarus) | 0 | 0 | not a row | not a row | met |
| Sequencer through the stock flow: violations, period, derate | 0, at most 25 ns, at least 5 % | 0, 25 ns, 5 % | not a row | not a row | met |
| Sequencer setup / hold slack at the flow's slow and fast corners | at least 0 ns | slow 15.65 / 0.863, fast 18.54 / 0.089 | not a row | not a row | met |

The model rows compare the model with the transistors of the same run, and the model's threshold scans recover the gain it was given within 0.42% and the ENC within 2.6% at the three corners (doc/datasheet.md, model bench of the same run). The sequencer's rows are taken once and stand under tt, and the flow times its own slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners in one run. The flow's `make lvs` fails as installed on this machine and is not run, so the routed sequencer is not compared with its netlist.

The ends of the strip range bind: ff_hot with 10 pF gives the highest gain and the shortest peaking, ss_cold with 30 pF the lowest gain and the longest. In the same run the gain sits 6.8% below its upper limit at the first end (139.7 mV/fC) and 8.4% above its lower limit at the second (97.6 mV/fC), and the peaking 5.5% above 65 ns (68.6 ns) and 6.1% below 125 ns (117.4 ns). The preamplifier's 10 to 90% rise at 30 pF is 23.5 ns at tt, 27.2 ns at ss_cold and 21.8 ns at ff_hot, and its loop crosses over at 32.4, 19.1 and 13.5 MHz at tt with 10, 20 and 30 pF (pulse and loop benches, same run).

The drawn core (`signoff run signoff/preamp_core.toml`, same day) has no DRC error in the kit's KLayout deck or Magic's full rules, matches its schematic in netgen, covers 17379 um2, and gives a phase margin of 78.7, 78.4 and 79.7 deg at 10 pF at tt, ss_cold and ff_hot with its surroundings as schematics. doc/preamp_core.png shows it.

Four planted faults, each a patch that signoff applies to a copy, must make their rows fail in every run: the first shaper stage's C2 drawn at half its length (gain row), the low-pass stage's second resistor at 17 um instead of 170 um, which moves the model's gain and peaking (peaking row), a dropped via in the drawn core's pole-zero mirror (LVS of the core), and the sequencer's hit capture cleared in the cycle after each strobe (sequencer testbench). The make test run above caught all four.

The crossings that the three corners leave out (ff at 1.62 V and 70 C with low passives, ff at 1.62 V and -20 C with high passives, ss at 1.62 V and -20 C with low passives, ss at 1.62 V and 70 C with high passives, each with 10, 20 and 30 pF where a bench takes the strip) were run once by `make crossings` on the extracted core: every row is met there (doc/crossings.csv). The closest are the peaking time at ss with low passives, cold, 10 pF (65.7 ns against 65) and the shaper's phase margin there (56.8 deg against 55).

The input device, an nfet_01v8_lvt of 1500/0.4 um at 0.8 mA, was chosen by `make optimise` (doc/optimise.csv and doc/enc_vs_w.png, schematic, tt, 1.8 V, 27 C, before the follower and the replica were added). The reason stands beside the device in cells/preamp_core.sp.

## Commands

    make            # the channel at typical: the pulse, hits and model benches at tt (signoff sim)
    make test       # everything CI runs: unit tests, the layout, signoff run of both configurations, then signoff/pending
    make layout     # draws the preamplifier core into build/layout/preamp_core.gds
    make picture    # doc/preamp_core.png from that layout
    make reset_aux_check  # the reset's periphery (layout/preamp_reset_aux.tcl) alone: signoff's drc and lvs, then netgen with the kit's set-up
    make core       # signoff run signoff/preamp_core.toml alone
    make flow       # the test-mode sequencer through the stock OpenROAD flow into build/flow, printing its slack and violations
    make curves     # the datasheet's curves (not in CI): doc/pulses.png, doc/enc_strip.png, doc/scurves.png
    make crossings  # each block's shortest bench at the crossings (not in CI): doc/crossings.csv
    make optimise   # the input-device noise sweep (not in CI): doc/optimise.csv, doc/enc_vs_w.png

`make test` needs ngspice, Magic, netgen, KLayout, Icarus Verilog, Yosys and OpenROAD, the OpenROAD flow scripts under FLOW_HOME (default /opt/orfs/flow) with GNU time, the SKY130 kit under PDK_ROOT (default /opt/pdk), Python 3 with pytest, numpy, scipy and PyYAML (`make optimise` and `make curves` also matplotlib), and `signoff`, the sign-off command installed on the machine, which the project needs and does not contain. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which `make test` prints; it is not a sign-off. A whole `.ci/run` on a fresh clone with an empty HOME took 6 min 13 s of wall time and 35 CPU-minutes on 8 cores on 2026-12-22, installs included, and gave the same figures as the make test run above.

## Benches

Plain ngspice decks under benches/; each instantiates the channel with the strip model and real source impedances of benches/board.sp. CPU time is one run of the deck at tt from the `make test` run above, rerun under /usr/bin/time (user seconds, one thread), with the extracted core.

| Bench | Figures | Step / maximum step | CPU at tt |
|---|---|---|---|
| pulse | gain_mv_fc, tpeak_ns, rise_ns (comparator quiet); kick_pct (same pulse, comparator firing); undershoot_pct (4 fC); baseline_offset_mv; tail Vds of each pair (post: benches/pulse.py) | 0.1 ns / 0.5 ns | 29 s |
| noise | enc_e (post: benches/enc.py), noise_rms_uv | .noise 100 Hz to 1 GHz; 0.1 ns / 0.5 ns | 11 s |
| loop | pm_deg, crossover (post: benches/loopgain.py), at 10, 20, 30 pF; at 10 pF also the drawn core's row in signoff/preamp_core.toml | .ac | 5 s each strip |
| shaper_loop | pm_deg of both shaper stages (post: benches/loopgain.py) | .ac | 7 s |
| threshold | offset_e, trip points, 2 us-pulse gain | 1 ns / 5 ns | 17 s each sample |
| startup | iref_ratio, settle_us; ready_us, pulses_fired, rest_shift_mv of the 2 fC train (post: benches/startup.py) | 10 ns / 20 ns | 14 s |
| testmode | err_pct, plate_settle_ns | 0.1 ns / 0.5 ns | 46 s |
| power | power_mw | 1 ns / 10 ns | 3 s |
| hits | fired_2fc, fired_0p4fc | 0.1 ns / 0.5 ns | 70 s |
| linearity | dev_pct | 0.1 ns / 0.5 ns, one run a charge | 34 s |
| model | amp_err_pct, the model's parameters and the scans' gain and ENC (command: model/run.py runs model/blocks.sp, then model/channel.sv under Icarus) | 0.1 ns / 0.5 ns for the pulses, 1 ns / 5 ns for the trip ramp; the model in 1 ns steps | 63 s (about 32 s of ngspice, the rest Icarus) |
| sequencer, sequencer_reset | failures, checks; unknown_outputs (command: rtl/run_bench.sh, Icarus) | | 5.5 s both |
| flow | violations, period_ns, derate_pct, four slacks (command: flow/flow.py, stock flow to finish on 3 cores) | | about 112 s |

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | leaf cells (bias, pulser, preamp_core, preamp_load, shaper_cr, shaper_lp, threshold, comparator) and the files that connect them (preamp.sp, shaper.sp, channel.sp) |
| layout/ | the Magic script of preamp_core, the reset's periphery as a block for it (preamp_reset_aux.tcl) with its own check, and the script of its picture |
| benches/ | ngspice benches, their post scripts (pulse.py, enc.py, loopgain.py, lowgain.py, overload.py, startup.py, wrdata.py), the board models and the crossings runner |
| model/ | the real-number model of the channel (channel.sv), its command bench (run.py, blocks.sp, amplitude_tb.sv, scan_tb.sv) and the s-curve fit (scurve.py) |
| rtl/ | the test-mode sequencer, its testbench and reset test, and the script that runs them |
| flow/ | the stock flow's configuration and SDC for the sequencer, and flow.py, which runs it and reads its reports |
| optimise/ | the input-device noise study and sweep of `make optimise` |
| signoff/ | channel.toml, preamp_core.toml, the unchanged specification limits channel.limits.toml, pending |
| tests/ | unit tests; tests/cases/ (inputs written here), tests/faults/ (planted-bug patches) |
| doc/ | datasheet.md with its curves and the scripts that make them (figures.py, results.py), design_review.rst, failures.md, crossings.csv, the optimisation results, preamp_core.png |
