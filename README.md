# Microstrip readout channel

One low-noise, self-triggered readout channel for a silicon microstrip tracker on SKY130 (sky130A, transistor level). A positive charge from a strip of 10 to 30 pF enters a folded-cascode charge-sensitive preamplifier with a continuous reset; a CR-RC2 shaper of about 90 ns peaking turns it into a unipolar pulse above the baseline VBL; a threshold circuit subtracts a differential DC threshold set from the bench, and a continuous-time comparator gives HIT. A test pulser injects a known charge for production test, and a self-biased bias block with its own start-up feeds every block from the supply alone. The channel follows the front end of FSSR2 (V. Re et al., "FSSR2, a Self-Triggered Low Noise Readout Chip for Silicon Strip Detectors", IEEE Transactions on Nuclear Science, 2006, section II-B).

```
           VINJ_HI VINJ_LO TP_STROBE TP_EN                    VTHP VTHN
                 |    |      |      |                           |   |
              +--------------------+                            |   |
              |  pulser            |                            |   |
              |  Cinj 19.8 fF MIM  |                            |   |
              +---------+----------+                            |   |
 strip   IN             |     +--------------+  +------------+  +-----------+  +------------+
 Cd, Rs --o-------------+-----| preamp_core  |->| shaper_cr  |->| threshold |=>| comparator |--> HIT
                              | preamp_load  |  | shaper_lp  |  | diff. out |  +------------+
                              | Cf 100 fF    |  | CR-RC2     |  +-----------+
                              +--------------+  +------------+
            bias: constant-gm reference, start-up, mirrors, VREF_PRE, VBL = VDD/4 ---> every block
```

The channel is built so far as a schematic: every block is transistors (cells/, one leaf cell a file, the reasons for the sizes beside the devices). The drawn preamplifier core, the real-number model, the test-mode sequencer and the datasheet are not built yet; signoff/pending lists them with every row that is not met.

## Results

Every figure below is from the schematic (no layout is drawn yet), from one run of `signoff run signoff/channel.toml` on 2026-12-22 at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C) and ff_hot (ff, 1.98 V, 70 C, low R and C). The strip is 20 pF behind 10 ohm unless a row says otherwise.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| ENC at 20 pF (.noise) | at most 1000 e | 822 | 715 | 871 | met on the schematic; the row asks for the extracted preamplifier core, not drawn yet |
| ENC at 20 pF, stretch | at most 800 e | 822 | 715 | 871 | missed (stretch) |
| Charge sensitivity | 90 to 150 mV/fC | 120.3 | 97.0 | 143.2 | met |
| Peaking time | 65 to 125 ns | 88.9 | 108.4 | 71.9 | met |
| Linearity 0.5 to 4 fC, stretch | at most 3 % | 3.99 | 3.14 | 0.99 | missed (stretch) |
| Threshold dispersion, 30 mismatch samples | at most 500 e rms | 370 | not a row | not a row | met |
| Preamplifier phase margin, 10 / 20 / 30 pF | at least 55 deg | 113.5 / 90.7 / 75.6 | 117.3 / 119.7 / 85.5 | 112.1 / 88.8 / 76.1 | met |
| Shaper phase margin, worst stage | at least 55 deg | 59.5 | 61.3 | 58.4 | met |
| Bias current after start-up over intended | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | met |
| Bias settling after 90% of supply | at most 10 us | 1.09 | 2.51 | 0 (settled before) | met |
| Test-mode sensitivity against external charge | within 10 % | 1.24 | 0.85 | 1.02 | met |
| Idle power | at most 2.5 mW at tt | 1.89 | not a row | not a row | met |
| Hits for eight 2 fC, threshold 0.8 fC | 8 | 8 | 8 | 8 | met |
| Hits for eight 0.4 fC, threshold 0.8 fC | 0 | 0 | 0 | 0 | met |
| Model against transistors, 3 fC | within 5 % | not built | | | pending |
| Sequencer bench, reset test, flow and slack | see the specification | not built | | | pending |

The input device, an nfet_01v8_lvt of 1500/0.4 um at 0.8 mA, was chosen by `make optimise` (doc/optimise.csv and doc/enc_vs_w.png, schematic, tt, 1.8 V, 27 C): 822 e at 20 pF, where the best nfet_01v8 in the same box gives 1027 e. The reason stands beside the device in cells/preamp_core.sp.

## Commands

    make            # the channel at typical: the pulse and hits benches at tt (signoff sim)
    make test       # everything CI runs: unit tests, signoff run signoff/channel.toml whole, then signoff/pending
    make optimise   # the input-device noise sweep (not in CI): doc/optimise.csv, doc/enc_vs_w.png

`make test` needs ngspice and the SKY130 kit under PDK_ROOT, Python 3 with pytest and numpy (`make optimise` also matplotlib), and `signoff`, the sign-off command installed on the machine, which the project needs and does not contain. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which `make test` prints; it is not a sign-off.

## Benches

Plain ngspice decks under benches/; each instantiates the channel with the strip model and real source impedances of benches/board.sp. CPU time is one run of the deck at tt, as signoff wrote it on 2026-12-22, timed with /usr/bin/time (user seconds, one thread).

| Bench | Figures | Step / maximum step | CPU at tt |
|---|---|---|---|
| pulse | gain_mv_fc, tpeak_ns, tail Vds of each pair at VBL | 0.1 ns / 0.5 ns | 3.3 s |
| noise | enc_e (post: model/enc.py), noise_rms_uv | .noise 100 Hz to 1 GHz; 0.1 ns / 0.5 ns | 3.9 s |
| loop | pm_deg, crossover (post: model/loopgain.py), at 10, 20, 30 pF | .ac | 0.9 s each strip |
| shaper_loop | pm_deg of both shaper stages (post: model/loopgain.py) | .ac | 1.4 s |
| threshold | offset_e, trip points, 2 us-pulse gain | 1 ns / 5 ns | 3.9 s each sample |
| startup | iref_ratio, settle_us | 10 ns / 20 ns | 4.5 s |
| testmode | err_pct, plate_settle_ns | 0.1 ns / 0.5 ns | 15.7 s |
| power | power_mw | 1 ns / 10 ns | 0.9 s |
| hits | fired_2fc, fired_0p4fc | 0.1 ns / 0.5 ns | 24.5 s |
| linearity | dev_pct | 0.1 ns / 0.5 ns, one run a charge | 12.1 s |

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | leaf cells (bias, pulser, preamp_core, preamp_load, shaper_cr, shaper_lp, threshold, comparator) and the files that connect them (preamp.sp, shaper.sp, channel.sp) |
| benches/ | ngspice benches and the board models |
| model/ | post scripts of the benches (enc.py, loopgain.py, wrdata.py) |
| optimise/ | the input-device noise study and sweep of `make optimise` |
| signoff/ | channel.toml, the unchanged specification limits channel.limits.toml, pending |
| tests/ | unit tests; tests/cases/ (inputs written here), tests/faults/ (planted-bug patches) |
| doc/ | design_review.rst, failures.md, the optimisation results |
