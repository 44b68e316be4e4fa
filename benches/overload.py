#!/usr/bin/env python3
"""Figures of the overload bench from its run with 60 fC and a 2 fC pulse 3 us later (overload_60fc.txt)."""

import bisect
import os
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pulse  # noqa: E402
from wrdata import DataError, read, run_post  # noqa: E402

# these follow benches/overload.sp
HIT_TIME = 1.00125e-6
REST_WINDOW = (0.8e-6, 0.99e-6)
RECOVERY_END = 3.99e-6
PREAMP_WINDOW = (1.0e-6, 4.0e-6)
AFTER_WINDOW = (4.0e-6, 4.6e-6)
BAND = 5e-3
HIT_LEVEL = 0.9

SHAPER = pulse.SHAPER
PREAMP = pulse.PREAMP
VREF = "v(xdut.vref_pre)"
HIT = pulse.HIT


def last_excursion(time, values, rest, start, stop, band):
    """Last time in [start, stop) at which the waveform lies more than `band` from `rest`.

    The time is taken where the waveform comes back inside the band, between the last sample
    outside and the one after it.
    """
    first = bisect.bisect_left(time, start)
    end = bisect.bisect_left(time, stop)
    outside = [i for i in range(first, end) if abs(values[i] - rest) > band]
    if not outside:
        raise DataError(f"the waveform never leaves {band * 1e3:g} mV of its rest "
                        f"between {start:g} and {stop:g} s")
    last = outside[-1]
    if last + 1 >= end:
        return time[last]
    here = abs(values[last] - rest) - band
    there = abs(values[last + 1] - rest) - band
    share = here / (here - there)
    return time[last] + share * (time[last + 1] - time[last])


def largest_move(time, values, reference, start):
    """Largest distance of the waveform from `reference` at or after `start`, with its sign."""
    largest = 0.0
    for t, value in zip(time, values):
        if t >= start and abs(value - reference) > abs(largest):
            largest = value - reference
    return largest


def figures(time, vectors):
    shaper = vectors[SHAPER]
    if time[-1] < AFTER_WINDOW[1]:
        raise DataError(f"the run ends at {time[-1]:g} s, before the 2 fC pulse's window ends")

    rest = pulse.mean(time, shaper, *REST_WINDOW)
    recovered = last_excursion(time, shaper, rest, HIT_TIME, RECOVERY_END, BAND)
    _, held = pulse.window(time, shaper, HIT_TIME, RECOVERY_END)

    edges = pulse.rising_edges(time, vectors[HIT], HIT_LEVEL)
    fired_after = sum(1 for t in edges if AFTER_WINDOW[0] <= t < AFTER_WINDOW[1])

    vref_rest = pulse.mean(time, vectors[VREF], *REST_WINDOW)
    kick = largest_move(time, vectors[VREF], vref_rest, HIT_TIME)

    preamp = vectors[PREAMP]
    pre_rest = pulse.mean(time, preamp, *REST_WINDOW)
    _, swing = pulse.window(time, preamp, *PREAMP_WINDOW)
    pre_min = min(swing)

    return {
        "rest": rest,
        "vref_rest": vref_rest,
        "pre_rest": pre_rest,
        "pre_min": pre_min,
        "recovery_us": (recovered - HIT_TIME) * 1e6,
        "shaper_min_mv": (min(held) - rest) * 1e3,
        "fired_after": fired_after,
        "vref_kick_mv": abs(kick) * 1e3,
        "pre_swing_mv": (pre_rest - pre_min) * 1e3,
    }


def from_folder(folder):
    path = os.path.join(folder, "overload_60fc.txt")
    time, vectors = read(path, [SHAPER, PREAMP, VREF, HIT])
    pulse.check_time(path, time)
    try:
        return figures(time, vectors)
    except DataError as error:
        raise DataError(f"{path}: {error}") from None


def main(argv):
    return run_post(argv, "overload.py", from_folder)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
