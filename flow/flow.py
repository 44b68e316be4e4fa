#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = Path("sky130hd") / "sequencer" / "base"
WORK_FOLDERS = ("logs", "objects", "reports", "results")
LIBERTY = ("sky130_fd_sc_hd__ss_100C_1v60.lib", "sky130_fd_sc_hd__ff_n40C_1v95.lib")
CORNERS = ("slow", "fast")
CLOCK_PORT = "clk"

# the flow's recipes call `env time`, so /usr/bin/time is needed as well
TOOLS = ("make", "yosys", "openroad", "klayout", "time")

ROUTE_METRICS = "5_2_route.json"
FINAL_METRICS = "6_report.json"
FINAL_SDC = "6_final.sdc"

# the corner slacks must agree with the flow's worst slack to this many ns
AGREEMENT_NS = 0.005


class FlowError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path}: missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise FlowError(f"{path}: empty")
    return text


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except ValueError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: metric {key} is {value!r}, not a finite number")
    return float(value)


def count(metrics, key, path):
    value = metric(metrics, key, path)
    if value < 0 or value != int(value):
        raise FlowError(f"{path}: metric {key} is {value!r}, not a count")
    return int(value)


def sdc_commands(text):
    """The SDC's commands, one a line, with continuations joined and comments dropped."""
    joined = re.sub(r"\\\n", " ", text)
    return [line.split() for line in joined.split("\n") if line.strip() and not line.lstrip().startswith("#")]


def number(word, what, path):
    try:
        value = float(word)
    except ValueError:
        raise FlowError(f"{path}: {what} {word!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{path}: {what} is {word}")
    return value


def clock_period(text, path, port=CLOCK_PORT):
    periods = []
    for words in sdc_commands(text):
        if words[0] != "create_clock":
            continue
        line = " ".join(words)
        source = re.search(r"\[get_ports\s+\{?\s*([\w\[\]]+?)\s*\}?\s*\]", line)
        if not source or source[1] != port:
            continue
        if "-period" not in words or words.index("-period") + 1 >= len(words):
            raise FlowError(f"{path}: the clock on {port} has no period")
        periods.append(number(words[words.index("-period") + 1], f"the period of {port}", path))
    if len(periods) != 1:
        raise FlowError(f"{path}: {len(periods)} clocks on port {port}, not one")
    if periods[0] <= 0:
        raise FlowError(f"{path}: the period of {port} is {periods[0]}")
    return periods[0]


def derate_percent(text, path):
    factors = {}
    for words in sdc_commands(text):
        if words[0] != "set_timing_derate":
            continue
        if len(words) != 3 or words[1] not in ("-early", "-late"):
            raise FlowError(f"{path}: '{' '.join(words)}' is not a derate of every path, which is the only kind read")
        factors[words[1]] = number(words[2], f"the {words[1][1:]} derate", path)
    if set(factors) != {"-early", "-late"}:
        raise FlowError(f"{path}: no early and late derate")
    return round(min(100 * (factors["-late"] - 1), 100 * (1 - factors["-early"])), 6)


def figures(logs, results):
    """The flow's figures, from its metrics in logs and its final SDC in results."""
    route_path = logs / ROUTE_METRICS
    route = read_metrics(route_path)
    violations = count(route, "detailedroute__route__drc_errors", route_path) \
        + count(route, "detailedroute__antenna__violating__nets", route_path)

    sdc_path = results / FINAL_SDC
    sdc = read_text(sdc_path)
    found = {
        "violations": violations,
        "period_ns": clock_period(sdc, sdc_path),
        "derate_pct": derate_percent(sdc, sdc_path),
    }

    final_path = logs / FINAL_METRICS
    final = read_metrics(final_path)
    slacks = {(check, corner): metric(final, f"finish__timing__{check}__ws__corner:{corner}", final_path)
              for corner in CORNERS for check in ("setup", "hold")}
    for check in ("setup", "hold"):
        worst = metric(final, f"finish__timing__{check}__ws", final_path)
        least = min(slacks[check, corner] for corner in CORNERS)
        if abs(least - worst) > AGREEMENT_NS:
            raise FlowError(f"{final_path}: the worst {check} slack of the corners, {least} ns, is not the flow's {worst} ns")
    for (check, corner), slack in slacks.items():
        found[f"{check}_slack_{corner}_ns"] = slack
    return found


def inside(path, folder):
    return path == folder or folder in path.parents


def check_machine():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"{makefile}: missing")
    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    for name in LIBERTY:
        if not (liberty / name).is_file():
            raise FlowError(f"{liberty / name}: missing")
    for tool in TOOLS:
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not installed")
    return makefile


def run_flow(makefile, build, cores):
    for name in WORK_FOLDERS:
        shutil.rmtree(build / name, ignore_errors=True)
    build.mkdir(parents=True, exist_ok=True)
    log = build / "flow.log"

    # the run stops at finish and leaves out make lvs, whose sky130hd deck can't read a resistor of the cells' CDL
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={build}", f"NUM_CORES={cores}", "finish"]
    start = time.monotonic()
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=build, stdin=subprocess.DEVNULL,
                              stdout=output, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - start
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"make finish exited with {done.returncode} after {seconds:.0f} s; see {log}:\n" + "\n".join(tail))
    return seconds


def main():
    parser = argparse.ArgumentParser(description="Runs the sequencer through the stock OpenROAD flow and prints its figures.")
    parser.add_argument("build", nargs="?", default=str(ROOT / "build" / "flow"), help="folder for the flow's work folders")
    parser.add_argument("--report-only", action="store_true", help="read the figures of an earlier run")
    arguments = parser.parse_args()
    build = Path(arguments.build).resolve()

    try:
        if inside(build, ROOT) and not inside(build, ROOT / "build"):
            raise FlowError(f"{build}: the flow builds outside the sources, under build/ or elsewhere")
        if not arguments.report_only:
            cores = os.environ.get("NUM_CORES", "3")
            seconds = run_flow(check_machine(), build, cores)
            print(f"flow: make finish took {seconds:.0f} s on {cores} cores", file=sys.stderr)
        found = figures(build / "logs" / DESIGN, build / "results" / DESIGN)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
