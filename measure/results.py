# ---------------------------------------------------------------------------
# results.py  worst-corner table from a signoff run
# ---------------------------------------------------------------------------

import csv
import math
import sys
import tomllib

from .waves import MeasureError

COLUMNS = ["row", "where", "value", "unit", "netlist"]


def worst(values, minimum=None, maximum=None):
    """The (value, where) pair with the least margin to the row's limits."""
    if not values:
        raise MeasureError("no values to pick from")
    if minimum is None and maximum is None:
        raise MeasureError("a row needs a limit")

    def margin(pair):
        value = pair[0]
        sides = []
        if minimum is not None:
            sides.append(value - minimum)
        if maximum is not None:
            sides.append(maximum - value)
        return min(sides)

    return min(values, key=margin)


def number(text, where):
    """A finite number, or a MeasureError that names where the text came from."""
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {text!r} is not finite")
    return value


def read_values(path):
    """Rows of a signoff values.csv, grouped by row name."""
    try:
        with open(path, newline="") as stream:
            table = list(csv.reader(stream))
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not table or table[0] != COLUMNS:
        raise MeasureError(f"{path}: header is not {','.join(COLUMNS)}")
    rows = {}
    for line, fields in enumerate(table[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise MeasureError(f"{path}:{line}: {len(fields)} fields")
        name, where, value, unit, netlist = fields
        rows.setdefault(name, []).append((number(value, f"{path}:{line}"), where, unit, netlist))
    return rows


def read_limits(paths):
    """Rows of the given configurations, in order, by name."""
    rows = {}
    for path in paths:
        try:
            with open(path, "rb") as stream:
                rows.update({row["name"]: row for row in tomllib.load(stream).get("spec", [])})
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MeasureError(f"{path}: {error}") from None
    return rows


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}{unit}")
    return " and ".join(parts)


def table(values_path, limits_paths, run_name):
    values = read_values(values_path)
    lines = [
        f"| row | limit | worst | where | netlist | status |",
        "|---|---|---|---|---|---|",
    ]
    for name, row in read_limits(limits_paths).items():
        found = values.get(name)
        if not found:
            lines.append(f"| {name} | {limit_text(row)} | not measured | | | open |")
            continue
        value, where, unit, netlist = worst(found, row.get("min"), row.get("max"))[:4]
        inside = (row.get("min", -math.inf) <= value <= row.get("max", math.inf))
        status = "met" if inside else "unmet"
        # A row held to the extracted layout stays open while its figure
        # comes from the schematic.
        if "extracted" in row.get("about", "") and netlist != "layout":
            status = f"{status} on the {netlist}, extracted open"
        if row.get("stretch"):
            status += " (stretch)"
        lines.append(f"| {name} | {limit_text(row)} | {value:.4g} {unit} | {where} | {netlist} | {status} |")
    lines.append("")
    lines.append(f"Figures from {run_name}.")
    return "\n".join(lines)


def main(argv):
    if len(argv) < 4:
        print("usage: python3 -m measure.results VALUES_CSV RUN_NAME CONFIG_TOML...", file=sys.stderr)
        return 2
    try:
        print(table(argv[1], argv[3:], argv[2]))
    except MeasureError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
