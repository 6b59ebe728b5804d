#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow.py  stock OpenROAD flow of rect_cal and its figures
# ---------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
THREADS = 2
TIMEOUT_S = 3600

# The flow's make lvs fails as installed, so the run stops at finish and
# leaves LVS out.
TARGET = "finish"


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    return ROOT / "build/flow"


def run_flow(work):
    for variable in ("PDK_ROOT", "FLOW_HOME"):
        if not os.environ.get(variable):
            fail(f"{variable} is not set")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")
    if not CONFIG.is_file():
        fail(f"missing {CONFIG}")

    # fresh run folder
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}", TARGET]
    # A make that calls this script (make test runs its targets with -j3)
    # hands its job flags down through MAKEFLAGS. The stock flow's rules for
    # the floorplan's SDC copy assume one job: run in parallel, its make asks
    # for 2_1_floorplan.sdc before any rule has written it. So the flow runs
    # with none of the caller's make flags, one stage at a time, and each
    # tool takes THREADS threads.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    log = work / "make.log"
    try:
        with log.open("w") as stream:
            result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                    env=environment, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        fail(f"make: {error}")
    if result.returncode != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-30:])
        fail(f"make {TARGET} exited {result.returncode}, see {log}\n{tail}")


# ---------------------------------------------------------------- reports

def read_text(path):
    if not path.is_file():
        fail(f"missing report {path}")
    return path.read_text()


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        fail(f"{path}: {error}")


def metric(metrics, key, path):
    if key not in metrics:
        fail(f"no {key} in {path}")
    return metrics[key]


def section(text, title, path):
    match = re.search(rf"^== {title}\n(.*?)(?=^== |\Z)", text, re.MULTILINE | re.DOTALL)
    if match is None:
        fail(f"no section '{title}' in {path}")
    return match.group(1)


def worst_slack(text, title, path):
    slacks = [float(value) for value in
              re.findall(r"^\S+\s+(-?\d+\.\d+)\s*$", section(text, title, path), re.MULTILINE)]
    if not slacks:
        fail(f"no slack under '{title}' in {path}")
    return min(slacks)


def total_power(text, title, path):
    match = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", section(text, title, path), re.MULTILINE)
    if match is None:
        fail(f"no total power under '{title}' in {path}")
    return float(match.group(1))


def drc_count(path):
    text = read_text(path)
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def main():
    work = work_folder()
    run_flow(work)

    reports = work / "reports/sky130hd/rect_cal/base"
    logs = work / "logs/sky130hd/rect_cal/base"

    # routing DRC and antennas
    route_json = logs / "5_2_route.json"
    route = read_metrics(route_json)
    drc_errors = metric(route, "detailedroute__route__drc_errors", route_json)
    antenna_nets = metric(route, "detailedroute__antenna__violating__nets", route_json)
    drc_listed = drc_count(reports / "5_route_drc.rpt")
    if drc_listed != drc_errors:
        fail(f"5_route_drc.rpt lists {drc_listed} violations, the route metrics {drc_errors}")
    antenna_log = read_text(reports / "drt_antennas.log")
    if antenna_nets == 0 and re.search(r"violat", antenna_log, re.IGNORECASE):
        fail("drt_antennas.log reports violations that the route metrics do not count")

    # slack and power of each corner
    corner_path = reports / "6_corner_slack.rpt"
    corners = read_text(corner_path)
    setup_slack = worst_slack(corners, "setup slow", corner_path)
    hold_slack = worst_slack(corners, "hold fast", corner_path)
    power_fast = total_power(corners, "power fast", corner_path)
    power_slow = total_power(corners, "power slow", corner_path)

    # area
    final_json = logs / "6_report.json"
    final = read_metrics(final_json)
    cell_area = metric(final, "finish__design__instance__area__stdcell", final_json)
    core_area = metric(final, "finish__design__core__area", final_json)

    print(f"violations = {drc_errors + antenna_nets}")
    print(f"drc_violations = {drc_errors}")
    print(f"antenna_violations = {antenna_nets}")
    print(f"setup_slack_ns = {setup_slack:.4f}")
    print(f"hold_slack_ns = {hold_slack:.4f}")
    print(f"area_um2 = {cell_area:.1f}")
    print(f"core_area_um2 = {core_area:.1f}")
    print(f"power_uw = {power_fast * 1e6:.4f}")
    print(f"power_slow_uw = {power_slow * 1e6:.4f}")


if __name__ == "__main__":
    main()
