# ---------------------------------------------------------------------------
# test_datasheet.py  known-answer tests of the datasheet tables
# ---------------------------------------------------------------------------

import json

import pytest

from measure import datasheet
from measure.waves import MeasureError

CASES = __import__("pathlib").Path(__file__).parent / "cases"

LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "ss_cold"
[[corner]]
name = "ff_hot"

[[spec]]
name = "pce"
figure = "top.pce_pct"
min = 60
unit = "%"

[[spec]]
name = "reverse_charge"
figure = "sweep.reverse_best_pct"
max = 5
unit = "%"

[[spec]]
name = "search_error"
figure = "search.code_error_lsb"
max = 1
unit = "LSB"
corners = ["tt"]

[[spec]]
name = "model_agreement"
figure = "model.pce_error_pts"
max = 3
unit = "points"
"""

VALUES = """row,where,value,unit,netlist
pce,tt,81.16,%,schematic
pce,ss_cold,82.04,%,schematic
pce,ff_hot,58.5,%,schematic
reverse_charge,tt,0.2,%,schematic
reverse_charge,tt sample 3,1.11,%,schematic
search_error,tt,0.18,LSB,schematic
"""


def configuration(folder):
    limits = folder / "limits.toml"
    limits.write_text(LIMITS)
    config = folder / "config.toml"
    config.write_text(f'include = "{limits}"\n')
    return config


def run_folder(folder, values=VALUES):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values)
    for point, untrimmed in (("tt", "4.5"), ("tt_sample_3", "10.8"), ("ss_cold_sample_4", "10.57")):
        (folder / "spec" / "sweep" / point).mkdir(parents=True)
        (folder / "spec" / "sweep" / point / "post.log").write_text(f"reverse_untrimmed_pct = {untrimmed}\n")
    for point, ready in (("tt", "15.21"), ("ss_cold", "19.05")):
        (folder / "spec" / "top" / point).mkdir(parents=True)
        (folder / "spec" / "top" / point / "command.log").write_text(f"ready_us = {ready}\n")
    return folder


def marked_page(folder):
    labels = ["whole-circuit figures", "core figures", "timing figures", "area figures"]
    page = folder / "datasheet.rst"
    page.write_text("".join(f"intro\n\n{datasheet.markers(label)[0]}\nstale text\n{datasheet.markers(label)[1]}\n"
                            for label in labels))
    return page


def test_known_values_give_the_expected_table(tmp_path):
    run = datasheet.Run([run_folder(tmp_path / "run")], "run X")
    text = datasheet.figures_table(run, configuration(tmp_path))
    lines = [" ".join(line.split()) for line in text.splitlines()]
    assert "Row Limit tt ss_cold ff_hot Source Status" in lines
    assert "``pce`` >= 60 % 81.16 % 82.04 % 58.5 % schematic unmet" in lines
    assert "``reverse_charge`` <= 5 % 1.11 % (sample 3) not measured not measured schematic met where measured" in lines
    assert "reverse charge at code 8, untrimmed none 10.8 % (sample 3) 10.57 % (sample 4) not measured schematic" in lines
    assert "``search_error`` <= 1 LSB 0.18 LSB not required not required schematic met" in lines
    assert "``model_agreement`` <= 3 points not measured not measured not measured open" in lines
    assert lines[-1] == "Figures from run X."


def test_timing_reads_corners_whose_names_hold_an_underscore(tmp_path):
    run = datasheet.Run([run_folder(tmp_path / "run")], "run X")
    text = datasheet.timing_table(run, configuration(tmp_path))
    lines = [" ".join(line.split()) for line in text.splitlines()]
    assert "calibration end after field-on 15.21 us 19.05 us not measured" in lines


def test_page_is_written_between_the_markers(tmp_path):
    config = configuration(tmp_path)
    whole = run_folder(tmp_path / "whole")
    core = run_folder(tmp_path / "core", "row,where,value,unit,netlist\npce,tt,79.5,%,layout\n")
    (core / "report.json").write_text(json.dumps({"figures": {"rect_core.area_um2": 73378.46}}))
    page = marked_page(tmp_path)
    arguments = ["datasheet", str(page), "--whole", str(whole), "--whole-name", "run W", "--whole-config", str(config),
                 "--core", str(core), "--core-name", "run C", "--core-config", str(config)]
    assert datasheet.main(arguments) == 0
    text = page.read_text()
    assert "stale text" not in text
    assert "79.5 %" in text and "extracted layout" in text
    assert "73,378 um2" in text and "``rect_core.area_um2`` comes from run C" in text
    assert " ".join("``flow.area_um2`` not measured".split()) in " ".join(text.split())
    assert datasheet.main(arguments) == 0
    assert page.read_text() == text


def test_missing_values_fail(tmp_path):
    (tmp_path / "run").mkdir()
    with pytest.raises(MeasureError):
        datasheet.Run([tmp_path / "run"], "run X")


def test_garbled_values_fail(tmp_path):
    config = configuration(tmp_path)
    whole = run_folder(tmp_path / "whole", (CASES / "values_garbled.csv").read_text())
    core = run_folder(tmp_path / "core")
    page = marked_page(tmp_path)
    before = page.read_text()
    arguments = ["datasheet", str(page), "--whole", str(whole), "--whole-name", "W", "--whole-config", str(config),
                 "--core", str(core), "--core-name", "C", "--core-config", str(config)]
    assert datasheet.main(arguments) == 1
    assert page.read_text() == before


def test_missing_core_run_fails(tmp_path):
    config = configuration(tmp_path)
    whole = run_folder(tmp_path / "whole")
    page = marked_page(tmp_path)
    before = page.read_text()
    arguments = ["datasheet", str(page), "--whole", str(whole), "--whole-name", "W", "--whole-config", str(config),
                 "--core", str(tmp_path / "absent"), "--core-name", "C", "--core-config", str(config)]
    assert datasheet.main(arguments) == 1
    assert page.read_text() == before


def test_page_without_markers_fails(tmp_path):
    config = configuration(tmp_path)
    whole = run_folder(tmp_path / "whole")
    page = tmp_path / "datasheet.rst"
    page.write_text("no markers\n")
    arguments = ["datasheet", str(page), "--whole", str(whole), "--whole-name", "W", "--whole-config", str(config),
                 "--core", str(whole), "--core-name", "C", "--core-config", str(config)]
    assert datasheet.main(arguments) == 1


def test_garbled_printed_figure_fails(tmp_path):
    folder = run_folder(tmp_path / "run")
    (folder / "spec" / "sweep" / "tt" / "post.log").write_text("reverse_untrimmed_pct = nan\n")
    run = datasheet.Run([folder], "run X")
    with pytest.raises(MeasureError):
        datasheet.figures_table(run, configuration(tmp_path))
