#!/usr/bin/env python3
"""Figures of the pulse bench from its three transient runs.

pulse_quiet.txt   1 fC, comparator quiet: gain, peaking time, preamplifier rise, baseline
pulse_firing.txt  the same 1 fC with the comparator firing: kick against the quiet run
pulse_4fc.txt     4 fC at the quiet threshold: undershoot below the baseline after the peak
"""

import bisect
import os
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from wrdata import DataError, read, run_post  # noqa: E402

# these follow benches/pulse.sp
CHARGE_FC = 1.0
LARGE_CHARGE_FC = 4.0
PULSE_MIDDLE = 1.00125e-6
BASELINE_WINDOW = (0.8e-6, 0.99e-6)
PEAK_WINDOW = (1.0e-6, 1.6e-6)
KICK_WINDOW = (0.9e-6, 2.0e-6)

SHAPER = "v(xdut.sho)"
PREAMP = "v(xdut.pre)"
BASELINE_LINE = "v(xdut.vbl_thr)"
HIT = "v(hit)"
SUPPLY = "v(vdd)"


def window(time, values, start, stop):
    points = [(t, v) for t, v in zip(time, values) if start <= t <= stop]
    if len(points) < 3:
        raise DataError(f"fewer than three samples between {start:g} and {stop:g} s")
    return [t for t, _ in points], [v for _, v in points]


def mean(time, values, start, stop):
    """Time-weighted mean over a window, so uneven steps count by their length."""
    times, samples = window(time, values, start, stop)
    area = sum(0.5 * (samples[i] + samples[i - 1]) * (times[i] - times[i - 1])
               for i in range(1, len(times)))
    return area / (times[-1] - times[0])


def peak(time, values, start, stop):
    """Largest sample in the window, refined by a parabola through it and its neighbours."""
    times, samples = window(time, values, start, stop)
    index = max(range(len(samples)), key=samples.__getitem__)
    if index in (0, len(samples) - 1):
        raise DataError(f"the largest value lies on the edge of the window {start:g} to {stop:g} s")
    t0, t1, t2 = times[index - 1:index + 2]
    v0, v1, v2 = samples[index - 1:index + 2]
    denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
    a = (t2 * (v1 - v0) + t1 * (v0 - v2) + t0 * (v2 - v1)) / denominator
    b = (t2 * t2 * (v0 - v1) + t1 * t1 * (v2 - v0) + t0 * t0 * (v1 - v2)) / denominator
    if a >= 0:
        return t1, v1
    top = -b / (2 * a)
    if not t0 <= top <= t2:
        return t1, v1
    c = v1 - a * t1 * t1 - b * t1
    return top, a * top * top + b * top + c


def crossing(time, values, level, after, falling):
    """First time after `after` at which the waveform passes `level` in the given direction."""
    for i in range(1, len(time)):
        if time[i] <= after:
            continue
        before, now = values[i - 1], values[i]
        passed = (before > level >= now) if falling else (before < level <= now)
        if passed:
            share = (before - level) / (before - now)
            return time[i - 1] + share * (time[i] - time[i - 1])
    direction = "below" if falling else "above"
    raise DataError(f"the waveform never goes {direction} {level:g} V after {after:g} s")


def rising_edges(time, values, level):
    """Times at which the waveform rises above `level`, interpolated between samples."""
    edges = []
    for i in range(1, len(time)):
        before, now = values[i - 1], values[i]
        if before <= level < now:
            share = (level - before) / (now - before)
            edges.append(time[i - 1] + share * (time[i] - time[i - 1]))
    return edges


def interpolate(time, values, at):
    index = bisect.bisect_left(time, at)
    if index == 0:
        return values[0]
    if index >= len(time):
        return values[-1]
    t0, t1 = time[index - 1], time[index]
    share = (at - t0) / (t1 - t0)
    return values[index - 1] + share * (values[index] - values[index - 1])


def check_time(path, time):
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise DataError(f"{path}: time does not rise")


def fired(hit, supply):
    return max(hit) > 0.5 * supply[0]


