import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest

import scurve
from scurve import DataError

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(os.path.dirname(HERE), "model", "scurve.py")
CASES = os.path.join(HERE, "cases", "scurve")

ELECTRONS_PER_FC = 6241.509


def fraction(threshold, mu, sigma):
    return np.array([0.5 * math.erfc((t - mu) / (math.sqrt(2) * sigma)) for t in threshold])


def write_scan(path, charge, threshold, strobes, hits, corner="tt"):
    with open(path, "w") as handle:
        handle.write(f"charge_fc {charge:g}\n")
        if corner is not None:
            handle.write(f"corner {corner}\n")
        for t, count, hit in zip(threshold, strobes, hits):
            handle.write(f"{t:.6g} {count} {hit}\n")
    return str(path)


def channel_scan(path, charge, gain, enc, offset, strobes=1000000, step=1.0, seed=None, corner="tt", label=None):
    """Scan of a channel with the given gain (mV/fC), ENC (e) and offset (mV): exact fractions
    rounded to the count, or binomial samples when a seed is given. The header says `label`
    in place of the charge when one is given."""
    mu = offset + gain * charge
    sigma = enc / ELECTRONS_PER_FC * gain
    threshold = np.arange(mu - 5 * sigma, mu + 5 * sigma, step)
    expected = fraction(threshold, mu, sigma)
    if seed is None:
        hits = np.rint(strobes * expected).astype(int)
    else:
        hits = np.random.default_rng(seed).binomial(strobes, expected)
    header = charge if label is None else label
    return write_scan(path, header, threshold, [strobes] * len(threshold), hits, corner)


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments)], capture_output=True, text=True)


