# ---------------------------------------------------------------------------
# waves.py  reader for ngspice wrdata tables
# ---------------------------------------------------------------------------

import math
import re

import numpy as np


class MeasureError(Exception):
    """A waveform or table that can't be measured."""


def _plain(name):
    match = re.fullmatch(r"[vi]\((.+)\)", name.strip().lower())
    return match.group(1) if match and name.lower().startswith("v(") else name.strip().lower()


def read_wrdata(path, required=(), minimum_rows=10):
    """Read a table written with wr_singlescale and wr_vecnames.

    Names are lower case; v(x) is also reachable as x, while i(x) keeps its
    form. A short, ragged or non-numeric table raises MeasureError.
    """
    try:
        with open(path) as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not lines:
        raise MeasureError(f"{path}: empty")

    header = [word.lower() for word in lines[0]]
    if header[0] != "time" or len(header) < 2:
        raise MeasureError(f"{path}: no header naming time and vectors")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, header has {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: not finite")
        rows.append(values)
    if len(rows) < minimum_rows:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {minimum_rows} needed")

    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")

    vectors = {}
    for column, name in enumerate(header):
        vectors[name] = table[:, column]
        vectors.setdefault(_plain(name), table[:, column])
    missing = [name for name in required if name.lower() not in vectors]
    if missing:
        raise MeasureError(f"{path}: missing vectors {', '.join(missing)}")
    return vectors


def report(figures, stream=None):
    """Print figures as 'name = value', one a line."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", file=stream)