def shaped_pulse(time, shaper, run):
    """Baseline, time of the peak and height of the shaper's pulse."""
    base = mean(time, shaper, *BASELINE_WINDOW)
    t_peak, top = peak(time, shaper, *PEAK_WINDOW)
    height = top - base
    if not height > 0:
        raise DataError(f"{run}: the shaper's peak lies {height * 1e3:.3g} mV from its baseline; "
                        "a positive pulse is expected")
    return base, t_peak, height


def quiet_figures(time, vectors):
    base, t_peak, height = shaped_pulse(time, vectors[SHAPER], "1 fC run")

    preamp = vectors[PREAMP]
    preamp_base = mean(time, preamp, *BASELINE_WINDOW)
    _, preamp_window = window(time, preamp, *PEAK_WINDOW)
    step = min(preamp_window) - preamp_base
    if not step < 0:
        raise DataError("the preamplifier output does not step down; a negative step is expected")
    t10 = crossing(time, preamp, preamp_base + 0.1 * step, PEAK_WINDOW[0], falling=True)
    t90 = crossing(time, preamp, preamp_base + 0.9 * step, PEAK_WINDOW[0], falling=True)

    line = mean(time, vectors[BASELINE_LINE], *BASELINE_WINDOW)
    return {
        "gain_mv_fc": height * 1e3 / CHARGE_FC,
        "tpeak_ns": (t_peak - PULSE_MIDDLE) * 1e9,
        "rise_ns": (t90 - t10) * 1e9,
        "preamp_step_mv": step * 1e3,
        "baseline_mv": base * 1e3,
        "baseline_offset_mv": (base - line) * 1e3,
    }, base, height


def kick_percent(quiet_time, quiet, firing_time, firing, height):
    """Largest difference between the runs over the kick window, in percent of the 1 fC peak."""
    times, _ = window(quiet_time, quiet, *KICK_WINDOW)
    largest = 0.0
    for t in times:
        difference = interpolate(firing_time, firing, t) - interpolate(quiet_time, quiet, t)
        if abs(difference) > abs(largest):
            largest = difference
    return abs(largest) / height * 100, largest


def large_figures(time, vectors, charge_fc=LARGE_CHARGE_FC):
    shaper = vectors[SHAPER]
    base, t_peak, height = shaped_pulse(time, shaper, f"{charge_fc:g} fC run")
    after = [value for t, value in zip(time, shaper) if t > t_peak]
    if len(after) < 3:
        raise DataError("the 4 fC run ends at its peak")
    below = base - min(after)
    return {
        "undershoot_pct": max(below, 0.0) / height * 100,
        "undershoot_mv": below * 1e3,
        "gain_4fc_mv_fc": height * 1e3 / charge_fc,
        "tail_1us_pct": (interpolate(time, shaper, t_peak + 1e-6) - base) / height * 100,
    }


def from_folder(folder):
    path = os.path.join(folder, "pulse_quiet.txt")
    quiet_time, quiet = read(path, [SHAPER, PREAMP, BASELINE_LINE, HIT, SUPPLY])
    check_time(path, quiet_time)
    if fired(quiet[HIT], quiet[SUPPLY]):
        raise DataError(f"{path}: the comparator fired in the quiet run")
    figures, _, height = quiet_figures(quiet_time, quiet)

    path = os.path.join(folder, "pulse_firing.txt")
    firing_time, firing = read(path, [SHAPER, HIT, SUPPLY])
    check_time(path, firing_time)
    if not fired(firing[HIT], firing[SUPPLY]):
        raise DataError(f"{path}: the comparator did not fire in the firing run")
    kick, signed = kick_percent(quiet_time, quiet[SHAPER], firing_time, firing[SHAPER], height)
    figures["kick_pct"] = kick
    figures["kick_mv"] = signed * 1e3

    path = os.path.join(folder, "pulse_4fc.txt")
    large_time, large = read(path, [SHAPER, HIT, SUPPLY])
    check_time(path, large_time)
    # a 4 fC pulse steers the threshold circuit's signal pair fully, and no threshold holds
    # the comparator quiet beyond that, so this run may fire; it is recorded, not refused
    figures.update(large_figures(large_time, large))
    figures["fired_4fc"] = 1 if fired(large[HIT], large[SUPPLY]) else 0
    return figures


def main(argv):
    return run_post(argv, "pulse.py", from_folder)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
