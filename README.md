# Microstrip readout channel

One low-noise, self-triggered readout channel for a silicon microstrip tracker on SKY130 (sky130A, transistor level). A positive charge from a strip of 10 to 30 pF enters a folded-cascode charge-sensitive preamplifier with a continuous reset, whose feedback capacitor is 100 fF, or 150 fF with GAIN_LO high. The reset is built from equal weak-inversion units on a current that follows 1/R, with a slow path that absorbs 20 nA of strip leakage either way, a start-up assist and an overload boost. A source follower drives a CR-RC2 shaper of about 90 ns peaking, and a scaled replica of the reset transconductor cancels the reset's tail in the shaper, so the pulse above the baseline VBL is unipolar. A threshold circuit subtracts a differential DC threshold set from the bench, and a continuous-time comparator gives HIT. A test pulser injects a known charge for production test, and a self-biased bias block with its own start-up feeds every block from the supply alone. The channel follows the front end of FSSR2 (V. Re et al., "FSSR2, a Self-Triggered Low Noise Readout Chip for Silicon Strip Detectors", IEEE Transactions on Nuclear Science, 2006, section II-B).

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
                              | Cf 100/150 fF  |  | shaper_lp    |  | diff. out |
                              | reset, replica |=>|  PZ into sum |  +-----------+
                              | preamp_load    |  | CR-RC2       |
                              +-------^--------+  +--------------+
 GAIN_LO -----------------------------+
            bias: constant-gm reference, the reset's 1/R reference, start-up, mirrors, VREF_PRE string,
                  VBL ladder with separate filtered lines VBL_SH and VBL_THR ---> every block