def printed(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def assert_failed(result, out=None):
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("scurve.py: ")
    if out is not None:
        assert not os.path.exists(out)


# known answers

@pytest.mark.parametrize("gain, enc, offset, low, high", [
    (120.0, 800.0, -4.0, 1.0, 3.0),
    (60.0, 1500.0, 10.0, 0.5, 4.0),
])
def test_exact_fractions_known_answer(tmp_path, gain, enc, offset, low, high):
    first = channel_scan(tmp_path / "low.txt", low, gain, enc, offset)
    second = channel_scan(tmp_path / "high.txt", high, gain, enc, offset)
    summary = scurve.summarize([first, second])
    sigma = enc / ELECTRONS_PER_FC * gain
    assert summary["scans"][0]["mu_mv"] == pytest.approx(offset + gain * low, abs=0.01)
    assert summary["scans"][1]["mu_mv"] == pytest.approx(offset + gain * high, abs=0.01)
    assert summary["scans"][0]["sigma_mv"] == pytest.approx(sigma, rel=1e-3)
    assert summary["scans"][1]["sigma_mv"] == pytest.approx(sigma, rel=1e-3)
    assert summary["gain_mv_fc"] == pytest.approx(gain, rel=1e-3)
    assert summary["offset_mv"] == pytest.approx(offset, abs=0.05)
    assert summary["enc_low_e"] == pytest.approx(enc, rel=1e-3)
    assert summary["enc_high_e"] == pytest.approx(enc, rel=1e-3)
    assert summary["enc_e"] == pytest.approx(enc, rel=1e-3)
    assert summary["corner"] == "tt"


def test_each_scan_gives_its_own_enc(tmp_path):
    # the same gain with 600 e at the low charge and 1000 e at the high one
    first = channel_scan(tmp_path / "low.txt", 1.0, 120.0, 600.0, 0.0)
    second = channel_scan(tmp_path / "high.txt", 3.0, 120.0, 1000.0, 0.0)
    summary = scurve.summarize([first, second])
    assert summary["enc_low_e"] == pytest.approx(600.0, rel=1e-3)
    assert summary["enc_high_e"] == pytest.approx(1000.0, rel=1e-3)
    assert summary["enc_e"] == pytest.approx(800.0, rel=1e-3)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_binomial_samples_known_answer(tmp_path, seed):
    first = channel_scan(tmp_path / "low.txt", 1.0, 120.0, 800.0, -4.0, strobes=200, seed=seed)
    second = channel_scan(tmp_path / "high.txt", 3.0, 120.0, 800.0, -4.0, strobes=200, seed=seed + 100)
    summary = scurve.summarize([first, second])
    assert summary["gain_mv_fc"] == pytest.approx(120.0, rel=0.02)
    assert summary["enc_e"] == pytest.approx(800.0, rel=0.05)
    assert abs(summary["gain_mv_fc"] - 120.0) < 4 * summary["gain_unc_mv_fc"]
    assert abs(summary["enc_e"] - 800.0) < 4 * summary["enc_unc_e"]
    assert abs(summary["offset_mv"] + 4.0) < 4 * summary["offset_unc_mv"]


def test_uncertainties_match_the_scatter():
    # pulls of 200 fits of binomial samples: a factor of 2 in either uncertainty moves
    # their rms to 0.5 or 2
    threshold = np.arange(90.0, 150.0, 1.0)
    expected = fraction(threshold, 120.0, 6.0)
    generator = np.random.default_rng(7)
    pulls = []
    for _ in range(200):
        hits = generator.binomial(100, expected)
        result = scurve.fit(threshold, [100] * len(threshold), hits)
        pulls.append([(result["mu_mv"] - 120.0) / result["mu_unc_mv"],
                      (result["sigma_mv"] - 6.0) / result["sigma_unc_mv"]])
    spread = np.std(pulls, axis=0)
    assert 0.8 < spread[0] < 1.25
    assert 0.8 < spread[1] < 1.25
    assert abs(np.mean(pulls, axis=0)).max() < 0.3


def test_pair_uncertainties_match_the_scatter():
    # 120 mV/fC, 800 e (15.38 mV), offset -4 mV; scans at 1 and 3 fC with 100 and 400 strobes
    # a point, so that their uncertainties differ and a swap of the two shows
    generator = np.random.default_rng(11)
    sigma = 800.0 / ELECTRONS_PER_FC * 120.0
    scans = []
    for charge, strobes in ((1.0, 100), (3.0, 400)):
        mu = -4.0 + 120.0 * charge
        threshold = np.arange(mu - 5 * sigma, mu + 5 * sigma, 1.0)
        scans.append((charge, strobes, threshold, fraction(threshold, mu, sigma)))
    pulls = []
    for _ in range(150):
        fits = []
        for charge, strobes, threshold, expected in scans:
            result = scurve.fit(threshold, [strobes] * len(threshold), generator.binomial(strobes, expected))
            result.update(charge_fc=charge, file=f"{charge:g} fC")
            fits.append(result)
        figures = scurve.pair(*fits)
        pulls.append([(figures["gain_mv_fc"] - 120.0) / figures["gain_unc_mv_fc"],
                      (figures["offset_mv"] + 4.0) / figures["offset_unc_mv"],
                      (figures["enc_e"] - 800.0) / figures["enc_unc_e"]])
    spread = np.std(pulls, axis=0)
    assert np.all((spread > 0.75) & (spread < 1.3)), spread
    assert abs(np.mean(pulls, axis=0)).max() < 0.3


def test_written_case_known_answer():
    # 100 strobes a point, hits rounded from mu = 120 mV and sigma = 6 mV
    result = scurve.fit_scan(scurve.read_scan(os.path.join(CASES, "good.txt")))
    assert result["charge_fc"] == 1.0
    assert result["corner"] == "tt"
    assert result["points"] == 21
    assert result["mu_mv"] == pytest.approx(120.0, abs=0.1)
    assert result["sigma_mv"] == pytest.approx(6.0, rel=0.03)


def test_crossing_near_the_first_point():
    # the scan starts half a sigma below mu, so the 84% point lies outside it
    threshold = np.arange(117.0, 150.0, 0.5)
    hits = np.rint(1e6 * fraction(threshold, 120.0, 6.0)).astype(int)
    result = scurve.fit(threshold, [1000000] * len(threshold), hits)
    assert result["mu_mv"] == pytest.approx(120.0, abs=0.01)
    assert result["sigma_mv"] == pytest.approx(6.0, rel=1e-3)


def test_uneven_strobes_and_comments(tmp_path):
    threshold = np.arange(100.0, 141.0, 1.0)
    strobes = [400 if index % 2 else 1000000 for index in range(len(threshold))]
    hits = [round(count * value) for count, value in zip(strobes, fraction(threshold, 120.0, 6.0))]
    path = tmp_path / "scan.txt"
    lines = ["# threshold scan", "charge_fc 1.5", "", "# threshold_mv strobes hits"]
    lines += [f"{t:g} {count} {hit}" for t, count, hit in zip(threshold, strobes, hits)]
    path.write_text("\n".join(lines) + "\n")
    scan = scurve.read_scan(str(path))
    assert scan["charge_fc"] == 1.5
    assert scan["corner"] is None
    result = scurve.fit_scan(scan)
    assert result["mu_mv"] == pytest.approx(120.0, abs=0.02)
    assert result["sigma_mv"] == pytest.approx(6.0, rel=0.01)


# orders and signs

def test_input_order_does_not_matter(tmp_path):
    first = channel_scan(tmp_path / "low.txt", 1.0, 120.0, 800.0, -4.0)
    second = channel_scan(tmp_path / "high.txt", 3.0, 120.0, 800.0, -4.0)
    forward = scurve.summarize([first, second])
    backward = scurve.summarize([second, first])
    for name in ("gain_mv_fc", "offset_mv", "enc_low_e", "enc_high_e", "enc_e"):
        assert backward[name] == pytest.approx(forward[name], rel=1e-12)
    assert [scan["charge_fc"] for scan in backward["scans"]] == [3.0, 1.0]
    assert backward["charge_low_fc"] == 1.0 and backward["charge_high_fc"] == 3.0


def test_pair_takes_lowest_and_highest_charge(tmp_path):
    # the middle scan has a different gain, which must not enter
    paths = [channel_scan(tmp_path / "middle.txt", 2.0, 200.0, 800.0, -84.0),
             channel_scan(tmp_path / "high.txt", 3.0, 120.0, 800.0, -4.0),
             channel_scan(tmp_path / "low.txt", 1.0, 120.0, 800.0, -4.0)]
    summary = scurve.summarize(paths)
    assert summary["gain_mv_fc"] == pytest.approx(120.0, rel=1e-3)
    assert summary["charge_low_fc"] == 1.0 and summary["charge_high_fc"] == 3.0
    assert summary["scans"][0]["mu_mv"] == pytest.approx(316.0, abs=0.01)


def test_swapped_charges_fail(tmp_path):
    # each scan labelled with the other charge, so the 50% point falls with charge
    first = channel_scan(tmp_path / "low.txt", 1.0, 120.0, 800.0, -4.0, label=3.0)
    second = channel_scan(tmp_path / "high.txt", 3.0, 120.0, 800.0, -4.0, label=1.0)
    with pytest.raises(DataError, match="falls .* swapped"):
        scurve.summarize([first, second])
    out = tmp_path / "summary.json"
    result = run("--out", out, first, second)
    assert_failed(result, out)
    assert "swapped" in result.stderr


def test_rising_scan_fails(tmp_path):
    path = os.path.join(CASES, "rising.txt")
    with pytest.raises(DataError, match="rises with threshold"):
        scurve.fit_scan(scurve.read_scan(path))
    high = channel_scan(tmp_path / "high.txt", 3.0, 120.0, 800.0, -4.0)
    out = tmp_path / "summary.json"
    result = run("--out", out, path, high)
    assert_failed(result, out)
    assert "rises with threshold" in result.stderr


def test_falling_thresholds_fail():
    with pytest.raises(DataError, match="does not rise"):
        scurve.read_scan(os.path.join(CASES, "falling_thresholds.txt"))


# worst over corners

@pytest.mark.parametrize("values, expected", [
    ([-3.0, 2.0], -3.0),
    ([2.0, -3.0], -3.0),
    ([3.0, -2.0], 3.0),
    ([-2.0, 3.0], 3.0),
    ([1.0, 4.0, -0.5], 4.0),
    ([-0.5, 4.0, 1.0], 4.0),
])
def test_worst_takes_the_largest_magnitude(values, expected):
    summaries = [{"corner": f"corner{index}", "gain_err_pct": value} for index, value in enumerate(values)]
    picked = scurve.worst(summaries, "gain_err_pct")
    assert picked["gain_err_pct"] == expected
    assert picked["corner"] == f"corner{values.index(expected)}"


def test_worst_of_nothing_or_a_missing_figure_fails():
    with pytest.raises(DataError, match="no summaries"):
        scurve.worst([], "enc_err_pct")
    with pytest.raises(DataError, match="has no figure enc_err_pct"):
        scurve.worst([{"corner": "ss", "enc_err_pct": 1.0}, {"corner": "ff"}], "enc_err_pct")


def test_worst_over_written_summaries(tmp_path):
    paths = []
    for corner, gain in (("ss", 100.0), ("tt", 120.0), ("ff", 135.0)):
        low = channel_scan(tmp_path / f"{corner}_low.txt", 1.0, gain, 800.0, 0.0, corner=corner)
        high = channel_scan(tmp_path / f"{corner}_high.txt", 3.0, gain, 800.0, 0.0, corner=corner)
        given = tmp_path / "given.txt"
        given.write_text("gain_mv_fc 120\nenc_e 800\n")
        out = tmp_path / f"{corner}.json"
        assert run("--out", out, "--given", given, low, high).returncode == 0
        paths.append(out)
    summaries = [scurve.read_summary(str(path)) for path in paths]
    for order in (summaries, summaries[::-1]):
        picked = scurve.worst(order, "gain_err_pct")
        assert picked["corner"] == "ss"
        assert picked["gain_err_pct"] == pytest.approx(-16.667, abs=0.05)


# given parameters

def test_given_deviations(tmp_path):
    first = channel_scan(tmp_path / "low.txt", 1.0, 120.0, 800.0, -4.0)
    second = channel_scan(tmp_path / "high.txt", 3.0, 120.0, 800.0, -4.0)
    given = tmp_path / "given.txt"
    given.write_text("# parameters of the model\ngain_mv_fc 100\nenc_e 1600\ntpeak_ns 85\noffset_mv -5\n")
    summary = scurve.summarize([first, second], str(given))
    assert summary["gain_err_pct"] == pytest.approx(20.0, abs=0.1)
    assert summary["enc_err_pct"] == pytest.approx(-50.0, abs=0.1)
    assert summary["offset_err_mv"] == pytest.approx(1.0, abs=0.05)

    result = run("--given", given, first, second)
    assert result.returncode == 0
    figures = printed(result)
    assert figures["gain_err_pct"] == pytest.approx(20.0, abs=0.1)
    assert figures["enc_err_pct"] == pytest.approx(-50.0, abs=0.1)


@pytest.mark.parametrize("text, message", [
    ("gain_mv_fc 120\n", "no enc_e"),
    ("gain_mv_fc 120\nenc_e 8OO\n", "not a number"),
    ("gain_mv_fc 120\nenc_e 800 e\n", "expected 'name value'"),
    ("gain_mv_fc 120\nenc_e 800\ngain_mv_fc 121\n", "given twice"),
    ("gain_mv_fc 0\nenc_e 800\n", "not positive"),
])
def test_garbled_given_fails(tmp_path, text, message):
    first = channel_scan(tmp_path / "low.txt", 1.0, 120.0, 800.0, -4.0)
    second = channel_scan(tmp_path / "high.txt", 3.0, 120.0, 800.0, -4.0)
    given = tmp_path / "given.txt"
    given.write_text(text)
    with pytest.raises(DataError, match=message):
        scurve.summarize([first, second], str(given))
    out = tmp_path / "summary.json"
    result = run("--out", out, "--given", given, first, second)
    assert_failed(result, out)
    assert message in result.stderr


# command line

def test_script_prints_figures_and_writes_summary(tmp_path):
    first = channel_scan(tmp_path / "low.txt", 1.0, 120.0, 800.0, -4.0)
    second = channel_scan(tmp_path / "high.txt", 3.0, 120.0, 800.0, -4.0)
    out = tmp_path / "summary.json"
    result = run("--out", out, second, first)
    assert result.returncode == 0
    assert result.stderr == ""
    figures = printed(result)
    assert list(figures) == [
        "scan1_charge_fc", "scan1_mu_mv", "scan1_mu_unc_mv", "scan1_sigma_mv", "scan1_sigma_unc_mv",
        "scan2_charge_fc", "scan2_mu_mv", "scan2_mu_unc_mv", "scan2_sigma_mv", "scan2_sigma_unc_mv",
        "gain_mv_fc", "gain_unc_mv_fc", "offset_mv", "offset_unc_mv",
        "enc_low_e", "enc_high_e", "enc_e", "enc_unc_e"]
    assert figures["scan1_charge_fc"] == 3.0
    assert figures["scan1_mu_mv"] == pytest.approx(356.0, abs=0.01)
    assert figures["gain_mv_fc"] == pytest.approx(120.0, rel=1e-3)
    assert figures["offset_mv"] == pytest.approx(-4.0, abs=0.05)
    assert figures["enc_e"] == pytest.approx(800.0, rel=1e-3)

    summary = json.loads(out.read_text())
    assert summary["corner"] == "tt"
    assert summary["gain_mv_fc"] == pytest.approx(120.0, rel=1e-3)
    assert summary["enc_e"] == pytest.approx(800.0, rel=1e-3)
    assert [scan["file"] for scan in summary["scans"]] == [second, first]
    assert not os.path.exists(f"{out}.part")


def test_missing_scan_fails(tmp_path):
    high = channel_scan(tmp_path / "high.txt", 3.0, 120.0, 800.0, -4.0)
    absent = tmp_path / "absent.txt"
    with pytest.raises(DataError, match="cannot read"):
        scurve.summarize([str(absent), high])
    out = tmp_path / "summary.json"
    result = run("--out", out, absent, high)
    assert_failed(result, out)
    assert "cannot read" in result.stderr


BAD_CASES = [
    ("empty.txt", "empty file"),
    ("comments_only.txt", "empty file"),
    ("no_header.txt", "expected 'charge_fc VALUE'"),
    ("garbled_number.txt", "not a number: 1l8"),
    ("garbled_columns.txt", "2 fields"),
    ("hits_over_strobes.txt", "101 hits from 100 strobes"),
    ("negative_hits.txt", "hits is negative"),
    ("fractional_strobes.txt", "strobes is not an integer"),
    ("zero_strobes.txt", "no strobes"),
    ("negative_charge.txt", "negative charge"),
    ("falling_thresholds.txt", "does not rise"),
    ("too_few.txt", "2 points, the fit needs at least 3"),
    ("not_monotonic.txt", "not monotonic, hit fraction rises from 0.09 at 128 mV to 0.6 at 130 mV"),
    ("no_crossing.txt", "does not cross 50%"),
    ("rising.txt", "rises with threshold"),
    ("coarse.txt", "too coarse"),
]


@pytest.mark.parametrize("name, message", BAD_CASES)
def test_bad_scan_fails(name, message):
    with pytest.raises(DataError, match=message):
        scurve.fit_scan(scurve.read_scan(os.path.join(CASES, name)))


@pytest.mark.parametrize("name, message", BAD_CASES)
def test_bad_scan_fails_on_the_command_line(tmp_path, name, message):
    # a summary left by an earlier run must go too
    high = channel_scan(tmp_path / "high.txt", 3.0, 120.0, 800.0, -4.0)
    out = tmp_path / "summary.json"
    out.write_text("{}\n")
    result = run("--out", out, os.path.join(CASES, name), high)
    assert_failed(result, out)
    assert message in result.stderr


@pytest.mark.parametrize("threshold, strobes, hits, message", [
    ([1.0, 2.0, 3.0], [10, 10], [9, 5, 1], "differ in length"),
    ([1.0, 3.0, 2.0], [10, 10, 10], [9, 5, 1], "strictly rising"),
    ([1.0, float("nan"), 3.0], [10, 10, 10], [9, 5, 1], "strictly rising"),
    ([1.0, 2.0, 3.0], [10, 0, 10], [9, 0, 1], "strobes must be positive"),
    ([1.0, 2.0, 3.0], [10, 10, 10], [11, 5, 1], "hits between 0 and strobes"),
    ([1.0, 2.0, 3.0], [10, 10, 10], [9, -5, 1], "hits between 0 and strobes"),
])
def test_bad_points_fail(threshold, strobes, hits, message):
    with pytest.raises(DataError, match=message):
        scurve.fit(threshold, strobes, hits)


@pytest.mark.parametrize("build, message", [
    (lambda folder: [channel_scan(folder / "low.txt", 1.0, 120.0, 800.0, -4.0)], "two scans"),
    (lambda folder: [channel_scan(folder / "low.txt", 1.0, 120.0, 800.0, -4.0),
                     channel_scan(folder / "again.txt", 1.0, 120.0, 800.0, -4.0)], "also that of"),
    (lambda folder: [channel_scan(folder / "low.txt", 1.0, 120.0, 800.0, -4.0, corner="ss"),
                     channel_scan(folder / "high.txt", 3.0, 120.0, 800.0, -4.0, corner="ff")], "different corners"),
    (lambda folder: [channel_scan(folder / "low.txt", 1.0, 120.0, 800.0, -4.0, corner=None),
                     channel_scan(folder / "high.txt", 3.0, 120.0, 800.0, -4.0)], "different corners"),
])
def test_bad_set_of_scans_fails(tmp_path, build, message):
    paths = build(tmp_path)
    with pytest.raises(DataError, match=message):
        scurve.summarize(paths)
    out = tmp_path / "summary.json"
    result = run("--out", out, *paths)
    assert_failed(result, out)


@pytest.mark.parametrize("outcome", [
    RuntimeError("Optimal parameters not found: Number of calls to function has reached maxfev = 2000."),
    (np.array([500.0, 6.0]), np.eye(2)),
    (np.array([120.0, 6.0]), np.full((2, 2), np.inf)),
])
def test_fit_that_does_not_converge_fails(tmp_path, monkeypatch, capsys, outcome):
    def stand_in(*arguments, **options):
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    first = channel_scan(tmp_path / "low.txt", 1.0, 120.0, 800.0, -4.0)
    second = channel_scan(tmp_path / "high.txt", 3.0, 120.0, 800.0, -4.0)
    monkeypatch.setattr(scurve, "curve_fit", stand_in)
    with pytest.raises(DataError, match="fit did not converge"):
        scurve.summarize([first, second])
    out = tmp_path / "summary.json"
    assert scurve.main(["scurve.py", "--out", str(out), first, second]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "fit did not converge" in captured.err
    assert not out.exists()
