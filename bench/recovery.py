#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# recovery.py  field dip during operation, reset and fresh calibration
# ---------------------------------------------------------------------------

import os
import pathlib
import sys

from decks import IMAGE, command, follow_run, from_deck, run

from measure import recovery, top
from measure.waves import MeasureError, report

DIP_AT_US = 20
DIP_US = 3
FINISH_US = 44


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    induced, _, _ = follow_run(folder)
    if not IMAGE.is_file():
        raise MeasureError(f"controller image {IMAGE} is missing (make rtl)")
    run(folder / "dip", from_deck(folder / "dip", "bench/top.sp",
                                  {"follow": 0, "induced": induced, "finish": f"{FINISH_US}u",
                                   "dip_at": f"{DIP_AT_US}u", "dip_us": DIP_US}))
    figures = recovery.measure(folder / "dip" / "top.dat", DIP_AT_US * 1e-6)
    settled, faults = top.measure(folder / "dip" / "top.dat")
    for fault in faults:
        print(f"recovery: after the dip: {fault}", file=sys.stderr)
    figures.update({"induced_v": induced, "ok_after": settled["ok"]})
    for name in ("vdc_mean_v", "pce_pct", "code_a", "code_b"):
        if name in settled:
            figures[f"{name}_after"] = settled[name]
    report(figures)


if __name__ == "__main__":
    command(main, "recovery")
