"""Reader for ngspice wrdata files written with wr_singlescale and wr_vecnames."""

import math
import os
import sys


class DataError(Exception):
    pass


def read(path, names):
    """Return the scale and the named vectors of a wrdata file.

    A complex vector takes two columns (real, imaginary) under one name and comes back as
    complex numbers; a real vector takes one column.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) < 3:
        raise DataError(f"{path}: fewer than two data rows")

    header = lines[0]
    columns = {}
    for index, name in enumerate(header[1:], start=1):
        columns.setdefault(name, []).append(index)
    for name in names:
        if name not in columns:
            raise DataError(f"{path}: no column named {name} (has {' '.join(header)})")
        if len(columns[name]) > 2:
            raise DataError(f"{path}: column {name} appears {len(columns[name])} times")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise DataError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}:{number}: value is not finite")
        rows.append(values)

    scale = [row[0] for row in rows]
    vectors = {}
    for name in names:
        where = columns[name]
        if len(where) == 2:
            vectors[name] = [complex(row[where[0]], row[where[1]]) for row in rows]
        else:
            vectors[name] = [row[where[0]] for row in rows]
    return scale, vectors


def run_post(argv, script, from_folder):
    """Print a bench's figures from its run folder (argv[1] or SIGNOFF_DIR); 1 on a data error."""
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = from_folder(folder)
    except DataError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0
