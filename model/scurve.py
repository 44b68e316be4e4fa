#!/usr/bin/env python3
"""S-curve fit of threshold scans: 50% point and width of each, gain, offset and ENC of a pair.

A scan file is plain text. Blank lines and lines that begin with '#' are ignored. The first
line is `charge_fc Q`, the injected charge in fC (Q >= 0). An optional second line
`corner NAME` names the corner. Every further line is one threshold point,
`threshold_mv strobes hits`, where the threshold (VTHP - VTHN) is in mV and rises strictly
from line to line, and strobes > 0 and 0 <= hits <= strobes are integers.
"""

import argparse
import json
import math
import os
import re
import sys
import warnings

import numpy as np
from scipy.optimize import OptimizeWarning, curve_fit
from scipy.special import erfc

ELECTRONS_PER_FC = 1e-15 / 1.602176634e-19

# a rise of the hit fraction by more than this many binomial sigmas fails the scan
RISE_LIMIT = 5.0
MINIMUM_POINTS = 3
MINIMUM_INSIDE = 2

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
COUNT = re.compile(r"-?\d+")
NAME = re.compile(r"[A-Za-z0-9_]+")


class DataError(Exception):
    pass


def fraction_model(threshold, mu, sigma):
    return 0.5 * erfc((threshold - mu) / (math.sqrt(2) * sigma))


def parse_number(text, where):
    if not NUMBER.fullmatch(text):
        raise DataError(f"{where}: not a number: {text}")
    value = float(text)
    if not math.isfinite(value):
        raise DataError(f"{where}: not a finite number: {text}")
    return value


def parse_count(text, where, name):
    if not COUNT.fullmatch(text):
        raise DataError(f"{where}: {name} is not an integer: {text}")
    value = int(text)
    if value < 0:
        raise DataError(f"{where}: {name} is negative: {text}")
    return value


def read_lines(path):
    try:
        with open(path, encoding="ascii") as handle:
            text = handle.read()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise DataError(f"{path}: not a plain text file") from None
    return [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)
            if line.strip() and not line.lstrip().startswith("#")]


def read_scan(path):
    """Charge, corner and the points of one scan file."""
    lines = read_lines(path)
    if not lines:
        raise DataError(f"{path}: empty file")

    number, fields = lines.pop(0)
    if len(fields) != 2 or fields[0] != "charge_fc":
        raise DataError(f"{path}:{number}: expected 'charge_fc VALUE' as the first line")
    charge = parse_number(fields[1], f"{path}:{number}")
    if charge < 0:
        raise DataError(f"{path}:{number}: negative charge {fields[1]} fC")

    corner = None
    if lines and lines[0][1][:1] == ["corner"]:
        number, fields = lines.pop(0)
        if len(fields) != 2 or not NAME.fullmatch(fields[1]):
            raise DataError(f"{path}:{number}: expected 'corner NAME'")
        corner = fields[1]

    threshold, strobes, hits = [], [], []
    for number, fields in lines:
        where = f"{path}:{number}"
        if len(fields) != 3:
            raise DataError(f"{where}: {len(fields)} fields, expected 'threshold_mv strobes hits'")
        value = parse_number(fields[0], where)
        count = parse_count(fields[1], where, "strobes")
        hit = parse_count(fields[2], where, "hits")
        if count == 0:
            raise DataError(f"{where}: no strobes")
        if hit > count:
            raise DataError(f"{where}: {hit} hits from {count} strobes")
        if threshold and value <= threshold[-1]:
            raise DataError(f"{where}: threshold {fields[0]} mV does not rise from {threshold[-1]:g} mV")
        threshold.append(value)
        strobes.append(count)
        hits.append(hit)

    return {"file": path, "charge_fc": charge, "corner": corner,
            "threshold": threshold, "strobes": strobes, "hits": hits}


