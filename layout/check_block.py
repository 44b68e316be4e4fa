# drc and lvs of the reset's periphery on its own, from the layout that
# layout/check_block.tcl writes; make reset_aux_check runs both
import json
import os
import subprocess
import sys
from pathlib import Path

FOLDER = Path("build/reset_aux")
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MAGICRC = PDK_ROOT / "sky130A/libs.tech/magic/sky130A.magicrc"
NETGEN_SETUP = PDK_ROOT / "sky130A/libs.tech/netgen/sky130A_setup.tcl"

SCHEMATIC = Path("cells/preamp_core.sp")

# the block's devices are the core schematic's from the overload boost to the replica
FIRST = "* overload boost"
LAST = "* pole-zero replica"


def block_devices():
    text = SCHEMATIC.read_text()
    if FIRST not in text or LAST not in text:
        raise SystemExit(f"{SCHEMATIC}: no '{FIRST}' ... '{LAST}' section")
    return text[text.index(FIRST):text.index(LAST)]


PORTS = "FB OUT IN PZ VREF_PRE IB_GF VDD VSS"

CONFIG = """kind = "analog"
kit = "sky130"
name = "reset_aux"

[library]
cells = ["reset_aux"]
layout = "{folder}/{{cell}}.gds"
schematic = "{folder}/{{cell}}.sp"
parasitics = "c"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
"""

# labels become ports, so that netgen matches the eight by name
EXTRACT = """crashbackups stop
drc off
gds read reset_aux.gds
load reset_aux
select top cell
expand
port makeall
extract do local
extract no resistance
extract no capacitance
extract no coupling
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o reset_aux.ext.spice
quit -noprompt
"""


def run(command, log, cwd="."):
    with open(log, "w") as out:
        return subprocess.run(command, cwd=cwd, stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT).returncode


def main():
    gds = FOLDER / "reset_aux.gds"
    if not gds.is_file() or gds.stat().st_size == 0:
        print(f"no layout at {gds}; make reset_aux_check draws it first")
        return 1
    block = block_devices()
    devices = [line for line in block.splitlines() if line.startswith("x")]
    (FOLDER / "reset_aux.sp").write_text("* reset periphery of preamp_core, for lvs of its block\n"
                                         f".subckt reset_aux {PORTS}\n{block.strip()}\n.ends\n")
    (FOLDER / "reset_aux.toml").write_text(CONFIG.format(folder=FOLDER))
    failed = []

    # signoff: the kit's KLayout deck and Magic's full rules, then its own match
    subprocess.run(["signoff", "run", str(FOLDER / "reset_aux.toml"), "--only", "drc,lvs", "--out", str(FOLDER / "signoff")])
    report = FOLDER / "signoff/report.json"
    checks = json.loads(report.read_text()).get("checks", {}) if report.is_file() else {}
    for check in ("drc", "lvs"):
        status = checks.get(check, {}).get("status", "not run")
        if status != "pass":
            failed.append(f"signoff {check}: {status}")

    # Magic's flat extraction against the schematic, with the kit's netgen set-up
    (FOLDER / "extract.tcl").write_text(EXTRACT)
    (FOLDER / "reset_aux.ext.spice").unlink(missing_ok=True)
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "extract.tcl"], FOLDER / "extract.log", cwd=FOLDER)
    extracted = FOLDER / "reset_aux.ext.spice"
    if not extracted.is_file():
        failed.append("extraction: no netlist, see extract.log")
    else:
        found = sum(line.startswith("X") for line in extracted.read_text().splitlines())
        print(f"extracted {found} transistor fingers for the {len(devices)} devices of the schematic")
        (FOLDER / "netgen.out").unlink(missing_ok=True)
        run(["netgen", "-batch", "lvs", "reset_aux.ext.spice reset_aux", "reset_aux.sp reset_aux", str(NETGEN_SETUP), "netgen.out"],
            FOLDER / "netgen.log", cwd=FOLDER)
        out = FOLDER / "netgen.out"
        text = out.read_text() if out.is_file() else ""
        verdicts = [line for line in text.splitlines() if line.startswith("Final result")]
        if not verdicts:
            failed.append("netgen: no verdict, see netgen.log")
        elif any("Circuits match uniquely" not in line for line in verdicts) or "property errors" in text:
            failed.append(f"netgen: {verdicts[-1]}, see netgen.out")
        else:
            print("netgen: circuits match uniquely")

    for line in failed:
        print("FAIL", line)
    print("reset_aux: " + ("failed" if failed else "drc and lvs clean"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
