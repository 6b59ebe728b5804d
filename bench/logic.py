#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py  Icarus reset test of the calibration controller
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
SOURCES = [
    ROOT / "rtl/rect_cal.sv",
    ROOT / "bench/logic_reset_tb.sv",
    CELL_VERILOG / "primitives.v",
    CELL_VERILOG / "sky130_fd_sc_hd.v",
]
SEEDS = [1, 7, 1234]


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, work):
    try:
        result = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"{command[0]}: {error}")
    if result.returncode != 0:
        fail(f"{' '.join(command)} exited {result.returncode}\n{result.stdout}{result.stderr}")
    return result.stdout


def main():
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"])
        work.mkdir(parents=True, exist_ok=True)
        check(work)
    else:
        with tempfile.TemporaryDirectory(prefix="logic_") as folder:
            check(Path(folder))


def check(work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")
    for source in SOURCES:
        if not source.is_file():
            fail(f"missing {source}")

    # compile
    image = work / "logic_reset_tb.vvp"
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "logic_reset_tb",
         "-o", str(image)] + [str(source) for source in SOURCES], work)

    # simulate, one run a seed
    unknown = 0
    wrong = 0
    for seed in SEEDS:
        log = run(["vvp", "-n", str(image), f"+seed={seed}"], work)
        (work / f"logic_reset_{seed}.log").write_text(log)
        found = {}
        for key in ("samples", "completed", "unknown", "wrong"):
            match = re.search(rf"^{key} (\d+)$", log, re.MULTILINE)
            if match is None:
                fail(f"seed {seed}: no '{key}' line in the simulation output")
            found[key] = int(match.group(1))
        if found["samples"] < 300:
            fail(f"seed {seed}: only {found['samples']} samples checked")
        if found["completed"] != 3:
            fail(f"seed {seed}: {found['completed']} of 3 calibrations ended")
        unknown += found["unknown"]
        wrong += found["wrong"]

    print(f"unknown_outputs = {unknown}")
    print(f"wrong_reset_states = {wrong}")


if __name__ == "__main__":
    main()