def binomial_spread(fraction, strobes):
    """Binomial sigma of a hit fraction, kept above zero at 0 and 1 hits by half a count."""
    shifted = (fraction * strobes + 0.5) / (strobes + 1)
    return np.sqrt(shifted * (1 - shifted) / strobes)


def crossing(threshold, fraction, level):
    """Threshold where the falling fraction first drops below level, linearly interpolated."""
    below = np.flatnonzero(fraction < level)
    if len(below) == 0:
        return threshold[-1]
    index = below[0]
    if index == 0:
        return threshold[0]
    high, low = fraction[index - 1], fraction[index]
    return threshold[index - 1] + (high - level) / (high - low) * (threshold[index] - threshold[index - 1])


def check_shape(threshold, fraction, spread, name):
    points = len(threshold)
    if points < MINIMUM_POINTS:
        raise DataError(f"{name}: {points} points, the fit needs at least {MINIMUM_POINTS}")

    if fraction[0] < 0.5 < fraction[-1]:
        raise DataError(f"{name}: hit fraction rises with threshold, from {fraction[0]:.3g} to "
                        f"{fraction[-1]:.3g} (threshold polarity swapped?)")

    # largest rise from any point to a later one, in binomial sigmas
    rise = fraction[None, :] - fraction[:, None]
    scale = np.sqrt(spread[None, :] ** 2 + spread[:, None] ** 2)
    significance = np.triu(rise / scale, k=1)
    first, second = np.unravel_index(np.argmax(significance), significance.shape)
    if significance[first, second] > RISE_LIMIT:
        raise DataError(f"{name}: not monotonic, hit fraction rises from {fraction[first]:.3g} at "
                        f"{threshold[first]:g} mV to {fraction[second]:.3g} at {threshold[second]:g} mV "
                        f"({significance[first, second]:.1f} binomial sigmas)")

    if not fraction[0] > 0.5 > fraction[-1]:
        raise DataError(f"{name}: hit fraction does not cross 50% "
                        f"(from {fraction[0]:.3g} to {fraction[-1]:.3g})")
    inside = int(np.count_nonzero((fraction > 0) & (fraction < 1)))
    if inside < MINIMUM_INSIDE:
        raise DataError(f"{name}: {inside} points between 0 and all hits, the fit needs at least "
                        f"{MINIMUM_INSIDE} (threshold step too coarse)")


def fit(threshold, strobes, hits, name="scan"):
    """mu and sigma (mV) of a falling s-curve and their fit uncertainties."""
    threshold = np.asarray(threshold, dtype=float)
    strobes = np.asarray(strobes, dtype=float)
    hits = np.asarray(hits, dtype=float)
    if not threshold.ndim == 1 or not threshold.shape == strobes.shape == hits.shape:
        raise DataError(f"{name}: thresholds, strobes and hits differ in length")
    if not np.all(np.isfinite(threshold)) or np.any(np.diff(threshold) <= 0):
        raise DataError(f"{name}: thresholds are not finite and strictly rising")
    if np.any(strobes <= 0) or np.any(hits < 0) or np.any(hits > strobes):
        raise DataError(f"{name}: strobes must be positive and hits between 0 and strobes")
    fraction = hits / strobes
    spread = binomial_spread(fraction, strobes)
    check_shape(threshold, fraction, spread, name)

    # start values
    mu = crossing(threshold, fraction, 0.5)
    sigma = 0.5 * (crossing(threshold, fraction, 0.16) - crossing(threshold, fraction, 0.84))
    if not sigma > 0:
        sigma = 0.5 * float(np.min(np.diff(threshold)))
    start = [mu, sigma]

    # The second pass takes its weights from the first fit rather than from the data, because
    # weights from the data favour points that strayed towards 0 or 1 and so bias the fit.
    span = threshold[-1] - threshold[0]
    for _ in range(2):
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("error", OptimizeWarning)
                warnings.simplefilter("ignore", RuntimeWarning)
                values, covariance = curve_fit(fraction_model, threshold, fraction, p0=start, sigma=spread,
                                               absolute_sigma=True, maxfev=2000)
        except (RuntimeError, ValueError, OptimizeWarning) as error:
            message = str(error).splitlines()[0] if str(error) else type(error).__name__
            raise DataError(f"{name}: fit did not converge ({message})") from None
        mu, sigma = values
        errors = np.sqrt(np.diag(covariance))
        if not (np.all(np.isfinite(errors)) and threshold[0] <= mu <= threshold[-1] and 0 < sigma < span):
            raise DataError(f"{name}: fit did not converge (mu {mu:.4g} mV, sigma {sigma:.4g} mV)")
        start = [mu, sigma]
        spread = binomial_spread(fraction_model(threshold, mu, sigma), strobes)

    return {"points": len(threshold), "mu_mv": float(mu), "mu_unc_mv": float(errors[0]),
            "sigma_mv": float(sigma), "sigma_unc_mv": float(errors[1])}


