#!/usr/bin/env python3
"""Input-device sweep: ENC from .noise of the preamplifier with the real shaper, at tt.

Writes doc/optimise.csv and doc/enc_vs_w.png. Runs are plain ngspice decks in build/optimise,
one thread each, several at a time. Both NMOS flavours of the kit's 1.8 V devices are swept:
for each point a copy of cells/preamp_core.sp with the input device's model and size set to
the point is written into the point's folder, and the other cells are the project's own.
"""

import argparse
import csv
import itertools
import os
import re
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
from enc import ELECTRONS_PER_FC, integrate, read_peak  # noqa: E402
from wrdata import DataError, read  # noqa: E402

WIDTHS = [1000, 1500, 2000, 2500, 3000]
# the lvt device's shortest drawn length is 0.35 um, so its lengths start there; 0.4 is the
# shortest above that minimum
LENGTHS = {"nfet_01v8": [0.3, 0.5, 0.7, 1.0], "nfet_01v8_lvt": [0.35, 0.4, 0.5, 0.7, 1.0]}
INPUT_DEVICE = re.compile(r"^xmin input_drain IN SRC SRC sky130_fd_pr__nfet_01v8(_lvt)? ", re.M)
INPUT_SIZE = re.compile(r"^(\.subckt preamp_core .*) win=\S+ lin=\S+ nfin=\S+$", re.M)
CURRENTS = [0.4e-3, 0.6e-3, 0.8e-3, 0.9e-3]
STRIPS = ["10p", "20p", "30p"]
CELLS = ["bias", "pulser", "preamp_load", "preamp", "shaper_cr", "shaper_lp", "shaper",
         "threshold", "comparator"]

DECK = """* input-device sweep point
.lib {models} tt
.include {cells_hd}
{includes}
.include {root}/benches/board.sp
.param cdet=20p
.temp 27
vdd vdd 0 1.8
xbias vbl_sh vbl_thr vref_pre ib_pre ib_gf ib_sh1 ib_sh2 ib_thr ib_cmp vdd 0 bias
xtp in vinj_hi vinj_lo strobe en vdd 0 pulser
xcore gate in pre pz fold vcasp vcas_in vref_pre ib_gf gain_lo src vdd 0 preamp_core
rgate in gate {{r_gate}}
rsource src 0 {{r_source}}
xgain gain_lo logic50 value=0
xpload fold pre vcasp vcas_in ib_pre ib_gf vdd 0 preamp_load isrc={current}
xsh pre pz sho vbl_sh ib_sh1 ib_sh2 vdd 0 shaper
xthr sho vbl_thr vthp vthn thp thn ib_thr vdd 0 threshold
xcmp thp thn hit ib_cmp vdd 0 comparator
xstrip in det strip
iq 0 det dc 0 ac 1 pulse(0 0.5u 1u 0.5n 0.5n 1.5n 10)
xvthp vthp ref10k value=0.55
xvthn vthn ref10k value=0.45
xhi vinj_hi ref10k_dec value=0.5
xlo vinj_lo ref10k_dec value=0.45
vstrobe strobe 0 0
ven en 0 0
xload hit vdd hitload
.nodeset v(xbias.vbn)=0.67 v(xbias.vbp)=1.02
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{runs}
.endc
.end
"""

RUN = """destroy all
alterparam cdet={strip}
reset
op
let pre_dc = v(pre)
let in_dc = v(in)
echo "bias_{strip} $&pre_dc $&in_dc" > bias_{strip}.txt
noise v(sho) iq dec 20 100 1g
setplot noise1
wrdata spectrum_{strip}.txt onoise_spectrum
save v(sho)
tran 0.1n 2u 0 0.5n
meas tran base avg v(sho) from=0.8u to=0.99u
meas tran peak max v(sho) from=1u to=1.6u
let pk = peak - base
echo "peak_1fc $&pk" > peak_{strip}.txt
"""


def point_folder(device, width, length, current):
    return os.path.join(ROOT, "build", "optimise", f"{device}_w{width}_l{length}_i{current * 1e6:.0f}u")


