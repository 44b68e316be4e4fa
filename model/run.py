#!/usr/bin/env python3
"""The model bench at one corner.

Short transistor runs of the channel (model/blocks.sp) give the model its parameters, the
real-number model (model/channel.sv) runs under Icarus for the same 3 fC that the transistors
see, and amp_err_pct is the model's peak over the transistors' peak, less one.
"""

import math
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
from wrdata import DataError, read  # noqa: E402
import enc  # noqa: E402
import pulse  # noqa: E402
import scurve  # noqa: E402

CHARGE_FC = 3.0
ELECTRONS_PER_FC = 6241.5
# threshold scans: two test-pulse charges, each over five noise sigmas either side of its
# expected 50% point, with a burst of strobes at each threshold
SCAN_CHARGES_FC = (1.0, 3.0)
SCAN_SIGMAS = 5.0
SCAN_POINTS = 25
SCAN_STROBES = 100
RAMP_DOWN = (1.0e-6, 4.0e-6)
RAMP_UP = (4.0e-6, 7.0e-6)
# the preamplifier's decay is read between these times after the injection
DECAY_TIMES = (0.3e-6, 1.3e-6)
KIT_CELLS = ["sky130_fd_sc_hd__dfrtp_1"]
CONNECTORS = ["benches/board.sp", "cells/channel.sp", "cells/preamp.sp", "cells/shaper.sp"]
NGSPICE_LIMIT_S = 1800
ICARUS_LIMIT_S = 600


class RunError(Exception):
    pass


# parameters from the transistor runs

def pulse_parameters(time, shaper, preamp):
    """Gain, peaking time, tail 1 us after the peak and the preamplifier's decay time."""
    base, t_peak, height = pulse.shaped_pulse(time, shaper, "1 fC")
    later = t_peak + 1e-6
    if later > time[-1]:
        raise DataError("the 1 fC run ends before 1 us after the peak")
    tail = pulse.interpolate(time, shaper, later) - base

    preamp_base = pulse.mean(time, preamp, *pulse.BASELINE_WINDOW)
    first, second = (pulse.interpolate(time, preamp, pulse.PULSE_MIDDLE + at) - preamp_base
                     for at in DECAY_TIMES)
    if first == 0 or second / first <= 0 or abs(second) >= abs(first):
        raise DataError(f"the preamplifier's step does not decay ({first * 1e3:.4g} mV, "
                        f"then {second * 1e3:.4g} mV)")
    decay_ns = (DECAY_TIMES[1] - DECAY_TIMES[0]) / math.log(first / second) * 1e9
    return {
        "gain_mv_fc": height * 1e3,
        "tpeak_ns": (t_peak - pulse.PULSE_MIDDLE) * 1e9,
        "tail_pct": tail / height * 100,
        "tail_tau_ns": decay_ns,
    }, height


def trip_points(time, hit, threshold, supply):
    """Threshold at which HIT rises on the downward ramp and falls on the upward one, in mV."""
    level = supply / 2

    def crossings(start, stop, rising):
        found = []
        for i in range(1, len(time)):
            if not start < time[i] <= stop:
                continue
            before, now = hit[i - 1], hit[i]
            if (before < level <= now) if rising else (before > level >= now):
                share = (level - before) / (now - before)
                found.append(threshold[i - 1] + share * (threshold[i] - threshold[i - 1]))
        return found

    down = crossings(*RAMP_DOWN, rising=True)
    up = crossings(*RAMP_UP, rising=False)
    if len(down) != 1:
        raise DataError(f"HIT rose {len(down)} times on the downward ramp, once is expected")
    if len(up) != 1:
        raise DataError(f"HIT fell {len(up)} times on the upward ramp, once is expected")
    if any(hit[i] > level for i in range(len(time)) if time[i] <= RAMP_DOWN[0]):
        raise DataError("HIT is high before the ramp")
    return down[0] * 1e3, up[0] * 1e3