def fit_scan(scan):
    result = {"file": scan["file"], "charge_fc": scan["charge_fc"], "corner": scan["corner"]}
    result.update(fit(scan["threshold"], scan["strobes"], scan["hits"], scan["file"]))
    return result


def pair(low, high):
    """Gain, offset and ENC from the fits at the lowest and highest charge."""
    step = high["charge_fc"] - low["charge_fc"]
    if not step > 0:
        raise DataError(f"{high['file']}: charge {high['charge_fc']:g} fC is not above "
                        f"{low['charge_fc']:g} fC of {low['file']}")
    gain = (high["mu_mv"] - low["mu_mv"]) / step
    if not gain > 0:
        raise DataError(f"50% point falls from {low['mu_mv']:.4g} mV at {low['charge_fc']:g} fC to "
                        f"{high['mu_mv']:.4g} mV at {high['charge_fc']:g} fC (charges or polarity swapped?)")
    gain_unc = math.hypot(low["mu_unc_mv"], high["mu_unc_mv"]) / step
    offset = low["mu_mv"] - gain * low["charge_fc"]
    offset_unc = math.hypot(high["charge_fc"] * low["mu_unc_mv"], low["charge_fc"] * high["mu_unc_mv"]) / step

    enc_low = low["sigma_mv"] / gain * ELECTRONS_PER_FC
    enc_high = high["sigma_mv"] / gain * ELECTRONS_PER_FC
    enc = 0.5 * (enc_low + enc_high)
    sigma_unc = 0.5 * math.hypot(low["sigma_unc_mv"], high["sigma_unc_mv"])
    enc_unc = math.hypot(sigma_unc / gain * ELECTRONS_PER_FC, enc * gain_unc / gain)

    return {"charge_low_fc": low["charge_fc"], "charge_high_fc": high["charge_fc"],
            "gain_mv_fc": gain, "gain_unc_mv_fc": gain_unc, "offset_mv": offset, "offset_unc_mv": offset_unc,
            "enc_low_e": enc_low, "enc_high_e": enc_high, "enc_e": enc, "enc_unc_e": enc_unc}


def read_given(path):
    """Parameters the model was given: `name value` lines with gain_mv_fc, enc_e and optionally offset_mv."""
    values = {}
    for number, fields in read_lines(path):
        where = f"{path}:{number}"
        if len(fields) != 2:
            raise DataError(f"{where}: expected 'name value'")
        if fields[0] in values:
            raise DataError(f"{where}: {fields[0]} given twice")
        values[fields[0]] = parse_number(fields[1], where)
    for name in ("gain_mv_fc", "enc_e"):
        if name not in values:
            raise DataError(f"{path}: no {name}")
        if not values[name] > 0:
            raise DataError(f"{path}: {name} {values[name]:g} is not positive")
    return values


