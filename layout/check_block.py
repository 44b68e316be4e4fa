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

# the block's devices, sizes as in the core's schematic
DEVICES = """
* overload boost
xmbt bt IB_GF VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=4 ad=0.87 as=0.87 pd=7.9 ps=7.9
xmba bdet OUT bt VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbb VSS VREF_PRE bt VDD sky130_fd_pr__pfet_01v8_lvt w=9 l=0.5 nf=9 ad=1.45 as=1.45 pd=14.5 ps=14.5
xmbr bref IB_GF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2 ad=0.44 as=0.44 pd=4.37 ps=4.37
xmbrd bref bref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbth bdet bref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbd bdet bdet VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.44 as=0.44 pd=4.37 ps=4.37
xmbk FB bdet VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.44 as=0.44 pd=4.37 ps=4.37
xmbkp PZ bdet VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=1 nf=20 ad=3.05 as=3.05 pd=27.1 ps=27.1

* start-up boost
xmut ut bref VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.44 as=0.44 pd=4.37 ps=4.37
xmua updet OUT ut VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=2 ad=0.44 as=0.44 pd=4.37 ps=4.37
xmub VDD VREF_PRE ut VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=5 ad=0.87 as=0.87 pd=8.7 ps=8.7
xmuth updet IB_GF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=2 ad=0.44 as=0.44 pd=4.37 ps=4.37
xmud updet updet VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=2 ad=0.44 as=0.44 pd=4.37 ps=4.37
xmuk FB updet VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* leakage path
xmla lca OUT ltail VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlb lcb VREF_PRE ltail VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlt ltail nref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmlda lca lca VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=10 nf=6 ad=1.02 as=1.02 pd=9.03 ps=9.03
xmldb lcb lcb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=10 nf=6 ad=1.02 as=1.02 pd=9.03 ps=9.03
xmlca lna lca VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=10 nf=6 ad=1.02 as=1.02 pd=9.03 ps=9.03
xmlna lna lna VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=10 nf=6 ad=1.02 as=1.02 pd=9.03 ps=9.03
xmlsu sink_hold lcb VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=10 nf=6 ad=1.02 as=1.02 pd=9.03 ps=9.03
xmlsd sink_hold lna VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=10 nf=7 ad=1.16 as=1.16 pd=10.32 ps=10.32
xmlpu source_hold lcb VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=10 nf=7 ad=1.16 as=1.16 pd=10.32 ps=10.32
xmlpd source_hold lna VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=10 nf=6 ad=1.02 as=1.02 pd=9.03 ps=9.03
xcsh VSS sink_hold VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcsr VDD source_hold VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsk1 FB sink_hold sk1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmsk2 sk1 sink_hold sk2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmsk3 sk2 sink_hold sk3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmsk4 sk3 sink_hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmsr1 FB source_hold sr1 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsr2 sr1 source_hold sr2 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsr3 sr2 source_hold sr3 VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsr4 sr3 source_hold VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slow bias
xmnr1 nr1 IB_GF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnr2 nr2 IB_GF nr1 VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnr3 nref IB_GF nr2 VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnref nref nref VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up assist
xmdet sense OUT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=4 ad=0.73 as=0.73 pd=6.45 ps=6.45
xmdpd sense nref VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlfs lift IB_GF VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=2 nf=10 ad=1.6 as=1.6 pd=14.1 ps=14.1
xmlift IN sense lift VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
"""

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
    devices = [line for line in DEVICES.splitlines() if line.startswith("x")]
    (FOLDER / "reset_aux.sp").write_text("* reset periphery of preamp_core, for lvs of its block\n"
                                         f".subckt reset_aux {PORTS}\n{DEVICES.strip()}\n.ends\n")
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