def transistor_figures(folder, supply):
    time, vectors = read(os.path.join(folder, "model_1fc.txt"), ["v(xdut.sho)", "v(xdut.pre)"])
    pulse.check_time("model_1fc.txt", time)
    parameters, height = pulse_parameters(time, vectors["v(xdut.sho)"], vectors["v(xdut.pre)"])

    frequency, spectrum = read(os.path.join(folder, "model_noise.txt"), ["onoise_spectrum"])
    parameters["enc_e"] = enc.enc_electrons(frequency, spectrum["onoise_spectrum"], height)

    time, vectors = read(os.path.join(folder, "model_trip.txt"),
                         ["v(hit)", "v(vthp_s)", "v(vthn_s)"])
    pulse.check_time("model_trip.txt", time)
    threshold = [p - n for p, n in zip(vectors["v(vthp_s)"], vectors["v(vthn_s)"])]
    down, up = trip_points(time, vectors["v(hit)"], threshold, supply)
    parameters["trip_down_mv"] = down
    parameters["trip_up_mv"] = up

    time, vectors = read(os.path.join(folder, "model_3fc.txt"), ["v(xdut.sho)"])
    pulse.check_time("model_3fc.txt", time)
    _, _, large = pulse.shaped_pulse(time, vectors["v(xdut.sho)"], "3 fC")
    return parameters, large * 1e3


def write_parameters(path, parameters, corner):
    with open(path, "w") as handle:
        handle.write(f"# model parameters at {corner}, from model/blocks.sp on this corner's netlist\n")
        for name, value in parameters.items():
            handle.write(f"{name} {value:.6g}\n")


# the model's own figure

def model_peak(output):
    match = re.search(r"^peak_mv = (\S+)$", output, re.MULTILINE)
    if not match:
        raise DataError("the amplitude testbench printed no peak_mv line")
    try:
        value = float(match.group(1))
    except ValueError:
        raise DataError(f"the amplitude testbench's peak is not a number: {match.group(1)}") from None
    if not math.isfinite(value) or value <= 0:
        raise DataError(f"the amplitude testbench's peak is {value} mV")
    return value


def scan_ranges(parameters):
    """First threshold and step of each scan, from what a tester knows of the corner."""
    sigma_mv = parameters["enc_e"] / ELECTRONS_PER_FC * parameters["gain_mv_fc"]
    if not sigma_mv > 0:
        raise DataError(f"a noise of {sigma_mv} mV leaves nothing to scan")
    step = 2 * SCAN_SIGMAS * sigma_mv / (SCAN_POINTS - 1)
    ranges = []
    for charge in SCAN_CHARGES_FC:
        middle = charge * parameters["gain_mv_fc"] + parameters["trip_down_mv"]
        ranges.append((charge, middle - SCAN_SIGMAS * sigma_mv, step))
    return ranges


def agreement_pct(model_mv, transistor_mv):
    if not transistor_mv > 0:
        raise DataError(f"the transistors' peak is {transistor_mv} mV")
    return (model_mv / transistor_mv - 1) * 100


# runs

def run(command, folder, limit, name):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=limit)
    except subprocess.TimeoutExpired:
        raise RunError(f"{name} did not finish in {limit} s") from None
    except OSError as error:
        raise RunError(f"{name} cannot start: {error.strerror}") from None
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout)
        handle.write(result.stderr)
    if result.returncode != 0:
        raise RunError(f"{name} exited with {result.returncode}; see {name}.log")
    return result.stdout


