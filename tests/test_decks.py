# ---------------------------------------------------------------------------
# test_decks.py  failure messages of the command benches
# ---------------------------------------------------------------------------

import pytest

import decks


def test_missing_controller_image_fails_at_once(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(decks, "IMAGE", tmp_path / "rect_cal.vvp")
    with pytest.raises(SystemExit) as stop:
        decks.command(lambda: decks.follow_run(tmp_path), "search")
    assert stop.value.code == 1
    message = capsys.readouterr().err
    assert "search failed: controller image" in message
    assert "is missing (make rtl)" in message
    assert not (tmp_path / "follow").exists()


def test_cosimulator_faults_void_a_run():
    log = "\n".join([
        "Circuit: merganser-rect whole circuit from field-on",
        "d_cosim: Unable to open input file build/rtl/rect_cal.vvp",
        "Doing analysis at TEMP = 27.000000",
    ])
    assert decks.log_faults(log) == ["d_cosim: Unable to open input file build/rtl/rect_cal.vvp"]


def test_clean_log_has_no_faults():
    assert decks.log_faults("Circuit: top\nNo. of Data Rows : 1200\n") == []


def test_levels_held_by_the_cells_are_left_out(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.subckt rect_core la lb vdc\n.ends rect_core\n.subckt rect_por vdc vss por_n\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    lines = decks.includes(tmp_path / "run").splitlines()
    included = [line.split()[1] for line in lines]
    assert not any(path.endswith("/rect_core.sp") for path in included)
    assert any(path.endswith("/rect_top.sp") for path in included)
    assert any(path.endswith("/rect_active_diode.sp") for path in included)


def test_image_path_survives_lowercasing(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    folder = tmp_path / "Run"
    decks.includes(folder)
    shell = (folder / "rect_cal_shell.sp").read_text()
    assert '"root/build/rtl/rect_cal.vvp"' in shell
    assert (folder / "root").resolve() == decks.ROOT
    decks.includes(folder)
    assert (folder / "root").resolve() == decks.ROOT
