"""The datasheet's detector figures: thresholds, sigma, latency, memory and characterisation, and inputs that must fail."""

import shutil
from pathlib import Path

import pytest

from datasheet import DatasheetError, detector, rows
from tests.test_datasheet import memory_runs

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
CORNERS = ["tt", "ss_hot"]
SOURCE = "golar_core extracted, golar_comparators and golar_latches schematic"

# threshold figures by bench and corner: on_pct_1n, on_pct_20n, off_pct_1n, off_pct_20n
THRESHOLDS = {
    ("threshold", "tt"): (20.4688, 19.4141, 20.1172, 19.0625),
    ("threshold", "ss_hot"): (23.6328, 19.4141, 23.2812, 19.4141),
    ("threshold_slow", "tt"): (19.4141, 18.3594, 19.4141, 18.3594),
    ("threshold_slow", "ss_hot"): (28.9062, 23.2812, 31.7188, 24.6875),
}


def values_lines():
    lines = []
    for (bench, corner), (on_1n, on_20n, off_1n, off_20n) in THRESHOLDS.items():
        prefix = "threshold" if bench == "threshold" else "threshold_slow"
        lines += [f"{prefix}_on,{corner},{on_1n},%,schematic", f"{prefix}_on,{corner},{on_20n},%,schematic",
                  f"{prefix}_off,{corner},{off_1n},%,schematic", f"{prefix}_off,{corner},{off_20n},%,schematic"]
    lines += [f'{row},"tt, sigma of 30 samples",{value},%,schematic'
              for row, value in zip(detector.SIGMA_ROWS, (0.868, 0.848, 0.615, 0.551))]
    lines += ["latency,tt,0.215667,ms,schematic", "latency,ss_hot,0.325669,ms,schematic",
              "memory_on,tt,99.3211,%,schematic", "memory_on,ss_hot,86.9565,%,schematic",
              "memory_off,tt,99.3814,%,schematic", "memory_off,ss_hot,83.176,%,schematic"]
    return lines


CONFIG = """\
[[cell]]
name = "golar_core"
layout = "build/layout/{cell}.gds"

[[cell]]
name = "golar_comparators"
schematic = "spice/golar_comparators.spice"

[[cell]]
name = "golar_latches"
schematic = "spice/golar_latches.spice"

[[bench]]
name = "threshold"
deck = "benches/threshold.sp"

[[spec]]
name = "threshold_on"
about = "Smallest light step that raises on, at 1 nA and 20 nA"
figure = "threshold.on_pct"
min = 10
max = 35
unit = "%"
"""


def project(tmp_path, values=None, characterisation=CASES / "characterisation_table.md"):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/golar.toml").write_text(CONFIG)
    spec = tmp_path / "build/signoff/golar/spec"
    spec.mkdir(parents=True)
    netlists = tmp_path / "build/signoff/golar/netlists"
    netlists.mkdir()
    for name in ("golar_core.spice", "golar_comparators.schematic.spice", "golar_latches.schematic.spice"):
        (netlists / name).write_text("* cell\n")
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(values or values_lines()) + "\n")
    for (bench, corner), figures in THRESHOLDS.items():
        folder = spec / bench / corner
        folder.mkdir(parents=True)
        log = [f"on_pct = {figures[0]}", "early = 1e-3 at= 2e-3"]
        log += [f"{name} = {value}" for name, value in zip(detector.THRESHOLD_NAMES, figures)]
        (folder / "run.log").write_text("\n".join(log) + "\n")
    memory_runs(tmp_path / "build/datasheet/memory_curve")
    if characterisation:
        (tmp_path / "doc").mkdir()
        shutil.copy(characterisation, tmp_path / "doc/characterisation.md")
    doc = tmp_path / "datasheet.md"
    doc.write_text(f"# Demo\n\n{detector.START}\nstale\n{detector.END}\n\nBetween.\n\n"
                   f"{detector.CHARACTERISATION_START}\nstale\n{detector.CHARACTERISATION_END}\n")
    return spec


def block(tmp_path):
    return detector.build(root=tmp_path, corners=CORNERS)


def test_thresholds_by_corner_and_level_with_their_sigma(tmp_path):
    project(tmp_path)
    text = block(tmp_path)
    assert "| ss_hot | 23.6 % | 19.4 % | 23.3 % | 19.4 % |" in text
    assert "| ss_hot | 28.9 % | 23.3 % | 31.7 % | 24.7 % |" in text
    assert "| tt, sigma of 30 samples | 0.868 % | 0.848 % | 0.615 % | 0.551 % |" in text
    assert text.count(f"from `signoff run signoff/golar.toml` ({SOURCE})") == 4


