# ---------------------------------------------------------------------------
# decks.py  own ngspice runs of the command benches
# ---------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import top  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

IMAGE = ROOT / "build/rtl/rect_cal.vvp"

# d_cosim goes on with a dead controller after these, and a later run of
# the same kind can then wait with no CPU use until the bench times out.
COSIM_FAULTS = ("Unable to open input file", "mismatched XSPICE/co-simulator")

KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LEVELS = ["circuit/rect_active_diode.sp", "circuit/rect_core.sp", "circuit/rect_cal_shell.sp",
          "circuit/rect_top.sp", "bench/reader.sp"]


def defined(path):
    """Names of the subcircuits that a netlist defines."""
    return {line.split()[1].lower() for line in pathlib.Path(path).read_text().splitlines()
            if line.lower().startswith(".subckt")}


def includes(folder, levels=LEVELS):
    """Include lines for the corner, the cells and the levels above them.

    The levels are copied into the run folder with $ROOT filled in, so
    that d_cosim finds the image. A level that the cells' netlist already
    holds, such as a drawn core's extraction, is left out.

    ngspice lowercases the image path in the d_cosim model, so a clone
    under a folder such as /tmp/tmp.AbCd would lose its image. $ROOT is
    therefore the link "root" in the run folder, where ngspice runs.
    """
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "root"
    if link.is_symlink():
        link.unlink()
    link.symlink_to(ROOT, target_is_directory=True)
    netlist = os.environ["SIGNOFF_NETLIST"]
    cells = defined(netlist)
    lines = [f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}", f".include {KIT_CELLS}"]
    for name in levels:
        text = (ROOT / name).read_text().replace("$ROOT", link.name)
        copy = folder / pathlib.Path(name).name
        copy.write_text(text)
        if defined(copy) & cells:
            continue
        lines.append(f".include {copy}")
    return "\n".join(lines)


def from_deck(folder, deck, params, levels=LEVELS):
    """A project deck with the run's includes in place of its own, and the
    given params set ahead of it."""
    text = (ROOT / deck).read_text().splitlines()
    lines = [text[0], includes(folder, levels)]
    for line in text[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1] in LEVELS + [KIT_CELLS]:
            continue
        if len(words) >= 4 and words[0].lower() == ".param" and words[1] in params:
            line = f".param {words[1]} = {params[words[1]]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def log_faults(output):
    """Lines of an ngspice log that void the run."""
    return [line for line in output.splitlines()
            if line.lower().startswith("error") or any(fault in line for fault in COSIM_FAULTS)]


def run(folder, text):
    """Run one deck in its own folder and process, one thread."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / "run.log").read_text()
    errors = log_faults(output)
    if result.returncode != 0 or errors:
        raise MeasureError(f"{folder}: ngspice failed ({errors[:1] or result.returncode})")
    return output


def command(main, label):
    """Run a command bench's main, failing with a message that names it."""
    try:
        main()
    except (MeasureError, KeyError) as error:
        print(f"{label} failed: {error}", file=sys.stderr)
        sys.exit(1)


def printed(output, name):
    """The one value a run printed as 'name = value'."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", output, re.M)
    if len(found) != 1:
        raise MeasureError(f"the run printed {len(found)} values of {name}")
    return float(found[0])


# ---------------------------------------------------------------- whole circuit

FOLLOW_US = 24
HELD_US = 27
SETTLE_US = 4

# The follow run ends once the field loop has taken up the searched codes,
# and the induced voltage is its mean over the last cycles.
FOLLOW_SETTLE_US = 4
FOLLOW_AVERAGE_US = 1.5


def follow_run(folder):
    """First run: the field follows the controller that holds vdc at 1.5 V.
    Returns the induced voltage it settled at and the run's own figures."""
    if not IMAGE.is_file():
        raise MeasureError(f"controller image {IMAGE} is missing (make rtl)")
    output = run(folder / "follow", from_deck(folder / "follow", "bench/top.sp",
                                              {"follow": 1, "finish": f"{FOLLOW_US}u",
                                               "settle_us": FOLLOW_SETTLE_US,
                                               "average_us": FOLLOW_AVERAGE_US}))
    induced = printed(output, "induced_v")
    if induced < 0.05:
        raise MeasureError(f"the first run found an induced voltage of {induced:.3g} V")
    figures, faults = top.measure(folder / "follow" / "top.dat")
    return induced, figures, faults


def held_run(folder, induced, settle_us=SETTLE_US):
    """Second run: an empty store and the induced voltage held from field-on.
    It ends settle_us after the calibration, or at HELD_US."""
    if not IMAGE.is_file():
        raise MeasureError(f"controller image {IMAGE} is missing (make rtl)")
    run(folder / "held", from_deck(folder / "held", "bench/top.sp",
                                   {"follow": 0, "induced": induced, "finish": f"{HELD_US}u",
                                    "settle_us": settle_us}))
    figures, faults = top.measure(folder / "held" / "top.dat")
    return {"induced_v": induced, **figures}, faults


def whole_circuit(folder):
    """The follow run and then the held run, whose figures stand."""
    induced, _, _ = follow_run(folder)
    return held_run(folder, induced)
