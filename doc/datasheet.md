# Microstrip readout channel: datasheet

The channel reads one strip of a silicon microstrip tracker on SKY130 (sky130A). A positive charge from a strip of 10 to 30 pF is integrated by a folded-cascode charge-sensitive preamplifier with a continuous reset, shaped by a CR-RC2 shaper of about 90 ns peaking time, and compared with a differential DC threshold. HIT is high while the shaped pulse lies above the threshold. A test pulser injects a known charge for production test, and the test-mode sequencer, a small synchronous block at 40 MHz, fires bursts of test pulses and counts the hits, which gives one point of a threshold scan. A bias block with its own start-up feeds every analog block from the supply alone, so the channel needs no external bias current.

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

 tester clock 40 MHz --> sequencer: start, n_strobes --> TP_STROBE;  HIT --> hits, busy, done
```

## Pins

| Pin | Direction | Level | Source or load assumed in every bench |
|---|---|---|---|
| IN | input | charge, positive into the preamplifier; rests at the input device's gate voltage | strip of 10 to 30 pF to ground behind 10 ohm |
| HIT | output | CMOS, VSS to VDD, high while the pulse is above the threshold | clock pin of one sky130_fd_sc_hd dfrtp_1 (the sequencer's capture flop) |
| VTHP, VTHN | input | VTHN at VDD/4, VTHP = VTHN + threshold; the threshold is in mV at the shaper output | 10 kohm each |
| VINJ_HI, VINJ_LO | input | 0 to 0.5 V; the injected charge is Cinj (VINJ_HI - VINJ_LO) | 10 kohm with 100 nF at the pin |
| TP_STROBE | input | CMOS; +Q is injected on the rising edge and -Q on the falling edge | 50 ohm, 1 ns edges |
| TP_EN | input | CMOS, high enables the pulser | 50 ohm |
| GAIN_LO | input | CMOS, high selects the low gain (Cf of 150 fF) | logic level behind 50 ohm, low in every bench but the low-gain and loop benches |
| VDD | supply | 1.62 to 1.98 V | |
| VSS | ground | taps the substrate | |

VTHP and VTHN set the threshold above the shaper baseline in the shaper's own volts, so for a slow signal a threshold of q fC is q times the channel's gain (114 mV/fC at tt). A shaped pulse must exceed the threshold by a share that grows with it, so a single charge fires only above q fC, and a threshold in charge is set from a threshold scan with test pulses. Both pins are referred to VDD/4, which keeps the threshold pairs in their common-mode range over the supply range. The threshold circuit steers fully at about 4 fC of signal, so thresholds above that charge are not held.

## Operation

A charge Q on IN gives a step of Q/Cf at the preamplifier output, which the reset transconductor returns to VREF_PRE with a time constant of 0.68 us at tt, 1.0 us at ss_cold and 0.44 us at ff_hot (model bench). The shaper's first stage differentiates the step through C1 and integrates it, and a replica of the reset transconductor, ten times its size and fed from the same bias, cancels the reset's decay at the first stage's summing node, so the shaped pulse is unipolar. The first stage carries the mid-band gain, and the second stage is a unity-gain Sallen-Key low-pass. The shaper output rests at VBL (about VDD/4) and peaks about 90 ns after the charge at tt.

The threshold circuit compares the shaper output with VBL and the threshold pair with each other. Its differential output drives a continuous-time comparator with about 2.6 mV of hysteresis (model bench, difference of the two trip points), so HIT is clean for slow pulses near threshold. HIT can be shorter than 25 ns near threshold, which the sequencer allows for.

## Gain modes, leakage, power-up and overload

With GAIN_LO high a third 50 fF MIM unit (Cf1) joins the two units of Cf, and a third reset unit switches in beside the other two, so gf grows with Cf by exactly 3/2 and the pole-zero replica matches in both gains. The gain is then 0.672 to 0.675 (lowgain bench, make test run of 2026-12-23) of the high gain. A 0.4 pF MIM capacitor switches onto OUT with Cf1 and keeps the preamplifier's margin with only the backplane's 2 pF on IN. In high gain Cf1 and that capacitor are shorted onto OUT.

The reset's units run in weak inversion from IB_GF, which a beta multiplier in the bias block sets to n UT ln 8 over a poly resistor, so Cf/gf follows the RC product of the corner. A separate slow path takes strip leakage: a transconductor of about 1 nA compares OUT with VREF_PRE and drives a sink and a source on IN through two hold nodes, and neither conducts while OUT sits within about 5 mV of VREF_PRE, so the path adds no noise without leakage. The leakage moves the shaper's baseline through the pole-zero replica; the table gives that shift, which a baseline restorer would take out.

At power-up a detector on OUT's upper rail lifts IN with about 0.5 uA, and a start-up boost sources up to 50 nA into IN while OUT sits more than about 35 mV above VREF_PRE. A hit that takes OUT more than about 75 mV below VREF_PRE turns on an overload boost, which adds current into IN and ten times that into the shaper's summing node, so the replica follows the faster recovery.

Figures from the make test run of 2026-12-23, extracted core and schematic shaper, 20 pF strip. A faster supply ramp takes longer.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Gain with GAIN_LO high over the high gain, 1 fC at 20 pF | 0.674 | 0.672 | 0.675 | lowgain |
| Linearity 0.5 to 6 fC with GAIN_LO high (%) | 0.70 | 0.40 | 1.62 | lowgain |
| Undershoot after 6 fC with GAIN_LO high (% of peak) | 0.00 | 0.00 | 0.00 | lowgain |
| Preamplifier decay after 1 fC, Cf/gf (ns) | 684 | 1015 | 443 | model |
| Gain change with +20 / -20 nA of leakage (%) | +0.08 / -0.02 | +0.15 / -0.08 | +0.25 / -0.06 | leakage |
| Preamplifier output shift with +20 / -20 nA (mV) | -9.7 / +2.8 | -8.5 / +4.2 | -10.1 / +2.2 | leakage |
| Shaper baseline shift per nA, +20 / -20 nA (mV/nA) | 0.83 / 0.24 | 0.65 / 0.32 | 0.94 / 0.21 | leakage |
| Ready after a 100 us supply ramp passes 90% (us) | 72 | 82 | 62 | startup |
| Shaper back within 5 mV after 60 fC (us) | 2.37 | 2.99 | 1.91 | overload |
| VREF_PRE moved by 60 fC (mV) | 2.7 | 2.1 | 3.5 | overload |

## Test mode

The pulser switches the bottom plate of Cinj (19.8 fF MIM) from VINJ_LO to VINJ_HI while TP_STROBE and TP_EN are high, and back when TP_STROBE falls. A level step of 50 mV injects about 1 fC. The falling edge injects -Q, which gives a negative pulse and no hit. The pulser's charge agrees with an external charge within 0.4% at every corner (testmode row).

The sequencer (rtl/sequencer.sv) runs from the tester's 40 MHz clock.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | 40 MHz |
| rst_n | input | 1 | asynchronous reset, active low |
| start | input | 1 | starts a burst when sampled high while idle; ignored while busy |
| n_strobes | input | 8 | number of strobes in the burst, 1 to 255; 0 ends the burst at once with no strobe |
| hit | input | 1 | HIT of the channel, asynchronous |
| tp_strobe | output | 1 | to TP_STROBE |
| busy | output | 1 | asserted on the edge that samples start, for 40 N + 2 cycles |
| done | output | 1 | high once the count is final, until the next start or reset |
| hits | output | 8 | windows with at least one hit; valid while done is high |

| Timing | Cycles | Time |
|---|---|---|
| Strobe period | 40 | 1000 ns |
| Strobe high | 7 | 175 ns |
| Window | from one strobe's rising edge to the next | 1000 ns |
| Hit capture disabled | last cycle of each window | 25 ns before the next strobe |
| Count latency after a hit | 2 to 3 | synchroniser |
| done after the last strobe's rising edge | 42 | 1050 ns |

A burst of N strobes cannot count more than N hits, so hits never reaches its saturation at 255. The strobe stays high for 175 ns because the falling edge's -Q then lands after the positive pulse's peak and the eight-strobe pattern sees the same peak as one external charge (review finding R7). HIT clocks a capture flop of its own, so a pulse shorter than a clock period is still seen. The capture flop is synchronised to clk by two flops and counted at most once a window. It is held clear while the sequencer is idle and in the last cycle of each window, and the clear ends before the next strobe rises, because a small test pulse with noise on it can cross a low threshold within 25 ns of its strobe.

## Threshold scans

A tester measures gain and noise without an external source by threshold scans. At one test-pulse charge, the sequencer fires a burst of N strobes at each threshold, and the fraction of windows with a hit falls from 1 to 0 as the threshold crosses the pulse. For Gaussian noise the fraction is

    f(Vth) = 1/2 erfc((Vth - mu) / (sqrt(2) sigma))

where mu is the 50% point and sigma the width, both in mV. Two scans at charges q1 and q2 give the gain, (mu2 - mu1)/(q2 - q1), and the offset, mu1 - gain q1. On the channel this is the gain at the discriminator for shaped pulses, which is lower than the shaper-output gain in the results, so it is not compared with the charge-sensitivity row. The ENC is sigma over the gain, in electrons. model/scurve.py makes this fit with scipy, weighted by the binomial spread of each point, and refuses a scan that is garbled, rises with the threshold, never crosses 50% or does not converge.

The model bench runs such scans on the real-number model with the RTL of the sequencer, 25 thresholds over five sigmas either side of the expected 50% point at 1 fC and 3 fC, 100 strobes each, and fits them. The recovered figures are compared with the parameters that the model was given at the same corner in the table below. The recovered ENC reads slightly differently from the model's, because the comparator fires on the largest excursion of signal and noise within the window and not on their value at the peak.

![Threshold scans of the model and their fits](scurves.png)

## Real-number model

model/channel.sv is a real-number SystemVerilog model of the channel for long records such as threshold scans. A charge step enters a CR-RC2 filter whose time constant is half the corner's peaking time, with a second, slow exponential beside the differentiator whose weight gives the residual tail that the transistors show one microsecond after the peak. White charge noise through the same filter, from a seeded generator, is scaled to the corner's ENC. The comparator fires when the output exceeds the threshold less the falling-threshold trip point and releases below the threshold less the rising-threshold trip point. The model's comparator has no delay, so its scans give the shaper-output gain, higher than the channel's own scans give. The reset's own decay is not modelled, because the shaper cancels it (review finding R17).

The model takes every parameter from short transistor runs at the corner (model/blocks.sp on that corner's netlist, with the drawn core extracted): a 1 fC pulse for gain, peaking time and tail, the preamplifier's decay in the same run, .noise for the ENC, and a slow threshold ramp down and up at zero signal for the two trip points. It then gives the peak for 3 fC as the mean of 128 noisy pulses, which the model_agreement row compares with a 3 fC transistor run.

<!-- model: generated by doc/results.py from the model bench of the make test run of 2026-12-23, build/signoff/channel/spec/model -->
| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Gain, 1 fC pulse | mV/fC | 114.5 | 99.5 | 129.6 |
| Peaking time | ns | 91.0 | 115.0 | 72.2 |
| Tail 1 us after the peak | % of peak | +0.32 | +0.54 | +0.18 |
| Preamplifier decay time | ns | 684 | 1015 | 443 |
| ENC (.noise) | e | 712 | 658 | 760 |
| Trip point, threshold falling | mV | -2.99 | -4.99 | +0.06 |
| Trip point, threshold rising | mV | -0.10 | -2.40 | +3.44 |
| Gain from the scans | mV/fC | 114.0 | 99.2 | 129.0 |
| against the model's gain | % | -0.42 | -0.31 | -0.46 |
| ENC from the scans | e | 706 | 661 | 748 |
| against the model's ENC | % | -0.85 | +0.50 | -1.66 |
| Offset from the scans | mV | -2.17 | -4.58 | +1.70 |
| against the falling trip point | mV | +0.83 | +0.41 | +1.64 |
<!-- end of model -->

## Results

Every row at every corner from the last `make test` run, whose configurations hold the drawn preamplifier core extracted from its layout (capacitance only) and every other block as a schematic. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C) and ff_hot (ff, 1.98 V, 70 C, low R and C). The strip is 20 pF unless a row names its strips, whose figures are given in that order. signoff words a row on such a run as "met on the schematic", because the run contains schematic blocks. Rows of the logic are taken once and stand under tt. The bias settling and the time until every 2 fC pulse fires are taken after a 100 us supply ramp passes 90%; a faster supply ramp takes longer.

<!-- results: generated by doc/results.py from the make test run of 2026-12-23, build/signoff/*/spec/values.csv -->
| Row | Limit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| ENC at 20 pF from .noise, extracted preamplifier core and schematic shaper | at most 1000 e | 712.4 | 657.9 | 760.4 | transistors: extracted core, other blocks schematic |
| ENC at 20 pF, stretch | at most 800 e | 712.4 | 657.9 | 760.4 | transistors: extracted core, other blocks schematic |
| Shaper-output charge sensitivity for an external 1 fC | at least 90, at most 150 mV/fC | 114.4 | 99.47 | 129.5 | transistors: extracted core, other blocks schematic |
| Peaking time at 20 pF | at least 65, at most 125 ns | 91 | 115 | 72.2 | transistors: extracted core, other blocks schematic |
| Largest deviation of peak amplitude over charge from its 1 fC value, 0.5 to 4 fC, stretch | at most 3 % | 0.6278 | 0.37 | 1.322 | transistors: extracted core, other blocks schematic |
| Threshold dispersion, input-referred and untrimmed, 30 fixed-seed mismatch samples | at most 500 e | 423 | not a row | not a row | transistors: extracted core, other blocks schematic |
| Preamplifier phase margin for strips of 10, 20 and 30 pF (cdet=10p / cdet=20p / cdet=30p) | at least 55 deg | 78.9 / 84.26 / 86.72 | 79.26 / 84.65 / 87.11 | 79.05 / 84.36 / 86.89 | transistors: extracted core, other blocks schematic |
| Phase margin of the worst shaper amplifier | at least 55 deg | 68.73 | 71.28 | 65.28 | transistors: extracted core, other blocks schematic |
| Bias master current after a 100 us supply ramp from zero, over its value at the intended operating point | at least 0.95, at most 1.05 | 1 | 1 | 1 | transistors: extracted core, other blocks schematic |
| Bias settling to 2% after the supply passes 90% | at most 10 us | 1.104 | 2.503 | 0 | transistors: extracted core, other blocks schematic |
| Test-mode charge sensitivity against an external 1 fC, injected charge from the corner's capacitor value | at least -10, at most 10 % | -0.0817 | -0.158 | -0.22 | transistors: extracted core, other blocks schematic |
| Idle channel power, from a transient | at most 2.5 mW | 1.932 | not a row | not a row | transistors: extracted core, other blocks schematic |
| Hits for eight 2 fC injections, typical corner | at least 8, at most 8 | 8 | not a row | not a row | transistors: extracted core, other blocks schematic |
| Hits for eight 0.4 fC injections, typical corner | at most 0 | 0 | not a row | not a row | transistors: extracted core, other blocks schematic |
| Hits for eight 2 fC injections | at least 8, at most 8 | 8 | 8 | 8 | transistors: extracted core, other blocks schematic |
| Hits for eight 0.4 fC injections | at most 0 | 0 | 0 | 0 | transistors: extracted core, other blocks schematic |
| Model against transistors, peak shaper amplitude for 3 fC | at least -5, at most 5 % | -0.977 | -0.873 | -1.574 | model against transistors (extracted core) |
| Failed checks of the sequencer bench | at most 0 | 0 | not a row | not a row | RTL around the model, Icarus |
| Checks made by the sequencer bench | at least 100 | 1397 | not a row | not a row | RTL around the model, Icarus |
| Sequencer outputs unknown after reset | at most 0 | 0 | not a row | not a row | RTL, Icarus |
| Routing and antenna violations of the sequencer | at most 0 | 0 | not a row | not a row | routed sequencer, stock flow |
| Clock period that the sequencer's slack is taken at | at most 25 ns | 25 | not a row | not a row | routed sequencer, stock flow |
| Timing derate of the sequencer's slack | at least 5 % | 5 | not a row | not a row | routed sequencer, stock flow |
| Sequencer setup slack, slow corner | at least 0 ns | 15.65 | not a row | not a row | routed sequencer, slow corner |
| Sequencer hold slack, slow corner | at least 0 ns | 0.8628 | not a row | not a row | routed sequencer, slow corner |
| Sequencer setup slack, fast corner | at least 0 ns | 18.54 | not a row | not a row | routed sequencer, fast corner |
| Sequencer hold slack, fast corner | at least 0 ns | 0.0894 | not a row | not a row | routed sequencer, fast corner |
| Charge sensitivity for 1 fC with the strip at the ends of its range (cdet=10p / cdet=30p) | at least 90, at most 150 mV/fC | 116.5 / 111.7 | 101.3 / 96.96 | 132.2 / 125.8 | transistors: extracted core, other blocks schematic |
| Peaking time with the strip at the ends of its range (cdet=10p / cdet=30p) | at least 65, at most 125 ns | 86.83 / 95.02 | 110.1 / 119.8 | 68.53 / 75.71 | transistors: extracted core, other blocks schematic |
| Undershoot below the baseline after a 4 fC pulse, in percent of its peak | at most 3 % | 0 | 0 | 0 | transistors: extracted core, other blocks schematic |
| Largest difference of the shaper output between a firing and a quiet comparator, in percent of the 1 fC peak | at most 2 % | 0.0188 | 0.00871 | 0.0747 | transistors: extracted core, other blocks schematic |
| Gain with GAIN_LO high over the gain with it low, 1 fC at 20 pF | at least 0.62, at most 0.72 | 0.6739 | 0.6722 | 0.675 | transistors: extracted core, other blocks schematic |
| Largest deviation of peak amplitude over charge from its 1 fC value, 0.5 to 6 fC, GAIN_LO high | at most 3 % | 0.6958 | 0.3951 | 1.616 | transistors: extracted core, other blocks schematic |
| Undershoot below the baseline after 6 fC with GAIN_LO high, in percent of its peak | at most 3 % | 0 | 0 | 0 | transistors: extracted core, other blocks schematic |
| Preamplifier phase margin with 2 pF on IN, the backplane share of a 10 pF strip when the whole array moves together (cdet=2p) | at least 55 deg | 64.45 | 64.95 | 64.9 | transistors: extracted core, other blocks schematic |
| Preamplifier phase margin with GAIN_LO high, 2 to 30 pF on IN (cdet=2p gain_lo=1 / cdet=10p gain_lo=1 / cdet=20p gain_lo=1 / cdet=30p gain_lo=1) | at least 55 deg | 69.16 / 80.82 / 85.23 / 87.24 | 69.75 / 81.21 / 85.53 / 87.49 | 68.73 / 80.57 / 85.13 / 87.27 | transistors: extracted core, other blocks schematic |
| Threshold dispersion at the slow and fast corners, input-referred and untrimmed, the same 30 fixed-seed mismatch samples | at most 500 e | not a row | 469.6 | 385.2 | transistors: extracted core, other blocks schematic |
| Decay time of the preamplifier after 1 fC, typical corner | at least 500, at most 1000 ns | 683.7 | not a row | not a row | transistors: extracted core, other blocks schematic |
| Decay time of the preamplifier after 1 fC at the slow and fast corners | at least 415, at most 1035 ns | not a row | 1015 | 442.7 | transistors: extracted core, other blocks schematic |
| Change of the 1 fC gain with 20 nA of strip leakage either way | at least -5, at most 5 % | 0.08 / -0.0216 | 0.1547 / -0.0792 | 0.2471 / -0.0586 | transistors: extracted core, other blocks schematic |
| Preamplifier output above VSS with 20 nA of strip leakage either way, room for a 60 fC swing | at least 400 mV | 741 / 753.4 | 667 / 679.7 | 815 / 827.4 | transistors: extracted core, other blocks schematic |
| Preamplifier output below VDD with 20 nA of strip leakage either way | at least 300 mV | 1059 / 1047 | 953 / 940.3 | 1165 / 1153 | transistors: extracted core, other blocks schematic |
| Time from the supply passing 90% until the shaper sits within 5 mV of its rest and every 2 fC pulse fires | at most 100 us | 72 | 82 | 62 | transistors: extracted core, other blocks schematic |
| Time after 60 fC until the shaper stays within 5 mV of its rest | at most 2.5 us | 2.37 | 2.988 | 1.914 | transistors: extracted core, other blocks schematic |
| Hits for a 2 fC pulse 3 us after 60 fC, threshold at 0.8 fC | at least 1, at most 1 | 1 | 1 | 1 | transistors: extracted core, other blocks schematic |
| Largest move of VREF_PRE after 60 fC | at most 5 mV | 2.699 | 2.052 | 3.53 | transistors: extracted core, other blocks schematic |
| Preamplifier phase margin with a 10 pF strip, drawn core extracted, its surroundings schematic (cdet=10p) | at least 55 deg | 78.9 | 79.26 | 79.05 | drawn-core configuration: extracted core, other blocks schematic |
<!-- end of results -->

The two curves below, the threshold scans above and the figures quoted with them come from `make curves` on the first release's drawn core (2026-12-22) and were not made again for the redrawn core.

![Shaped pulses at the three corners](pulses.png)

![ENC against strip capacitance](enc_strip.png)

The ENC grows by about 29 e per pF of strip. At 30 pF and ff_hot it is 1045 e (make curves, noise bench), above the 1000 e that the specification sets at 20 pF, so a 30 pF strip at the fast hot corner is noisier than the channel's noise row.

## Power and area

The channel draws 1.95 mW at tt from 1.8 V with no input (power row). The drawn preamplifier core is a column of 49.6 by 197.5 um (9797 um2) and is clean in DRC and LVS (signoff run of signoff/preamp_core.toml on 2026-12-23). The other analog blocks are not drawn. The sequencer was routed by the stock flow on sky130_fd_sc_hd in a die of 90 by 90 um. Its core of 6277 um2 holds 291 cells of 2281 um2, fill excluded, with 31 flip-flops, 77 tap cells and 37 buffers that the flow added to repair timing (flow bench of the make test run).

![Drawn preamplifier core](preamp_core.png)

![Routed sequencer, from the stock flow's own picture (make flow)](sequencer_routed.png)

## Limitations

- Only the preamplifier core is drawn. The shaper, threshold circuit, comparator, pulser and bias are simulated as schematics with estimated wire loads.
- The threshold circuit holds thresholds up to about a 4 fC pulse. The pulse bench's 4 fC run therefore records whether the comparator fired rather than holding it quiet.
- ngspice has no periodic noise analysis and its devices are silent in a transient. Every ENC is an estimate from .noise, and the model's noise is scaled to it.
- The stock flow's `make lvs` fails as installed on this machine, so the routed sequencer is not compared with its netlist. Its routing and antenna checks and its timing at the slow and fast corners are taken from the flow's own reports.
- Every row of the specification is met at the three corners. At crossings of passives against transistors the peaking row is missed at both ends of the strip range (signoff/pending). One project row is open: the recovery after 60 fC at ss_cold on the extracted core (2.99 us against at most 2.5 us), which signoff/pending lists with its reason.
- VREF_PRE carries 10 pF in the bias block, about 4900 um2 of MIM a channel, which the eight-channel block will have to place.
- The shaper's baseline moves with strip leakage by up to 0.94 mV/nA (the table above); without a baseline restorer a threshold of 0.8 fC tolerates about 20 nA before the shift reaches a fifth of it.
