#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py  Icarus reset test and cocotb search test of rect_cal
# ---------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL_PATH = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
SEEDS = [1, 7, 1234]
DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]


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


def cell_models():
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / CELL_PATH
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def main():
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"])
        work.mkdir(parents=True, exist_ok=True)
        check(work)
    else:
        with tempfile.TemporaryDirectory(prefix="logic_") as folder:
            check(Path(folder))


def check(work):
    cells = cell_models()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")
    sources = [ROOT / "rtl/rect_cal.sv", ROOT / "bench/logic_reset_tb.sv"] + cells
    for source in sources:
        if not source.is_file():
            fail(f"missing {source}")

    unknown, wrong = reset_test(work, sources)
    failures = search_test(work, cells)

    print(f"unknown_outputs = {unknown}")
    print(f"wrong_reset_states = {wrong}")
    print(f"failures = {failures}")


# ---------------------------------------------------------------- reset test

def reset_test(work, sources):
    image = work / "logic_reset_tb.vvp"
    run(["iverilog", "-g2012"] + DEFINES + ["-s", "logic_reset_tb", "-o", str(image)]
        + [str(source) for source in sources], work)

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
    return unknown, wrong


# ---------------------------------------------------------------- search test

def search_test(work, cells):
    # cocotb is imported here, so that a missing install stops the bench
    # with a plain message.
    try:
        from cocotb_tools.check_results import get_results
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        fail(f"cocotb: {error}")
    model = ROOT / "model/rect_model.py"
    if not model.is_file():
        fail(f"missing {model}")

    build = work / "cocotb"
    result_file = build / "logic_search.json"
    results_xml = build / "results.xml"
    for stale in (result_file, results_xml):
        stale.unlink(missing_ok=True)
    # The runner hands this process's sys.path to the simulator's Python.
    # The project's root goes first even when PYTHONPATH already names it,
    # so that "model" is the package model/ and not the command bench
    # bench/model.py in the script's own folder.
    for folder in (ROOT / "bench", ROOT):
        while str(folder) in sys.path:
            sys.path.remove(str(folder))
        sys.path.insert(0, str(folder))
    runner = get_runner("icarus")
    try:
        runner.build(sources=[ROOT / "rtl/rect_cal.sv"] + cells, hdl_toplevel="rect_cal",
                     build_args=DEFINES, build_dir=build, timescale=("1ns", "1ps"),
                     always=True, log_file=build / "build.log")
        results = runner.test(test_module="logic_search", hdl_toplevel="rect_cal",
                              build_dir=build, test_dir=build, results_xml=str(results_xml),
                              seed=1, extra_env={"LOGIC_RESULT": str(result_file)},
                              log_file=build / "test.log")
        tests, errors = get_results(Path(results))
    except (RuntimeError, OSError, SystemExit) as error:
        fail(f"cocotb run: {error}, see {build}")
    if tests != 1 or errors:
        fail(f"cocotb ran {tests} tests with {errors} errors, see {build / 'test.log'}")
    if not result_file.is_file():
        fail(f"no result file {result_file}")

    result = json.loads(result_file.read_text())
    if result["checks"] < 100:
        fail(f"only {result['checks']} checks made")
    for failure in result["failures"]:
        print(f"logic: {failure}", file=sys.stderr)
    for case in result["cases"]:
        print(f"logic: {case['case']}: A {case['side_a']}, B {case['side_b']}, searched "
              f"{case['searched']}, ended {case['ended']}", file=sys.stderr)
    print(f"checks = {result['checks']}")
    print(f"cases = {len(result['cases'])}")
    return len(result["failures"])


if __name__ == "__main__":
    main()
