#!/usr/bin/env python3
"""The datasheet's curves, from the runs of `make curves`.

doc/pulses.png    shaper output for 1 fC and 4 fC at the three corners (pulse bench)
doc/enc_strip.png ENC against strip capacitance at the three corners (noise bench)
doc/scurves.png   threshold scans of the model and their fits at the three corners (model bench)
doc/sequencer_routed.png  the routed sequencer, from the picture that the stock flow leaves (make flow)
"""

import glob
import json
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import pulse  # noqa: E402
import scurve  # noqa: E402
from wrdata import read  # noqa: E402

CORNERS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
ROWS = os.path.join(ROOT, "build", "curves", "rows", "spec")
NOISE = os.path.join(ROOT, "build", "curves", "noise", "spec", "noise")
ROUTED = os.path.join(ROOT, "build", "flow", "reports", "sky130hd", "sequencer", "base", "final_routing.webp.png")
SOURCE = ("make curves: signoff sim of the {bench} bench, drawn preamplifier core extracted (C only), "
          "other blocks schematic")


def footnote(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6, color="0.4")


def pulses():
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, colour in CORNERS.items():
        folder = os.path.join(ROWS, "pulse", corner)
        for name, style, label in (("pulse_quiet.txt", "-", "1 fC"), ("pulse_4fc.txt", "--", "4 fC")):
            time, vectors = read(os.path.join(folder, name), ["v(xdut.sho)"])
            shaper = vectors["v(xdut.sho)"]
            base = pulse.mean(time, shaper, *pulse.BASELINE_WINDOW)
            axes.plot([(t - pulse.PULSE_MIDDLE) * 1e9 for t in time], [(v - base) * 1e3 for v in shaper],
                      style, color=colour, linewidth=1, label=f"{corner}, {label}")
    axes.set_xlim(-100, 1000)
    axes.set_xlabel("time after the charge (ns)")
    axes.set_ylabel("shaper output above baseline (mV)")
    axes.set_title("Shaped pulses at 20 pF")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    footnote(figure, SOURCE.format(bench="pulse"))
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(os.path.join(HERE, "pulses.png"))


def enc_points(corner):
    points = []
    for folder in glob.glob(os.path.join(NOISE, f"{corner}_cdet_*p")):
        strip = float(re.search(r"_cdet_([0-9.]+)p$", folder).group(1))
        with open(os.path.join(folder, "post.log")) as handle:
            match = re.search(r"^enc_e = (\S+)$", handle.read(), re.MULTILINE)
        if not match:
            raise SystemExit(f"figures.py: {folder}/post.log has no enc_e")
        points.append((strip, float(match.group(1))))
    if len(points) < 2:
        raise SystemExit(f"figures.py: fewer than two strip values for {corner} under {NOISE}")
    return sorted(points)


def enc_strip():
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for corner, colour in CORNERS.items():
        points = enc_points(corner)
        axes.plot([p[0] for p in points], [p[1] for p in points], "o-", color=colour, label=corner)
    axes.axhline(1000, color="0.3", linewidth=0.8, linestyle=":")
    axes.text(10.2, 1010, "specification at 20 pF: 1000 e", fontsize=7, color="0.3")
    axes.set_xlabel("strip capacitance (pF)")
    axes.set_ylabel("ENC (e rms)")
    axes.set_ylim(0, 1200)
    axes.set_title("Equivalent noise charge from .noise")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    footnote(figure, SOURCE.format(bench="noise"))
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(os.path.join(HERE, "enc_strip.png"))


def scurves():
    figure, panels = plt.subplots(1, 3, figsize=(9.6, 3.4), dpi=100, sharey=True)
    for axes, (corner, colour) in zip(panels, CORNERS.items()):
        folder = os.path.join(ROWS, "model", corner)
        with open(os.path.join(folder, "scan_summary.json")) as handle:
            summary = json.load(handle)
        for fit in summary["scans"]:
            scan = scurve.read_scan(fit["file"])
            threshold = scan["threshold"]
            fraction = [hits / strobes for hits, strobes in zip(scan["hits"], scan["strobes"])]
            axes.plot(threshold, fraction, "o", color=colour, markersize=3)
            low, high = min(threshold), max(threshold)
            grid = [low + (high - low) * k / 200 for k in range(201)]
            axes.plot(grid, [scurve.fraction_model(x, fit["mu_mv"], fit["sigma_mv"]) for x in grid],
                      "-", color="0.2", linewidth=0.8)
            axes.annotate(f"{fit['charge_fc']:g} fC", (fit["mu_mv"], 0.5), xytext=(6, 6),
                          textcoords="offset points", fontsize=7)
        axes.set_title(f"{corner}: {summary['gain_mv_fc']:.1f} mV/fC, {summary['enc_e']:.0f} e", fontsize=9)
        axes.set_xlabel("threshold VTHP - VTHN (mV)")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("hits per strobe")
    footnote(figure, "make curves: model bench, threshold scans of the model (100 strobes a point) "
                     "with its parameters from the corner's transistor runs; lines are the erfc fits")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(os.path.join(HERE, "scurves.png"))


def routed():
    from PIL import Image

    picture = Image.open(ROUTED).convert("RGB").resize((400, 400), Image.LANCZOS)
    picture.quantize(colors=32).save(os.path.join(HERE, "sequencer_routed.png"), optimize=True)


def main():
    routed()
    pulses()
    enc_strip()
    scurves()
    return 0


if __name__ == "__main__":
    sys.exit(main())