```

The preamplifier core (input device, cascodes, reset units with their leakage path, boosts and start-up assist, the pole-zero replica, Cf, Cf1 and the low-gain compensation) is drawn in a column 50 um wide in Magic from the kit's device generators by layout/preamp_core.tcl (the reset's periphery by layout/preamp_reset_aux.tcl), checked with Magic and netgen, and every channel bench simulates it from its extraction (capacitance only). The other blocks are schematics. A real-number SystemVerilog model of the channel (model/channel.sv) takes its parameters from short transistor runs at each corner and runs the threshold scans that a tester would. The test-mode sequencer (rtl/sequencer.sv) fires bursts of test pulses at 40 MHz and counts hits, and goes through the stock OpenROAD flow for sky130hd. doc/datasheet.md is the reference for a designer who places the channel.

## Results

Every figure below comes from one run of `make test` on 2026-12-23 (`signoff run signoff/channel.toml`, from `.ci/run` on a fresh clone), at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C) and ff_hot (ff, 1.98 V, 70 C, low R and C), with the preamplifier core extracted from its layout and every other block a schematic. The strip is 20 pF behind 10 ohm unless a row says otherwise. The two start-up rows are taken on the startup bench's 100 us supply ramp; a faster supply ramp takes longer. signoff labels such a row "met on the schematic", because the run holds schematic blocks; each run's netlist under build/signoff/channel/spec/ holds the extracted core.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| ENC at 20 pF (.noise), extracted core, schematic shaper | at most 1000 e | 712 | 658 | 760 | met |
| ENC at 20 pF, stretch | at most 800 e | 712 | 658 | 760 | met (stretch) |
| Charge sensitivity | 90 to 150 mV/fC | 114.4 | 99.5 | 129.5 | met |
| Charge sensitivity at 10 / 30 pF (own row) | 90 to 150 mV/fC | 116.5 / 111.7 | 101.3 / 97.0 | 132.2 / 125.8 | met |
| Peaking time | 65 to 125 ns | 91.0 | 115.0 | 72.2 | met |
| Peaking time at 10 / 30 pF (own row) | 65 to 125 ns | 86.8 / 95.0 | 110.1 / 119.8 | 68.5 / 75.7 | met |
| Undershoot after 4 fC (own row) | at most 3 % of the peak | 0 | 0 | 0 | met |
| Kick of a firing comparator (own row) | at most 2 % of the 1 fC peak | 0.019 | 0.009 | 0.075 | met |
| Linearity 0.5 to 4 fC, stretch | at most 3 % | 0.63 | 0.37 | 1.32 | met (stretch) |
| Threshold dispersion, 30 mismatch samples (ss_cold, ff_hot: own row) | at most 500 e rms | 423 | 470 | 385 | met |
| Preamplifier phase margin, 10 / 20 / 30 pF | at least 55 deg | 78.9 / 84.3 / 86.7 | 79.3 / 84.7 / 87.1 | 79.1 / 84.4 / 86.9 | met |
| Preamplifier phase margin, 2 pF (own row) | at least 55 deg | 64.5 | 65.0 | 64.9 | met |
| Preamplifier phase margin with GAIN_LO high, 2 / 10 / 20 / 30 pF (own row) | at least 55 deg | 69.2 / 80.8 / 85.2 / 87.2 | 69.8 / 81.2 / 85.5 / 87.5 | 68.7 / 80.6 / 85.1 / 87.3 | met |
| Low gain over high gain, 1 fC (own row) | 0.62 to 0.72 | 0.674 | 0.672 | 0.675 | met |
| Linearity 0.5 to 6 fC, GAIN_LO high (own row) | at most 3 % | 0.70 | 0.40 | 1.62 | met |
| Undershoot after 6 fC, GAIN_LO high (own row) | at most 3 % of the peak | 0 | 0 | 0 | met |
| Shaper phase margin, worst stage | at least 55 deg | 68.7 | 71.3 | 65.3 | met |
| Preamplifier decay Cf/gf (own rows, model bench) | 500 to 1000 ns at tt, 415 to 1035 ns elsewhere | 684 | 1015 | 443 | met |
| Gain change with +20 / -20 nA of strip leakage (own row) | within 5 % | +0.08 / -0.02 | +0.15 / -0.08 | +0.25 / -0.06 | met |
| Preamplifier output above VSS / below VDD with 20 nA either way (own rows) | at least 400 / 300 mV | 741 / 1047 | 667 / 940 | 815 / 1153 | met |
| Bias current after start-up over intended | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | met |
| Bias settling after a 100 us supply ramp passes 90% | at most 10 us | 1.10 | 2.50 | 0 (settled before) | met |
| Ready after a 100 us supply ramp passes 90%, every 2 fC pulse firing (own row) | at most 100 us | 72 | 82 | 62 | met |
| Recovery after 60 fC (own row) | at most 2.5 us | 2.37 | 2.99 | 1.91 | open at ss_cold (signoff/pending) |
| 2 fC pulse 3 us after 60 fC fires (own row) | 1 hit | 1 | 1 | 1 | met |
| VREF_PRE kick of 60 fC (own row) | at most 5 mV | 2.7 | 2.1 | 3.5 | met |
| Test-mode sensitivity against external charge | within 10 % | -0.08 | -0.16 | -0.22 | met |
| Idle power | at most 2.5 mW at tt | 1.93 | not a row | not a row | met |
| Hits for eight 2 fC, threshold 0.8 fC | 8 | 8 | 8 | 8 | met |
| Hits for eight 0.4 fC, threshold 0.8 fC | 0 | 0 | 0 | 0 | met |
| Model against transistors, peak for 3 fC (model bench) | within 5 % | -0.98 | -0.87 | -1.57 | met |
| Sequencer testbench: failed checks / checks (RTL around the model, Icarus) | 0 / at least 100 | 0 / 1397 | not a row | not a row | met |
| Sequencer outputs unknown after reset (Icarus) | 0 | 0 | not a row | not a row | met |
| Sequencer through the stock flow: violations, period, derate | 0, at most 25 ns, at least 5 % | 0, 25 ns, 5 % | not a row | not a row | met |
| Sequencer setup / hold slack at the flow's slow and fast corners | at least 0 ns | slow 15.65 / 0.863, fast 18.54 / 0.089 | not a row | not a row | met |

signoff's verdict on this run is SIGNOFF OPEN: the recovery after 60 fC at ss_cold is the one row that fails, and it stands in signoff/pending with its reason. On the schematic the same row reads 1.13, 2.07 and 1.19 us (doc/failures.md gives the attempts).

The model rows compare the model with the transistors of the same run, and the model's threshold scans recover the gain it was given within 0.47% and the ENC within 1.7% at the three corners (model bench of the same run). The sequencer's rows are taken once and stand under tt, and the flow times its own slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners in one run. The flow's `make lvs` fails as installed on this machine and is not run, so the routed sequencer is not compared with its netlist.

Among the three corners, the ends of the strip range bind: ff_hot with 10 pF gives the highest gain and the shortest peaking, ss_cold with 30 pF the lowest gain and the longest. In the same run the gain sits 11.9% below its upper limit at the first end (132.2 mV/fC) and 7.7% above its lower limit at the second (97.0 mV/fC), and the peaking 5.4% above 65 ns (68.5 ns) and 4.2% below 125 ns (119.8 ns). Without the extraction's plate-to-plate capacitor of each MIM unit of Cf and Cf1 the gain rises by 3.8 to 5.4%, to 139.4 mV/fC at ff_hot with 10 pF, 7.1% inside its limit (`make fringe` on the same core, doc/fringe.csv). The preamplifier's 10 to 90% rise at 30 pF is 25.2 ns at tt (pulse bench, same run).

The drawn core (`signoff run signoff/preamp_core.toml` in the same `.ci/run`) has no DRC error in the kit's KLayout deck or Magic's full rules, matches its schematic in netgen, is a column of 49.6 by 197.5 um (9797 um2), and gives a phase margin of 78.9, 79.3 and 79.1 deg at 10 pF at tt, ss_cold and ff_hot with its surroundings as schematics. doc/preamp_core.png shows it. The input device's source and gate paths, worked from the drawn geometry, are 0.15 and 0.59 ohm and stand in every channel bench (cells/preamp.sp).

Four planted faults, each a patch that signoff applies to a copy, must make their rows fail in every run: the first shaper stage's C2 sections drawn at half their length (gain row), the low-pass stage's second resistor at a tenth of its length, which moves the model's gain and peaking (peaking row), a dropped via in the drawn core's pole-zero mirror (LVS of the core), and the sequencer's hit capture cleared in the cycle after each strobe (sequencer testbench). The make test run above caught all four.

The crossings that the three corners leave out are run by `make crossings`; doc/crossings.csv holds its run on the first release's extracted core. On this core the peaking row is missed at crossings of passives against transistors at both ends of the strip range (signoff/pending). The crossings over every combination of process, passives, supply and temperature come with the next release's peaking settings.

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
    make fringe     # the pulse bench with and without the extraction's plate-to-plate capacitor of each MIM unit (not in CI): doc/fringe.csv
    make optimise   # the input-device noise sweep (not in CI): doc/optimise.csv, doc/enc_vs_w.png

`make test` needs ngspice, Magic, netgen, KLayout, Icarus Verilog, Yosys and OpenROAD, the OpenROAD flow scripts under FLOW_HOME (default /opt/orfs/flow) with GNU time, the SKY130 kit under PDK_ROOT (default /opt/pdk), Python 3 with pytest, numpy, scipy and PyYAML (`make optimise` and `make curves` also matplotlib), and `signoff`, the sign-off command installed on the machine, which the project needs and does not contain. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which `make test` prints; it is not a sign-off. A whole `.ci/run` on a fresh clone with an empty HOME took 29 min 51 s of wall time on 8 cores on 2026-12-23, installs included, with `make fringe` running beside it for its first nine minutes, and gave the figures of the Results section.

## Benches

Plain ngspice decks under benches/; each instantiates the channel with the strip model and real source impedances of benches/board.sp. CPU time is one run of the deck at tt, rerun under /usr/bin/time (user seconds, one thread) with the extracted core: from the `make test` run of 2026-12-22 for the benches of the first release, and of 2026-12-23 for threshold, startup, leakage, overload and lowgain.

| Bench | Figures | Step / maximum step | CPU at tt |
|---|---|---|---|
| pulse | gain_mv_fc, tpeak_ns, rise_ns (comparator quiet); kick_pct (same pulse, comparator firing); undershoot_pct (4 fC); baseline_offset_mv; tail Vds of each pair (post: benches/pulse.py) | 0.1 ns / 0.5 ns | 29 s |
| noise | enc_e (post: benches/enc.py), noise_rms_uv | .noise 100 Hz to 1 GHz; 0.1 ns / 0.5 ns | 11 s |
| loop | pm_deg, crossover (post: benches/loopgain.py), at 10, 20, 30 pF; at 10 pF also the drawn core's row in signoff/preamp_core.toml | .ac | 5 s each strip |
| shaper_loop | pm_deg of both shaper stages (post: benches/loopgain.py) | .ac | 7 s |
| threshold | offset_e, trip points, 2 us-pulse gain | 1 ns / 20 ns | 32 s each sample |
| startup | iref_ratio, settle_us; ready_us, pulses_fired, rest_shift_mv of the 2 fC train (post: benches/startup.py) | 10 ns / 20 ns | 245 s |
| leakage | gain_change_pct, out_to_vss_mv, out_to_vdd_mv, out_shift_mv, baseline_mv_per_na, with 20 nA into or out of the strip | 0.1 ns / 0.5 ns | 108 s each sign |
| overload | recovery_us, fired_after, vref_kick_mv, shaper_min_mv after 60 fC (post: benches/overload.py) | 0.1 ns / 0.5 ns | 164 s |
| lowgain | gain_ratio, lin_dev_pct, undershoot_6fc_pct with GAIN_LO high (post: benches/lowgain.py) | 0.1 ns / 0.5 ns | 296 s |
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
