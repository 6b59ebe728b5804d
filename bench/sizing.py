#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sizing.py  gm/ID and inverter delay tables at one corner
# ---------------------------------------------------------------------------

import csv
import math
import os
import pathlib
import sys

import numpy as np

from decks import KIT_CELLS, command, printed, run

from measure.waves import MeasureError, report

# ---------------------------------------------------------------- devices
# The lengths that circuit/ uses, at 1 um width so that ID/W reads directly.
DEVICES = [
    ("nfet_01v8", "n", [0.15, 0.5, 1, 2, 4]),
    ("nfet_01v8_lvt", "n", [0.15]),
    ("pfet_01v8", "p", [0.15, 0.5, 1, 20]),
    ("pfet_01v8_lvt", "p", [1, 2, 4, 8]),
]
WIDTH_UM = 1.0
STEP_V = 0.01
FANOUTS = [1, 2, 4, 8]
PARAMETERS = ("id", "gm", "gds", "cgg")


def name(device, length):
    return f"{device}_l{length:g}".replace(".", "p")


def probe(instance, device, parameter):
    return f"@m.{instance}.msky130_fd_pr__{device}[{parameter}]"


def gmid_deck(vdd):
    """Every device at |VDS| = vdd/2, VGS swept from 0 to vdd."""
    lines = ["sizing testbench: gm/ID sweep", f".include {os.environ['SIGNOFF_HEADER']}",
             f"vsupply vdd 0 {vdd}", f"vdrain_n dn 0 {vdd / 2}", f"vdrain_p dp 0 {vdd / 2}",
             "vgate g 0 0", "bgate_p gp 0 v = v(vdd) - v(g)"]
    saves, writes = [], []
    for device, kind, lengths in DEVICES:
        for length in lengths:
            instance = "x" + name(device, length)
            if kind == "n":
                lines.append(f"{instance} dn g 0 0 sky130_fd_pr__{device} w={WIDTH_UM} l={length} nf=1")
            else:
                lines.append(f"{instance} dp gp vdd vdd sky130_fd_pr__{device} w={WIDTH_UM} l={length} nf=1")
            probes = [probe(instance, device, parameter) for parameter in PARAMETERS]
            saves.extend(probes)
            writes.append(f"wrdata {name(device, length)}.dat " + " ".join(probes))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(g) " + " ".join(saves), f"dc vgate 0 {vdd} {STEP_V}", *writes, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_deck(vdd):
    """kit inv_1 driving each fanout of inv_1, fed by an inv_1 for a real edge."""
    lines = ["sizing testbench: inverter delay against fanout", f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {KIT_CELLS}", f"vsupply vdd 0 {vdd}",
             f"vin source 0 pulse(0 {vdd} 1n 100p 100p 4n 10n)",
             "xfeed source 0 0 vdd vdd in sky130_fd_sc_hd__inv_1"]
    measures = []
    for fanout in FANOUTS:
        lines.append(f"xdut{fanout} in 0 0 vdd vdd out{fanout} sky130_fd_sc_hd__inv_1")
        lines += [f"xload{fanout}_{index} out{fanout} 0 0 vdd vdd open{fanout}_{index} sky130_fd_sc_hd__inv_1"
                  for index in range(fanout)]
        half = vdd / 2
        measures += [f"meas tran rise{fanout} trig v(in) val={half} fall=2 targ v(out{fanout}) val={half} rise=2",
                     f"meas tran fall{fanout} trig v(in) val={half} rise=2 targ v(out{fanout}) val={half} fall=2",
                     f"let delay{fanout} = 0.5e12 * (rise{fanout} + fall{fanout})",
                     f'echo "delay{fanout}_ps = $&delay{fanout}"']
    lines += [".control", "set num_threads=1", "tran 5p 22n", *measures, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def gmid_table(path, device, kind):
    """Derived figures of one device against VGS."""
    try:
        with open(path) as stream:
            columns = stream.readline().lower().split()
            values = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if values.shape[1] != len(columns) or len(values) < 10 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: short, ragged or not finite")
    vectors = dict(zip(columns, values.T))
    gate = values[:, 0]
    found = {}
    for parameter in PARAMETERS:
        match = [column for column in columns if column.endswith(f"[{parameter}]")]
        if len(match) != 1:
            raise MeasureError(f"{path.name}: no single column for {parameter}")
        found[parameter] = np.abs(vectors[match[0]])
    current, gm, gds, cgg = found["id"], found["gm"], found["gds"], found["cgg"]
    if np.any(cgg <= 0) or np.any(gds <= 0) or current[-1] <= 0:
        raise MeasureError(f"{path.name}: a capacitance, output conductance or current is not positive")
    rows = []
    for index in range(1, len(gate)):
        rows.append({"vgs_v": gate[index], "id_a": current[index],
                     "gm_id_per_v": gm[index] / current[index],
                     "id_w_a_per_um": current[index] / WIDTH_UM,
                     "gm_gds": gm[index] / gds[index],
                     "ft_ghz": gm[index] / (2 * math.pi * cgg[index]) * 1e-9})
    return rows


def collect(run_folder, target, label):
    """Copy each corner's tables out of a signoff sim run into target, each
    under a line that names its generator and run."""
    sources = sorted(pathlib.Path(run_folder).glob("spec/sizing/*/*.csv"))
    if not sources:
        raise MeasureError(f"{run_folder}: no sizing tables")
    target = pathlib.Path(target)
    target.mkdir(parents=True, exist_ok=True)
    for source in sources:
        corner = source.parent.name
        text = source.read_text()
        header = f"# generated by bench/sizing.py at {corner} ({label}); do not edit\n"
        (target / f"{source.stem}_{corner}.csv").write_text(header + text)
    print(f"sizing: {len(sources)} tables written to {target}")


def main():
    if len(sys.argv) == 5 and sys.argv[1] == "--collect":
        collect(*sys.argv[2:])
        return
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    run(folder / "gmid", gmid_deck(vdd))
    figures = {}
    for device, kind, lengths in DEVICES:
        for length in lengths:
            label = name(device, length)
            rows = gmid_table(folder / "gmid" / f"{label}.dat", device, kind)
            with open(folder / f"gmid_{label}.csv", "w", newline="") as stream:
                writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
                writer.writeheader()
                writer.writerows({key: f"{value:.4g}" for key, value in row.items()} for row in rows)
            # gm/ID at the middle of the sweep, as a check that the run is sane
            middle = rows[len(rows) // 2]
            figures[f"{label}_gm_id_mid"] = middle["gm_id_per_v"]

    output = run(folder / "delay", delay_deck(vdd))
    with open(folder / "inverter_delay.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["fanout", "delay_ps"])
        for fanout in FANOUTS:
            delay = printed(output, f"delay{fanout}_ps")
            if not 0 < delay < 1e4:
                raise MeasureError(f"inverter delay at fanout {fanout} not measured")
            writer.writerow([fanout, f"{delay:.2f}"])
            figures[f"inv_fo{fanout}_ps"] = delay
    report(figures)


if __name__ == "__main__":
    command(main, "sizing")
