#!/usr/bin/env python3
"""Undershoot of the low-gain bench's 6 fC run (lowgain_6fc.txt), as the pulse bench takes it at 4 fC."""

import os
import sys

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pulse  # noqa: E402
from wrdata import DataError, read, run_post  # noqa: E402

CHARGE_FC = 6.0


def from_folder(folder):
    path = os.path.join(folder, "lowgain_6fc.txt")
    time, vectors = read(path, [pulse.SHAPER, pulse.HIT, pulse.SUPPLY])
    pulse.check_time(path, time)
    figures = pulse.large_figures(time, vectors, CHARGE_FC)
    return {
        "undershoot_6fc_pct": figures["undershoot_pct"],
        "undershoot_6fc_mv": figures["undershoot_mv"],
        "tail_6fc_1us_pct": figures["tail_1us_pct"],
    }


def main(argv):
    return run_post(argv, "lowgain.py", from_folder)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
