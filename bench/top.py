#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# top.py  whole circuit from field-on, in two fresh runs
# ---------------------------------------------------------------------------
# ngspice cannot load the controller's Icarus image twice in one process,
# so each run of the top deck is a process of its own.

import os
import pathlib
import sys

from decks import command, whole_circuit

from measure.waves import report

# The controller runs in Icarus and draws nothing here. Its power is the
# flow's estimate at the fast corner with default activity and a running
# clock (design notes 10.3), printed beside PCE and never counted in it.
CONTROLLER_ESTIMATE_UW = 0.28


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    figures, faults = whole_circuit(folder)
    for fault in faults:
        print(f"top: {fault}", file=sys.stderr)
    report({**figures, "controller_estimate_uw": CONTROLLER_ESTIMATE_UW})


if __name__ == "__main__":
    command(main, "top")
