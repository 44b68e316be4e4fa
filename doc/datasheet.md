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
                              | Cf 100 fF      |  | shaper_lp    |  | diff. out |
                              | reset, replica |=>|  PZ into sum |  +-----------+
                              | preamp_load    |  | CR-RC2       |
                              +----------------+  +--------------+
            bias: constant-gm reference, start-up, mirrors, VREF_PRE string,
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
| VDD | supply | 1.62 to 1.98 V | |
| VSS | ground | taps the substrate | |

VTHP and VTHN set the threshold above the shaper baseline in the shaper's own volts, so a threshold of q fC is q times the channel's gain (118 mV/fC at tt). Both pins are referred to VDD/4, which keeps the threshold pairs in their common-mode range over the supply range. The threshold circuit steers fully at about 4 fC of signal, so thresholds above that charge are not held.

## Operation

A charge Q on IN gives a step of Q/Cf at the preamplifier output, which the reset transconductor returns to VREF_PRE with a time constant near 1 us. The shaper's first stage differentiates the step through C1 and integrates it, and a replica of the reset transconductor, ten times its size and fed from the same bias, cancels the reset's decay at the first stage's summing node, so the shaped pulse is unipolar. The second stage is a Sallen-Key low-pass with a gain of two. The shaper output rests at VBL (about VDD/4) and peaks about 90 ns after the charge at tt.

The threshold circuit compares the shaper output with VBL and the threshold pair with each other. Its differential output drives a continuous-time comparator with about 2.6 mV of hysteresis (model bench, difference of the two trip points), so HIT is clean for slow pulses near threshold. HIT can be shorter than 25 ns near threshold, which the sequencer allows for.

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
| busy | output | 1 | high from the cycle after start until the count is final |
| done | output | 1 | high once the count is final, until the next start or reset |
| hits | output | 8 | windows with at least one hit, saturating at 255 |

| Timing | Cycles | Time |
|---|---|---|
| Strobe period | 40 | 1000 ns |
| Strobe high | 7 | 175 ns |
| Window | from one strobe's rising edge to the next | 1000 ns |
| Hit capture disabled | last cycle of each window | 25 ns before the next strobe |
| Count latency after a hit | 2 to 3 | synchroniser |
| done after the last strobe's rising edge | 42 | 1050 ns |

The strobe stays high for 175 ns because the falling edge's -Q then lands after the positive pulse's peak and the eight-strobe pattern sees the same peak as one external charge (review finding R7). HIT clocks a capture flop of its own, so a pulse shorter than a clock period is still seen. The capture flop is synchronised to clk by two flops and counted at most once a window. It is held clear while the sequencer is idle and in the last cycle of each window, and the clear ends before the next strobe rises, because a small test pulse with noise on it can cross a low threshold within 25 ns of its strobe.

## Threshold scans

A tester measures gain and noise without an external source by threshold scans. At one test-pulse charge, the sequencer fires a burst of N strobes at each threshold, and the fraction of windows with a hit falls from 1 to 0 as the threshold crosses the pulse. For Gaussian noise the fraction is

    f(Vth) = 1/2 erfc((Vth - mu) / (sqrt(2) sigma))

where mu is the 50% point and sigma the width, both in mV. Two scans at charges q1 and q2 give the gain, (mu2 - mu1)/(q2 - q1), and the offset, mu1 - gain q1. The ENC is sigma over the gain, in electrons. model/scurve.py makes this fit with scipy, weighted by the binomial spread of each point, and refuses a scan that is garbled, rises with the threshold, never crosses 50% or does not converge.

The model bench runs such scans on the real-number model with the RTL of the sequencer, 25 thresholds over five sigmas either side of the expected 50% point at 1 fC and 3 fC, 100 strobes each, and fits them. The recovered figures are compared with the parameters that the model was given at the same corner in the table below. The recovered ENC reads slightly differently from the model's, because the comparator fires on the largest excursion of signal and noise within the window and not on their value at the peak.

![Threshold scans of the model and their fits](scurves.png)

## Real-number model

model/channel.sv is a real-number SystemVerilog model of the channel for long records such as threshold scans. A charge step enters a CR-RC2 filter whose time constant is half the corner's peaking time, with a second, slow exponential beside the differentiator whose weight gives the residual tail that the transistors show one microsecond after the peak. White charge noise through the same filter, from a seeded generator, is scaled to the corner's ENC. The comparator fires when the output exceeds the threshold less the falling-threshold trip point and releases below the threshold less the rising-threshold trip point. The reset's own decay is not modelled, because the shaper cancels it (review finding R17).

The model takes every parameter from short transistor runs at the corner (model/blocks.sp on that corner's netlist, with the drawn core extracted): a 1 fC pulse for gain, peaking time and tail, the preamplifier's decay in the same run, .noise for the ENC, and a slow threshold ramp down and up at zero signal for the two trip points. It then gives the peak for 3 fC as the mean of 128 noisy pulses, which the model_agreement row compares with a 3 fC transistor run.

<!-- model: generated by doc/results.py -->
<!-- end of model -->

## Results

Every row at every corner from the last `make test` run, whose configurations hold the drawn preamplifier core extracted from its layout (capacitance only) and every other block as a schematic. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C) and ff_hot (ff, 1.98 V, 70 C, low R and C). The strip is 20 pF unless a row names its strips, whose figures are given in that order. signoff words a row on such a run as "met on the schematic", because the run contains schematic blocks. Rows of the logic are taken once and stand under tt.

<!-- results: generated by doc/results.py -->
<!-- end of results -->

![Shaped pulses at the three corners](pulses.png)

![ENC against strip capacitance](enc_strip.png)

The ENC grows by about 29 e per pF of strip. At 30 pF and ff_hot it is 1045 e (make curves, noise bench), above the 1000 e that the specification sets at 20 pF, so a 30 pF strip at the fast hot corner is noisier than the channel's noise row.

## Power and area

The channel draws 1.95 mW at tt from 1.8 V with no input (power row). The drawn preamplifier core covers 17379 um2 and is clean in DRC and LVS (signoff run of signoff/preamp_core.toml). The other analog blocks are not drawn. The sequencer routed by the stock flow occupies a 90 by 90 um die with 184 cells after synthesis (flow bench, sky130_fd_sc_hd).

![Drawn preamplifier core](preamp_core.png)

## Limitations

- Only the preamplifier core is drawn. The shaper, threshold circuit, comparator, pulser and bias are simulated as schematics with estimated wire loads.
- The threshold circuit holds thresholds up to about a 4 fC pulse. The pulse bench's 4 fC run therefore records whether the comparator fired rather than holding it quiet.
- ngspice has no periodic noise analysis and its devices are silent in a transient. Every ENC is an estimate from .noise, and the model's noise is scaled to it.
- The stock flow's `make lvs` fails as installed on this machine, so the routed sequencer is not compared with its netlist. Its routing and antenna checks and its timing at the slow and fast corners are taken from the flow's own reports.
- Nothing of the specification is unmet. signoff/pending lists anything still open.