def kit_cells(folder):
    """The few standard cells that the board loads HIT with, taken from the kit's netlist."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = os.path.join(pdk, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    try:
        with open(library) as handle:
            text = handle.read()
    except OSError as error:
        raise RunError(f"{library}: {error.strerror}") from None
    path = os.path.join(folder, "kit_cells.spice")
    with open(path, "w") as handle:
        for cell in KIT_CELLS:
            match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
            if not match:
                raise RunError(f"{library} has no subcircuit {cell}")
            handle.write(match.group(0) + "\n")
    return path


def prepare(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RunError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise RunError(f"{path} does not exist")
    cells = kit_cells(folder)
    with open(os.path.join(folder, "paths.sp"), "w") as handle:
        for path in [header, netlist, cells] + [os.path.join(ROOT, name) for name in CONNECTORS]:
            handle.write(f".include {path}\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nset ngbehavior=hsa\n")
    shutil.copy(os.path.join(HERE, "blocks.sp"), os.path.join(folder, "blocks.sp"))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not folder or not os.path.isdir(folder):
        print("run.py: SIGNOFF_DIR is not a folder", file=sys.stderr)
        return 1
    # a corner with no mismatch draw has no seed, so the model's noise takes a fixed one
    seed = os.environ.get("SIGNOFF_SEED") or "1"
    try:
        supply = float(os.environ["SIGNOFF_VDD"])
        prepare(folder)
        run(["ngspice", "-b", "blocks.sp"], folder, NGSPICE_LIMIT_S, "blocks")
        parameters, transistor_mv = transistor_figures(folder, supply)
        write_parameters(os.path.join(folder, "model.params"), parameters, corner)

        run(["iverilog", "-g2012", "-o", "amplitude.vvp", os.path.join(HERE, "channel.sv"),
             os.path.join(HERE, "amplitude_tb.sv")], folder, ICARUS_LIMIT_S, "amplitude_build")
        output = run(["vvp", "-n", "amplitude.vvp", "+params=model.params", f"+seed={seed}",
                      f"+charge_fc={CHARGE_FC}"], folder, ICARUS_LIMIT_S, "amplitude")
        model_mv = model_peak(output)

        run(["iverilog", "-g2012", "-o", "scan.vvp", os.path.join(HERE, "channel.sv"),
             os.path.join(HERE, "scan_tb.sv"), os.path.join(ROOT, "rtl", "sequencer.sv")],
            folder, ICARUS_LIMIT_S, "scan_build")
        scans = []
        for index, (charge, start, step) in enumerate(scan_ranges(parameters), start=1):
            name = f"scan_{charge:g}fc.txt"
            run(["vvp", "-n", "scan.vvp", "+params=model.params", f"+seed={int(seed) + index}",
                 f"+charge_fc={charge}", f"+from_mv={start:.6g}", f"+step_mv={step:.6g}",
                 f"+points={SCAN_POINTS}", f"+strobes={SCAN_STROBES}", f"+out={name}"],
                folder, ICARUS_LIMIT_S, f"scan_{index}")
            scans.append(os.path.join(folder, name))
        given = os.path.join(folder, "scan_given.params")
        with open(given, "w") as handle:
            handle.write(f"gain_mv_fc {parameters['gain_mv_fc']:.6g}\nenc_e {parameters['enc_e']:.6g}\n"
                         f"offset_mv {parameters['trip_down_mv']:.6g}\n")
        summary = scurve.summarize(scans, given)
        scurve.write_summary(os.path.join(folder, "scan_summary.json"), summary)
    except scurve.DataError as error:
        print(f"run.py: threshold scan: {error}", file=sys.stderr)
        return 1
    except (KeyError, ValueError):
        print("run.py: SIGNOFF_VDD is not set to a number", file=sys.stderr)
        return 1
    except (DataError, RunError) as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1

    for name, value in parameters.items():
        print(f"{name} = {value:.5g}")
    print(f"model_peak_mv = {model_mv:.5g}")
    print(f"transistor_peak_mv = {transistor_mv:.5g}")
    print(f"amp_err_pct = {agreement_pct(model_mv, transistor_mv):.4g}")
    for name in ("gain_mv_fc", "offset_mv", "enc_e", "gain_err_pct", "offset_err_mv", "enc_err_pct"):
        print(f"scan_{name} = {summary[name]:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
