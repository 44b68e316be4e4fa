#!/usr/bin/env python3
"""Pulse bench on the extracted core with and without the plate-to-plate capacitor that Magic
adds beside each MIM unit of Cf and Cf1, at the ends of the strip range. Writes doc/fringe.csv.

The kit's model of cap_mim_m3_1 already holds its edge, so the extracted fringe may count it
twice. The fringe of one unit is taken from a bare unit drawn and extracted alone, and that
much is taken off each feedback capacitor of the extracted core for the second run. Not part
of CI (make fringe).
"""

import csv
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "fringe")
OUTPUT = os.path.join(ROOT, "doc", "fringe.csv")
EXTRACTED = os.path.join(ROOT, "build", "extracted", "preamp_core.spice")
MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic", "sky130A.magicrc")
UNIT_SIDE_UM = 4.85
# feedback capacitors of the core: the nets of each plate pair and the units between them
PLATES = {("FB", "OUT"): 2, ("OUT", "cf1"): 1}
CORNERS = "tt,ss_cold,ff_hot"
STRIPS = "10p,20p,30p"
FIGURES = ["gain", "peaking", "undershoot"]

UNIT_SCRIPT = f"""load unit
set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w {UNIT_SIDE_UM} l {UNIT_SIDE_UM}]
load unit
box values 0 0 0 0
getcell $cell child 0 0
select top cell
extract do local
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice
quit -noprompt
"""
CAPACITOR = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)(f?)\s*$")


class FringeError(Exception):
    pass


def run(command, cwd=ROOT):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        raise FringeError(f"{' '.join(command)} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout


def farads(number, suffix):
    return float(number) * (1e-15 if suffix == "f" else 1.0)


def unit_fringe():
    """Capacitance between the plates of a bare unit, beside the device, in farads."""
    with open(os.path.join(BUILD, "unit.tcl"), "w") as handle:
        handle.write(UNIT_SCRIPT)
    run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "unit.tcl"], cwd=BUILD)
    found = []
    with open(os.path.join(BUILD, "unit.spice")) as handle:
        for line in handle:
            match = CAPACITOR.match(line.strip())
            if match and "VSUBS" not in (match.group(2), match.group(3)):
                found.append(farads(match.group(4), match.group(5)))
    if len(found) != 1 or not found[0] > 0:
        raise FringeError(f"expected one plate-to-plate capacitor in the bare unit, found {found}")
    return found[0]


def without_fringe(fringe):
    """The extracted core with each feedback capacitor's fringe taken off."""
    with open(EXTRACTED) as handle:
        lines = handle.read().splitlines()
    left = dict(PLATES)
    for index, line in enumerate(lines):
        match = CAPACITOR.match(line.strip())
        if not match:
            continue
        pair = tuple(sorted((match.group(2), match.group(3))))
        if pair not in left:
            continue
        value = farads(match.group(4), match.group(5)) - left.pop(pair) * fringe
        if value < 0:
            raise FringeError(f"{line.strip()}: less than the units' fringe")
        lines[index] = f"{match.group(1)} {match.group(2)} {match.group(3)} {value:.6e}"
    if left:
        raise FringeError(f"no extracted capacitor between {', '.join(' and '.join(pair) for pair in left)}")
    path = os.path.join(BUILD, "preamp_core.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return os.path.relpath(path, ROOT)


def configuration(netlist):
    """signoff/channel.toml with the core taken from the netlist without fringe."""
    with open(os.path.join(ROOT, "signoff", "channel.toml")) as handle:
        text = handle.read()
    drawn = re.compile(r'\[\[cell\]\]\nname = "preamp_core"\nlayout = "[^"]*"\nparasitics = "c"\n')
    if len(drawn.findall(text)) != 1:
        raise FringeError("signoff/channel.toml: the drawn core's [[cell]] entry was not found")
    text = drawn.sub(f'[[cell]]\nname = "preamp_core"\nnetlist = "{netlist}"\n', text)
    text = text.replace('include = "signoff/channel.limits.toml"\n',
                        'include = "signoff/channel.limits.toml"\nname = "fringe"\n', 1)
    path = os.path.join(BUILD, "fringe.toml")
    with open(path, "w") as handle:
        handle.write(text)
    return os.path.relpath(path, ROOT)


def simulate(config, out):
    run(["signoff", "sim", config, "pulse", "--corner", CORNERS, "--at", f"cdet={STRIPS}",
         "--samples", "0", "-j", "6", "--out", out])
    values = {}
    with open(os.path.join(ROOT, out, "spec", "values.csv")) as handle:
        for row in csv.DictReader(handle):
            if row["row"] in FIGURES:
                values[(row["row"], row["where"])] = (float(row["value"]), row["unit"])
    if not values:
        raise FringeError(f"{out}: no pulse figures")
    return values


def main():
    os.makedirs(BUILD, exist_ok=True)
    try:
        fringe = unit_fringe()
        run(["signoff", "extract", "signoff/preamp_core.toml"])
        netlist = without_fringe(fringe)
        extracted = simulate("signoff/channel.toml", "build/fringe/extracted")
        bare = simulate(configuration(netlist), "build/fringe/without")
    except (FringeError, OSError) as error:
        print(f"fringe.py: {error}", file=sys.stderr)
        return 1
    if set(extracted) != set(bare):
        print("fringe.py: the two runs gave different figures", file=sys.stderr)
        return 1

    with open(OUTPUT, "w", newline="") as handle:
        handle.write(f"# generated by layout/fringe.py (make fringe): pulse bench on the extracted core as drawn, "
                     f"and with {fringe * 1e15:.3f} fF (one bare {UNIT_SIDE_UM} um unit's plate-to-plate "
                     f"capacitance in Magic) taken off for each MIM unit of Cf and Cf1; other blocks schematic\n")
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "unit", "extracted", "without_fringe", "change_pct"])
        for key in sorted(extracted):
            value, unit = extracted[key]
            other = bare[key][0]
            change = (other / value - 1) * 100 if value else float("nan")
            writer.writerow([key[0], key[1], unit, f"{value:.4g}", f"{other:.4g}", f"{change:+.2f}"])
    print(f"fringe: {fringe * 1e15:.3f} fF a unit; {len(extracted)} figures written to {os.path.relpath(OUTPUT, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
