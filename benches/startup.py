#!/usr/bin/env python3
"""Ready time of the startup bench from its 2 fC train after the supply ramp (startup_run.txt, startup_op.txt)."""

import bisect
import math
import os
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pulse  # noqa: E402
from wrdata import DataError, read, run_post  # noqa: E402

# these follow benches/startup.sp
FIRST_PULSE = 92e-6
PERIOD = 5e-6
PULSES = 33
FIRE_WINDOW = 2e-6
QUIET_START = 1e-6
QUIET_END = 20e-9
REST_WINDOW = (251e-6, 251.98e-6)
BAND = 5e-3
SUPPLY_SHARE = 0.9
HIT_LEVEL = 0.9

SUPPLY = pulse.SUPPLY
SHAPER = pulse.SHAPER
HIT = pulse.HIT


def read_operating_point(path, names):
    """Return the named values of a file of `name = number` lines."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None
    values = {}
    for number, line in enumerate(lines, start=1):
        name, equals, text = line.partition("=")
        try:
            value = float(text)
            if not equals or not math.isfinite(value):
                raise ValueError
            values[name.strip()] = value
        except ValueError:
            raise DataError(f"{path}:{number}: not a name = number line: {line}") from None
    for name in names:
        if name not in values:
            raise DataError(f"{path}: no value named {name}")
    return values


def pulse_times():
    return [FIRST_PULSE + index * PERIOD for index in range(PULSES)]


def drift(time, shaper, rest, start, stop):
    """Largest distance of the shaper from `rest` in [start, stop)."""
    first = bisect.bisect_left(time, start)
    end = bisect.bisect_left(time, stop)
    if end - first < 3:
        raise DataError(f"fewer than three samples between {start:g} and {stop:g} s")
    return max(abs(shaper[i] - rest) for i in range(first, end))


def good_pulses(time, shaper, hit, rest):
    """For every pulse, whether it fired with the shaper at rest in the microsecond before it."""
    edges = pulse.rising_edges(time, hit, HIT_LEVEL)
    good = []
    for start in pulse_times():
        fired = any(start <= edge < start + FIRE_WINDOW for edge in edges)
        quiet = drift(time, shaper, rest, start - QUIET_START, start - QUIET_END) < BAND
        good.append(fired and quiet)
    return good


def first_ready(good):
    """Index of the first pulse from which every later pulse is good."""
    if not good[-1]:
        raise DataError(f"the last pulse, at {pulse_times()[-1] * 1e6:g} us, fails, "
                        "so the channel is not ready within the run")
    index = len(good) - 1
    while index > 0 and good[index - 1]:
        index -= 1
    return index


def figures(time, vectors, operating_rest):
    supply = vectors[SUPPLY]
    last_window = pulse_times()[-1] + FIRE_WINDOW
    if time[-1] < last_window:
        raise DataError(f"the run ends at {time[-1]:g} s, before the last pulse's window ends at {last_window:g} s")
    if not supply[-1] > 0:
        raise DataError(f"the supply ends at {supply[-1]:g} V")
    t90 = pulse.crossing(time, supply, SUPPLY_SHARE * supply[-1], time[0], falling=False)

    # the rest is taken before the last pulse, because the train's 0.4 nA moves the
    # baseline by a few millivolts from the operating point
    shaper = vectors[SHAPER]
    rest = pulse.mean(time, shaper, *REST_WINDOW)
    good = good_pulses(time, shaper, vectors[HIT], rest)
    ready = first_ready(good)

    return {
        "rest_train": rest,
        "first_ready": ready,
        "pulses_fired": sum(good),
        "rest_shift_mv": (rest - operating_rest) * 1e3,
        "ready_us": (pulse_times()[ready] - t90) * 1e6,
    }


def from_folder(folder):
    path = os.path.join(folder, "startup_op.txt")
    operating_rest = read_operating_point(path, ["rest"])["rest"]

    path = os.path.join(folder, "startup_run.txt")
    time, vectors = read(path, [SUPPLY, SHAPER, HIT])
    pulse.check_time(path, time)
    try:
        return figures(time, vectors, operating_rest)
    except DataError as error:
        raise DataError(f"{path}: {error}") from None


def main(argv):
    return run_post(argv, "startup.py", from_folder)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
