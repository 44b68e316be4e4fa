#!/usr/bin/env python3
"""Loop gain and phase margin from a two-injection loop probe (Tian's method).

The probe is a 0 V source from the driving side x to the driven side y, and a current
source into x. Run 1 injects 1 V in the source, run 2 injects 1 A into x.
With Tv = -v(x) / (v(x) - 1) from run 1 and Ti = 1 / i(probe) - 1 from run 2,
T = (Tv Ti - 1) / (Tv + Ti + 2).
"""

import cmath
import math
import os
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import DataError, read  # noqa: E402


def loop_gain(voltage_run_vx, current_run_iy):
    gains = []
    for vx, iy in zip(voltage_run_vx, current_run_iy):
        vy = vx - 1
        if vy == 0 or iy == 0:
            raise DataError("probe reading of zero; the loop is not broken at the probe")
        tv = -vx / vy
        ti = 1 / iy - 1
        gains.append((tv * ti - 1) / (tv + ti + 2))
    return gains


def unwrapped_phase(gains):
    phases = []
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if phases:
            while phase - phases[-1] > 180:
                phase -= 360
            while phase - phases[-1] < -180:
                phase += 360
        phases.append(phase)
    return phases


def wrapped(phase):
    """Phase in (-180, 180]."""
    phase = math.fmod(phase, 360.0)
    if phase > 180:
        phase -= 360
    elif phase <= -180:
        phase += 360
    return phase


def margins(frequency, gains):
    """Phase margin at every downward unity crossing, as (frequency, margin) pairs.

    The margin is the angle between T and -1 at the crossing, 180 - |phase| with the phase
    wrapped into (-180, 180], because a loop with positive feedback inside it (a Sallen-Key
    stage) can reach the crossing with its phase past +180.
    """
    if not gains[0].real > 0:
        raise DataError("loop gain is not positive at the lowest frequency; the feedback is not negative")
    phases = unwrapped_phase(gains)
    crossings = []
    for index in range(1, len(gains)):
        before, after = abs(gains[index - 1]), abs(gains[index])
        if before >= 1 > after:
            share = math.log(before) / (math.log(before) - math.log(after))
            log_f = math.log(frequency[index - 1]) + share * (
                math.log(frequency[index]) - math.log(frequency[index - 1]))
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            crossings.append((math.exp(log_f), 180 - abs(wrapped(phase))))
    if not crossings:
        raise DataError("the loop gain never falls through 1 in the swept band")
    return crossings


def from_file(path):
    frequency, vectors = read(path, ["vx", "iy"])
    if any(later <= earlier for earlier, later in zip(frequency, frequency[1:])):
        raise DataError(f"{path}: frequencies do not rise")
    gains = loop_gain(vectors["vx"], vectors["iy"])
    return abs(gains[0]), margins(frequency, gains)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    names = argv[1:] or ["loop"]
    worst = None
    try:
        for name in names:
            path = name if os.path.sep in name else os.path.join(folder, f"{name}_probe.txt")
            low_gain, crossings = from_file(path)
            frequency, margin = min(crossings, key=lambda crossing: crossing[1])
            label = os.path.basename(path).removesuffix("_probe.txt")
            print(f"{label}_pm_deg = {margin:.4g}")
            print(f"{label}_crossover_mhz = {frequency / 1e6:.4g}")
            print(f"{label}_low_gain_db = {20 * math.log10(low_gain):.4g}")
            worst = margin if worst is None else min(worst, margin)
    except DataError as error:
        print(f"loopgain.py: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
