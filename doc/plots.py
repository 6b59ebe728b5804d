#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py  writes the datasheet's PNG plots from signoff runs
# ---------------------------------------------------------------------------

import argparse
import csv
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.sweep import decode  # noqa: E402
from measure.top import logic_level  # noqa: E402
from measure.waves import MeasureError, read_wrdata  # noqa: E402

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CODES = range(16)
SIDES = ("a", "b")
WIDTH_IN = 5.6
DPI = 100

plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.0})


# ---------------------------------------------------------------- inputs

def bench_folder(run, bench, corner):
    folder = pathlib.Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run folder (signoff sim ... {bench} --corner {corner} --out {run})")
    return folder


def printed(path):
    """Figures that a bench printed as 'name = value'."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def sweep_curves(folder):
    figures = printed(folder / "post.log")
    names = [f"pce{code}_pct" for code in CODES]
    names += [f"reverse_{side}{code}_pct" for side in SIDES for code in CODES]
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{folder / 'post.log'}: missing {', '.join(missing[:4])}"
                           + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    pce = np.array([figures[f"pce{code}_pct"] for code in CODES])
    reverse = {side: np.array([figures[f"reverse_{side}{code}_pct"] for code in CODES]) for side in SIDES}
    return pce, reverse


def model_curves(path):
    """Per-code PCE and reverse charge from the model's CSV: a code column
    and the first columns whose names begin with pce and reverse."""
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            rows = list(reader)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    columns = [name.strip().lower() for name in reader.fieldnames or []]
    pce_column = next((name for name in columns if name.startswith("pce")), None)
    reverse_column = next((name for name in columns if name.startswith("reverse")), None)
    if "code" not in columns or pce_column is None or reverse_column is None:
        raise MeasureError(f"{path}: needs columns code, pce... and reverse...; has {', '.join(columns) or 'none'}")
    table = []
    for number, row in enumerate(rows, start=2):
        row = {name.strip().lower(): value for name, value in row.items()}
        try:
            table.append((int(row["code"]), float(row[pce_column]), float(row[reverse_column])))
        except (TypeError, ValueError):
            raise MeasureError(f"{path}:{number}: not a number") from None
    table.sort()
    codes = [code for code, _, _ in table]
    if codes != list(CODES):
        raise MeasureError(f"{path}: codes {codes}, not 0 to 15")
    return np.array([pce for _, pce, _ in table]), np.array([reverse for _, _, reverse in table])


def dc_table(path, required):
    """An ngspice wrdata table of a DC sweep, by column name."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            values = np.loadtxt(stream, ndmin=2)
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if values.shape[1] != len(header) or len(values) < 10:
        raise MeasureError(f"{path}: {values.shape[1]} columns under a header of {len(header)}, {len(values)} rows")
    missing = [name for name in required if name not in header]
    if missing:
        raise MeasureError(f"{path}: missing columns {', '.join(missing)}")
    return {name: values[:, column] for column, name in enumerate(header)}


# ---------------------------------------------------------------- plots

def save(figure, path):
    figure.savefig(path, dpi=DPI, metadata={"Software": None, "Description": "written by doc/plots.py"})
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def sweep_plot(run, corner, model, path):
    pce, reverse = sweep_curves(bench_folder(run, "sweep", corner))
    modelled = model_curves(model) if model else None
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, 4.2), layout="constrained")
    upper.plot(CODES, pce, "o-", markersize=3, label="transistors, both sides at the code")
    lower.plot(CODES, reverse["a"], "o-", markersize=3, label="transistors, side A")
    lower.plot(CODES, reverse["b"], "s-", markersize=3, label="transistors, side B")
    if modelled is not None:
        upper.plot(CODES, modelled[0], "--", color="black", label="model")
        lower.plot(CODES, modelled[1], "--", color="black", label="model")
    upper.set_ylabel("PCE (%)")
    lower.set_ylabel("reverse charge (%)")
    lower.set_xlabel("trim code")
    lower.set_xticks(list(CODES))
    upper.set_title(f"Code sweep at {corner}", fontsize=9)
    upper.legend(loc="lower right")
    lower.legend(loc="upper right")
    save(figure, path)