def core_copy(device, width, length, folder):
    """cells/preamp_core.sp with the input device's flavour and size set to one point."""
    with open(os.path.join(ROOT, "cells", "preamp_core.sp")) as handle:
        text = handle.read()
    text, count = INPUT_DEVICE.subn(f"xmin input_drain IN SRC SRC sky130_fd_pr__{device} ", text)
    if count != 1:
        raise SystemExit("cells/preamp_core.sp: the input device xmin is not found once")
    fingers = max(1, round(width / 20))
    text, count = INPUT_SIZE.subn(rf"\1 win={width} lin={length} nfin={fingers}", text)
    if count != 1:
        raise SystemExit("cells/preamp_core.sp: the .subckt line does not end in win= lin= nfin=")
    path = os.path.join(folder, "preamp_core.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def write_deck(device, width, length, current):
    folder = point_folder(device, width, length, current)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    includes = "\n".join([f".include {core_copy(device, width, length, folder)}"] + [f".include {ROOT}/cells/{cell}.sp" for cell in CELLS])
    runs = "".join(RUN.format(strip=strip) for strip in STRIPS)
    cells_hd = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    deck = DECK.format(models=models, cells_hd=cells_hd, includes=includes, root=ROOT,
                       current=f"{current:.6g}", runs=runs)
    path = os.path.join(folder, "point.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return folder


def simulate(point):
    device, width, length, current = point
    folder = write_deck(device, width, length, current)
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    rows = []
    for strip in STRIPS:
        row = {"device": device, "width_um": width, "length_um": length, "current_ma": current * 1e3, "cdet_pf": strip[:-1]}
        try:
            if result.returncode != 0:
                raise DataError(f"ngspice exit {result.returncode}")
            frequency, vectors = read(os.path.join(folder, f"spectrum_{strip}.txt"), ["onoise_spectrum"])
            peak = read_peak(os.path.join(folder, f"peak_{strip}.txt"))
            rms = integrate(frequency, vectors["onoise_spectrum"]) ** 0.5
            with open(os.path.join(folder, f"bias_{strip}.txt")) as handle:
                _, pre_dc, in_dc = handle.read().split()
            row.update(enc_e=f"{rms / peak * ELECTRONS_PER_FC:.1f}", gain_mv_fc=f"{peak * 1e3:.1f}",
                       preamp_out_v=f"{float(pre_dc):.3f}", input_gate_v=f"{float(in_dc):.3f}", status="ok")
        except (DataError, OSError, ValueError) as error:
            row.update(enc_e="", gain_mv_fc="", preamp_out_v="", input_gate_v="", status=f"failed: {error}")
        rows.append(row)
    return rows


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    good = [row for row in rows if row["status"] == "ok"]
    figure, axes = plt.subplots(figsize=(5.5, 3.8), dpi=110)
    for device, style in zip(LENGTHS, ["--", "-"]):
        for strip, marker, colour in zip(STRIPS, "osd", ["C0", "C1", "C2"]):
            chosen = [row for row in good if row["cdet_pf"] == strip[:-1] and row["device"] == device]
            best = {}
            for row in chosen:
                key = row["width_um"]
                if key not in best or float(row["enc_e"]) < float(best[key]["enc_e"]):
                    best[key] = row
            widths = sorted(best)
            axes.plot(widths, [float(best[w]["enc_e"]) for w in widths], linestyle=style, marker=marker,
                      color=colour, label=f"{device}, Cd = {strip[:-1]} pF")
    axes.axhline(1000, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input device W (um), best L and current at each W")
    axes.set_ylabel("ENC (e rms)")
    axes.set_title("Preamplifier with shaper, .noise at tt (schematic)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6.5, ncol=2)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=6)
    parser.add_argument("--csv", default=os.path.join(ROOT, "doc", "optimise.csv"))
    parser.add_argument("--png", default=os.path.join(ROOT, "doc", "enc_vs_w.png"))
    arguments = parser.parse_args()

    points = [(device, width, length, current) for device, lengths in LENGTHS.items()
              for width, length, current in itertools.product(WIDTHS, lengths, CURRENTS)]
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        rows = [row for rows in pool.map(simulate, points) for row in rows]

    os.makedirs(os.path.dirname(arguments.csv), exist_ok=True)
    command = " ".join(["make optimise (python3 optimise/sweep.py", *map(shlex.quote, sys.argv[1:])]) + ")"
    with open(arguments.csv, "w", newline="") as handle:
        handle.write(f"# generated by {command}; schematic, tt, 1.8 V, 27 C, ENC from .noise 100 Hz to 1 GHz\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    plot(rows, arguments.png)
    failed = [row for row in rows if row["status"] != "ok"]
    print(f"{len(rows) - len(failed)} points, {len(failed)} failed; wrote {arguments.csv} and {arguments.png}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