def test_latency_and_memory_by_corner_and_mode(tmp_path):
    project(tmp_path)
    text = block(tmp_path)
    assert "| 0.216 ms | 0.326 ms |" in text
    assert "| ss_hot | 87.0 % | 83.2 % |" in text
    assert "| slow | -40 % | 77.9 % | 77.9 % | 77.9 % |" in text
    assert "--at temp=0,27,70` (golar_core extracted)" in text


def test_characterisation_worst_and_netlist_per_mode():
    config, corners, figures = detector.read_characterisation(CASES / "characterisation_table.md")
    assert (config, corners) == ("characterise/golar_characterise.toml", ["tt", "ss_hot"])
    text = detector.render_characterisation((config, corners, figures))
    assert "| Largest 100 Hz flicker that raises nothing | default | 9.00 % | 8.00 % | 8.00 % at ss_hot |" in text
    assert "| Shortest adapt pulse that re-arms | slow | 3300 us | 4000 us | 4000 us at ss_hot |" in text
    assert "`signoff sim characterise/golar_characterise.toml`" in text


def test_both_blocks_written_and_the_rest_kept(tmp_path):
    project(tmp_path)
    assert detector.update("datasheet.md", root=tmp_path, corners=CORNERS) == []
    text = (tmp_path / "datasheet.md").read_text()
    assert "stale" not in text and "\n\nBetween.\n\n" in text
    assert text.startswith("# Demo\n\n" + detector.START + "\n")
    again = text
    detector.update("datasheet.md", root=tmp_path, corners=CORNERS)
    assert (tmp_path / "datasheet.md").read_text() == again


def test_missing_characterisation_fails_clearly_and_keeps_its_block(tmp_path, capsys, monkeypatch):
    project(tmp_path, characterisation=None)
    monkeypatch.setattr(detector, "ROOT", tmp_path)
    monkeypatch.setattr(rows, "ROOT", tmp_path)
    assert detector.main(["--doc", "datasheet.md", "--corners", "tt,ss_hot"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "characterisation.md: no such file; run make characterise first" in error
    text = (tmp_path / "datasheet.md").read_text()
    assert text.count("stale") == 1 and "| ss_hot | 23.6 % |" in text


@pytest.mark.parametrize("change", [
    ("| 9.00 | 8.00 |", "| 9.00 | failed |"),
    ("| 3300 | 4000 |", "| 3300 | fast |"),
    ("| Figure | Unit | Bench |", "| Name | Unit | Bench |"),
    ("Shortest adapt pulse that re-arms, slow mode", "Shortest pulse, slow mode"),
    ("`signoff sim characterise/golar_characterise.toml`", "signoff"),
])
def test_garbled_characterisation_fails(tmp_path, change):
    text = (CASES / "characterisation_table.md").read_text()
    assert change[0] in text
    (tmp_path / "table.md").write_text(text.replace(*change, 1))
    with pytest.raises(DatasheetError):
        detector.read_characterisation(tmp_path / "table.md")


@pytest.mark.parametrize("case", ["no log", "log without a figure", "stale log", "no sigma", "no latency at a corner"])
def test_missing_or_disagreeing_signoff_figures_fail(tmp_path, case):
    values = values_lines()
    spec = project(tmp_path, values=values)
    log = spec / "threshold_slow/ss_hot/run.log"
    if case == "no log":
        log.unlink()
    elif case == "log without a figure":
        log.write_text(log.read_text().replace("off_pct_20n", "off_pct_2n"))
    elif case == "stale log":
        log.write_text(log.read_text().replace("on_pct_1n = 28.9062", "on_pct_1n = 27.5"))
    elif case == "no sigma":
        (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(
            line for line in values if not line.startswith("threshold_off_sigma_20n")) + "\n")
    else:
        (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(
            line for line in values if not line.startswith("latency,ss_hot")) + "\n")
    with pytest.raises(DatasheetError):
        block(tmp_path)


def test_missing_memory_run_fails(tmp_path):
    project(tmp_path)
    curve = tmp_path / "build/datasheet/memory_curve/spec/memory_curve/tt_temp_27.0/memory_curve_default_1.4.txt"
    curve.unlink()
    with pytest.raises(DatasheetError, match="memory_curve_default_1.4.txt: no such file"):
        block(tmp_path)


def test_the_project_datasheet_holds_both_blocks():
    text = (ROOT / "doc/datasheet.md").read_text()
    for marker in (detector.START, detector.END, detector.CHARACTERISATION_START, detector.CHARACTERISATION_END):
        assert text.count(marker) == 1