def startup_plot(run, corner, path):
    names = ["vdc", "por_n", "cal_done", "latch_en"] + [f"code_{side}{bit}" for side in SIDES for bit in range(4)]
    vectors = read_wrdata(bench_folder(run, "top", corner) / "held" / "top.dat", required=names)
    time, vdc = vectors["time"] * 1e6, vectors["vdc"]
    defined = vdc > 0.5
    figure, (supply, logic, codes) = plt.subplots(3, 1, sharex=True, figsize=(WIDTH_IN, 5.0),
                                                  height_ratios=[2, 1.4, 1.4], layout="constrained")
    supply.plot(time, vdc, color="tab:blue")
    supply.set_ylabel("vdc (V)")
    supply.set_title(f"Whole circuit from field-on at {corner}, held field", fontsize=9)

    lanes = ["por_n", "cal_done", "latch_en"]
    for lane, name in enumerate(lanes):
        high = (logic_level(vectors[name], vdc) > 0).astype(float)
        logic.plot(time, 1.5 * lane + high, drawstyle="steps-post", color="tab:green")
    logic.set_yticks([1.5 * lane + 0.5 for lane in range(len(lanes))], lanes)
    logic.set_ylim(-0.3, 1.5 * len(lanes) - 0.2)
    logic.grid(False, axis="y")
    logic.set_ylabel("logic (high above vdc/2)")

    for side, style in zip(SIDES, ("-", "--")):
        code = decode(vectors, side, vdc).astype(float)
        code[~defined] = np.nan
        codes.plot(time, code, style, drawstyle="steps-post", label=f"code_{side}")
    codes.set_ylim(-0.5, 15.5)
    codes.set_yticks([0, 4, 8, 12, 15])
    codes.set_ylabel("trim code")
    codes.set_xlabel("time from field-on (us)")
    codes.legend(loc="lower right")
    save(figure, path)


def clamp_plot(run, corner, path):
    table = dc_table(bench_folder(run, "clamp", corner) / "clamp_dc.dat", ["v(vdc1)", "ish"])
    vdc, shunt = table["v(vdc1)"], table["ish"] * 1e6
    shown = shunt > 1e-6
    if not np.any(shown) or shunt.max() < 2000:
        raise MeasureError("the clamp's DC sweep does not reach 2 mA of shunt current")
    figure, (full, near) = plt.subplots(1, 2, figsize=(WIDTH_IN, 3.0), layout="constrained")
    full.semilogy(vdc[shown], shunt[shown], color="tab:blue")
    full.set_xlabel("vdc (V)")
    full.set_ylabel("shunt current (uA)")
    full.set_title("whole sweep", fontsize=9)

    inside = vdc > 1.85
    near.plot(vdc[inside], shunt[inside] / 1000, color="tab:blue")
    for level in (2.0, 2000.0):
        crossing = float(np.interp(level, shunt, vdc))
        near.plot(crossing, level / 1000, "o", markersize=4, color="black")
        label = f"{level / 1000:g} mA" if level >= 1000 else f"{level:g} uA"
        near.annotate(f"{label} at {crossing:.3f} V", (crossing, level / 1000), textcoords="offset points",
                      xytext=(6, -3))
    for axes in (full, near):
        axes.axvline(1.95, color="tab:red", linestyle="--", linewidth=0.8, label="1.95 V limit")
    near.set_xlim(right=1.96)
    near.set_xlabel("vdc (V)")
    near.set_ylabel("shunt current (mA)")
    near.set_title("above 1.85 V", fontsize=9)
    near.legend(loc="center right")
    figure.suptitle(f"Clamp DC sweep at {corner}, current forced into vdc with 15 kOhm load", fontsize=9)
    save(figure, path)


def main(argv):
    parser = argparse.ArgumentParser(description="Write the datasheet's PNG plots from signoff run folders.")
    parser.add_argument("--run", help="run folder holding every bench, as signoff run leaves it")
    parser.add_argument("--sweep", help="run folder of the sweep bench")
    parser.add_argument("--top", help="run folder of the top bench")
    parser.add_argument("--clamp", help="run folder of the clamp bench")
    parser.add_argument("--model", help="CSV of the model's PCE and reverse charge per code (left out if not given)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args(argv[1:])
    folders = {bench: getattr(arguments, bench) or arguments.run for bench in ("sweep", "top", "clamp")}
    missing = [bench for bench, folder in folders.items() if not folder]
    if missing:
        parser.error(f"no run folder for {', '.join(missing)} (--run or --{missing[0]})")
    out = pathlib.Path(arguments.out)
    try:
        for bench, folder in folders.items():
            bench_folder(folder, bench, arguments.corner)
        sweep_plot(folders["sweep"], arguments.corner, arguments.model, out / f"sweep_{arguments.corner}.png")
        startup_plot(folders["top"], arguments.corner, out / f"startup_{arguments.corner}.png")
        clamp_plot(folders["clamp"], arguments.corner, out / f"clamp_{arguments.corner}.png")
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