def deviations(summary, given):
    result = {"given_gain_mv_fc": given["gain_mv_fc"], "given_enc_e": given["enc_e"],
              "gain_err_pct": 100 * (summary["gain_mv_fc"] / given["gain_mv_fc"] - 1),
              "enc_err_pct": 100 * (summary["enc_e"] / given["enc_e"] - 1)}
    if "offset_mv" in given:
        result["given_offset_mv"] = given["offset_mv"]
        result["offset_err_mv"] = summary["offset_mv"] - given["offset_mv"]
    return result


def summarize(paths, given_path=None):
    """Fits of every scan, and the pair figures from the lowest and highest charge."""
    if len(paths) < 2:
        raise DataError("two scans at different charges are needed")
    scans = [read_scan(path) for path in paths]
    given = read_given(given_path) if given_path is not None else None

    charges = {}
    for scan in scans:
        if scan["charge_fc"] in charges:
            raise DataError(f"{scan['file']}: charge {scan['charge_fc']:g} fC is also that of "
                            f"{charges[scan['charge_fc']]}")
        charges[scan["charge_fc"]] = scan["file"]
    corners = sorted({scan["corner"] or "none" for scan in scans})
    if len(corners) > 1:
        raise DataError(f"scans come from different corners ({', '.join(corners)})")

    fits = [fit_scan(scan) for scan in scans]
    ordered = sorted(fits, key=lambda item: item["charge_fc"])
    summary = {"corner": scans[0]["corner"], "scans": fits}
    summary.update(pair(ordered[0], ordered[-1]))
    if given is not None:
        summary.update(deviations(summary, given))
    return summary


def worst(summaries, name):
    """The summary whose figure `name` is largest in magnitude; the first of equals wins."""
    if not summaries:
        raise DataError(f"no summaries to take the worst {name} from")
    for summary in summaries:
        if not isinstance(summary.get(name), (int, float)):
            raise DataError(f"summary of corner {summary.get('corner')} has no figure {name}")
    return max(summaries, key=lambda summary: abs(summary[name]))


def read_summary(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None
    except ValueError as error:
        raise DataError(f"{path}: not a summary ({error})") from None


def write_summary(path, summary):
    # written beside the target and renamed, so a reader never sees half a file
    temporary = f"{path}.part"
    try:
        with open(temporary, "w") as handle:
            json.dump(summary, handle, indent=1)
            handle.write("\n")
        os.replace(temporary, path)
    except OSError as error:
        if os.path.exists(temporary):
            os.remove(temporary)
        raise DataError(f"{path}: cannot write ({error.strerror})") from None


def figures(summary):
    lines = []
    for index, scan in enumerate(summary["scans"], start=1):
        for name in ("charge_fc", "mu_mv", "mu_unc_mv", "sigma_mv", "sigma_unc_mv"):
            lines.append((f"scan{index}_{name}", scan[name]))
    for name in ("gain_mv_fc", "gain_unc_mv_fc", "offset_mv", "offset_unc_mv", "enc_low_e", "enc_high_e",
                 "enc_e", "enc_unc_e", "gain_err_pct", "enc_err_pct", "offset_err_mv"):
        if name in summary:
            lines.append((name, summary[name]))
    return lines


def main(argv):
    parser = argparse.ArgumentParser(prog="scurve.py", description="Fit threshold scans and derive gain and ENC.")
    parser.add_argument("--out", help="summary file (JSON), written only when every scan is fitted")
    parser.add_argument("--given", help="file of 'name value' lines with the model's gain_mv_fc and enc_e")
    parser.add_argument("scans", nargs="+", help="scan files, at least two charges")
    options = parser.parse_args(argv[1:])

    try:
        summary = summarize(options.scans, options.given)
        if options.out:
            write_summary(options.out, summary)
    except DataError as error:
        # an old summary would pass for the result of this run
        if options.out and os.path.exists(options.out):
            os.remove(options.out)
        print(f"scurve.py: {error}", file=sys.stderr)
        return 1

    for name, value in figures(summary):
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
