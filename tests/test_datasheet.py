"""Datasheet generation: the row tables from signoff's files, and the curve script's inputs."""

import json
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from datasheet import DatasheetError, curves, rows

CONFIG = """\
include = "signoff/demo.limits.toml"

[library]
cells = ["golar_core"]
layout = "build/layout/{cell}.gds"

[[bench]]
name = "bandwidth"
deck = "benches/bandwidth.sp"

[[bench]]
name = "overshoot"
deck = "benches/overshoot.sp"

[[bench]]
name = "gain"
deck = "benches/gain.sp"

[[bench]]
name = "model"
command = "python3 -m model.bench"
cell = "golar_core"
"""

LIMITS = """\
kind = "models"

[[spec]]
name = "bandwidth"
about = "Bandwidth at 100 pA"
figure = "bandwidth.bw_hz"
min = 500
unit = "Hz"

[[spec]]
name = "overshoot"
about = "Overshoot on a +20 % step"
figure = "overshoot.os_pct"
max = 25
unit = "%"

[[spec]]
name = "gain"
about = "Transient gain at 1 nA"
figure = "gain.gain_vpd"
min = 0.5
max = 1.5
unit = "V/dec"

[[spec]]
name = "model_bandwidth"
about = "Model bandwidth against the transistors"
figure = "model.bw_error_pct"
min = -20
max = 20
unit = "%"
"""

TABLE = """\
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Bandwidth at 100 pA | at least 500 | 527.59 | Hz | ss_hot | 527.59 | 725.19 | met |
| Overshoot on a +20 % step | at most 25 | 16.705 | % | ff_cold | 0.989 | 16.705 | met |
| Transient gain at 1 nA | at least 0.5, at most 1.5 | 1.2226 | V/dec | ss_hot | 0.93058 | 1.2226 | met |
| Model bandwidth against the transistors | at least -20, at most 20 |  | % |  |  |  | not measured |
"""

VALUES = [
    "bandwidth,tt,612.3,Hz,configured",
    "bandwidth,tt,640.0,Hz,configured",
    "bandwidth,ss_hot,527.591,Hz,configured",
    "bandwidth,ff_cold,725.19,Hz,configured",
    "overshoot,tt,13.7328,%,configured",
    "overshoot,ff_cold,16.7054,%,configured",
    "overshoot,ss_hot,0.989,%,configured",
    "gain,tt,1.0579,V/dec,configured",
    "gain,ss_cold,0.93058,V/dec,configured",
    "gain,ss_hot,1.22259,V/dec,configured",
]

DOC = (
    "# Demo\r\n\r\nBefore the table, kept as it is.  \n"
    f"{rows.START}\n"
    "| stale | table |\n"
    f"{rows.END}\n"
    "After the table, with no newline at the end"
)


def project(tmp_path, table=TABLE, values=None, doc=DOC):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/demo.toml").write_text(CONFIG)
    (tmp_path / "signoff/demo.limits.toml").write_text(LIMITS)
    spec = tmp_path / "build/signoff/demo/spec"
    spec.mkdir(parents=True)
    (spec / "table.md").write_text(table)
    lines = VALUES if values is None else values
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc/datasheet.md").write_bytes(doc.encode())
    return spec


def generated(tmp_path):
    (section,) = rows.update("doc/datasheet.md", ["signoff/demo.toml"], root=tmp_path)
    assert section.config == "signoff/demo.toml"
    return {row.name: row for row in section.rows}


# typical, worst and margin

@pytest.mark.parametrize("order", [1, -1])
def test_typical_worst_and_margin_whatever_the_order(tmp_path, order):
    project(tmp_path, values=VALUES[::order])
    table = generated(tmp_path)

    bandwidth = table["bandwidth"]
    assert (bandwidth.typical, bandwidth.worst, bandwidth.where) == ("612 to 640", "528", "ss_hot")
    assert bandwidth.margin == "27.6 Hz"
    assert bandwidth.limit == "500 or more"

    overshoot = table["overshoot"]
    assert (overshoot.typical, overshoot.worst, overshoot.where) == ("13.7", "16.7", "ff_cold")
    assert overshoot.margin == "8.30 points"
    assert overshoot.limit == "25 or less"

    gain = table["gain"]
    assert (gain.worst, gain.where, gain.margin) == ("1.22", "ss_hot", "0.277 V/dec")
    assert gain.limit == "0.5 to 1.5"
    assert {row.source for row in table.values()} == {"extracted layout", "model against extracted layout"}
    assert [row.status for row in table.values()] == ["met", "met", "met", "not measured"]


def test_pending_row_stays_listed_without_a_figure(tmp_path):
    project(tmp_path)
    model = generated(tmp_path)["model_bandwidth"]
    assert model.status == "not measured"
    assert model.source == "model against extracted layout"
    assert (model.typical, model.worst, model.margin) == (rows.NO_FIGURE,) * 3
    text = (tmp_path / "doc/datasheet.md").read_text()
    assert "| model_bandwidth | Model bandwidth against the transistors | -20 to 20 | % |" in text


def test_margin_in_the_limits_own_unit():
    assert rows.margin_text(-8.0, rows.Limit(-20.0, 20.0, "-20", "20"), "%") == "12.0 points"
    assert rows.margin_text(0.4, rows.Limit(None, 0.0, "", "0"), "mV") == "-0.400 mV"
    assert rows.margin_text(527.59, rows.Limit(500.0, None, "500"), "Hz") == "27.6 Hz"
    assert rows.margin_text(50.2501, rows.Limit(15.0, None, "15"), "deg") == "35.3 deg"
    assert rows.margin_text(0.64296, rows.Limit(None, 1.0, "", "1"), "%") == "0.357 points"
    assert rows.margin_text(480.0, rows.Limit(500.0, None, "500"), "Hz") == "-20.0 Hz"


def test_rows_come_from_the_files(tmp_path):
    table = TABLE.replace("| Overshoot on a +20 % step | at most 25 | 16.705 | % | ff_cold | 0.989 | 16.705 | met |\n", "")
    project(tmp_path, table=table, values=[line for line in VALUES if not line.startswith("overshoot")])
    assert list(generated(tmp_path)) == ["bandwidth", "gain", "model_bandwidth"]


# the block between the markers

def test_block_replaced_and_the_rest_kept_byte_for_byte(tmp_path):
    project(tmp_path)
    generated(tmp_path)
    text = (tmp_path / "doc/datasheet.md").read_bytes().decode()
    head, _, rest = DOC.partition(rows.START + "\n")
    _, _, tail = rest.partition(rows.END)
    assert text.startswith(head + rows.START + "\n")
    assert text.endswith(rows.END + tail)
    block = text[len(head) + len(rows.START) + 1:-len(rows.END + tail)]
    assert "stale" not in block
    assert "From `signoff run signoff/demo.toml`." in block
    assert sum(line.startswith("| ") for line in block.splitlines()) == 5

    again = (tmp_path / "doc/datasheet.md").read_bytes()
    generated(tmp_path)
    assert (tmp_path / "doc/datasheet.md").read_bytes() == again


@pytest.mark.parametrize("doc", ["no markers at all\n", f"{rows.END}\n{rows.START}\n", f"{rows.START}\n{rows.START}\n{rows.END}\n"])
def test_markers_missing_or_out_of_order_fail(tmp_path, doc):
    project(tmp_path, doc=doc)
    with pytest.raises(DatasheetError):
        generated(tmp_path)
    assert (tmp_path / "doc/datasheet.md").read_text() == doc


# missing and garbled inputs

@pytest.mark.parametrize("name", ["table.md", "values.csv"])
def test_missing_file_fails_with_one_line(tmp_path, capsys, monkeypatch, name):
    spec = project(tmp_path)
    (spec / name).unlink()
    monkeypatch.setattr(rows, "ROOT", tmp_path)
    assert rows.main(["--doc", "doc/datasheet.md", "signoff/demo.toml"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "no such file" in error and name in error
    assert "stale" in (tmp_path / "doc/datasheet.md").read_text()


@pytest.mark.parametrize("table", [
    TABLE.replace("| 527.59 | Hz | ss_hot |", "| 527.59 | Hz |"),
    TABLE.replace("| 527.59 | Hz |", "| fast | Hz |"),
    TABLE.replace("at most 25", "below 25"),
    TABLE.replace("| Row | Limit |", "| Name | Limit |"),
    TABLE.replace("Overshoot on a +20 % step", "Overshoot on a step"),
    TABLE + "a line that is no table\n",
])
def test_garbled_table_fails(tmp_path, table):
    project(tmp_path, table=table)
    with pytest.raises(DatasheetError):
        generated(tmp_path)


@pytest.mark.parametrize("line", [
    "bandwidth,tt,612.3,Hz",
    "bandwidth,tt,612.3,Hz,configured,extra",
    "bandwidth,tt,fast,Hz,configured",
    "bandwidth,tt,nan,Hz,configured",
    "bandwidth,tt,,Hz,configured",
    "bandwidth,tt,612.3,kHz,configured",
    "noise,tt,0.3,%,configured",
])
def test_garbled_values_fail(tmp_path, line):
    project(tmp_path, values=VALUES + [line])
    with pytest.raises(DatasheetError):
        generated(tmp_path)


def test_figures_never_blank(tmp_path):
    project(tmp_path)
    generated(tmp_path)
    text = (tmp_path / "doc/datasheet.md").read_text()
    for line in text.splitlines():
        if line.startswith("| ") and not line.startswith("| Row"):
            assert "|  |" not in line


def test_number_format():
    assert [rows.fmt(value) for value in (0, 1540.9, 527.591, 1.0579, 0.48758, -0.28)] == [
        "0", "1541", "528", "1.06", "0.488", "-0.280"
    ]


# the README's results block

CASES = Path(__file__).resolve().parent / "cases"

RESULTS_CONFIG = """\
[library]
cells = ["golar_core"]
layout = "build/layout/{cell}.gds"

[[bench]]
name = "gain"
deck = "benches/gain.sp"

[[bench]]
name = "bandwidth"
deck = "benches/bandwidth.sp"

[[bench]]
name = "overshoot"
deck = "benches/overshoot.sp"

[[bench]]
name = "range"
deck = "benches/range.sp"

[[bench]]
name = "stability"
deck = "benches/stability.sp"

[[bench]]
name = "model"
command = "python3 -m model.bench"

[[spec]]
name = "gain"
about = "Transient gain at 1 nA"
figure = "gain.gain_vpd"
min = 0.5
max = 1.5
unit = "V/dec"

[[spec]]
name = "bandwidth"
about = "Bandwidth at 100 pA"
figure = "bandwidth.bw_hz"
min = 500
unit = "Hz"

[[spec]]
name = "overshoot"
about = "Overshoot on a +20 % step"
figure = "overshoot.os_pct"
max = 25
unit = "%"

[[spec]]
name = "range"
about = "Output distance from either rail"
figure = "range.margin_mv"
min = 200
unit = "mV"

[[spec]]
name = "stability"
about = "Loop phase margin"
figure = "stability.pm_deg"
min = 15
unit = "deg"

[[spec]]
name = "model_bandwidth"
about = "Model bandwidth against the transistors"
figure = "model.bw_error_pct"
min = -20
max = 20
unit = "%"

[[goal]]
figure = "spec.bandwidth"
min = 750

[[goal]]
figure = "spec.overshoot"
max = 20

[[goal]]
figure = "spec.range"
min = 250
"""

README_TEXT = (
    "# Demo\n\n## Results\n\nKept as it is.\n\n"
    f"{rows.README_START}\n| stale | results |\n{rows.README_END}\n\n## Running it\n"
)


def results_project(tmp_path, table=None, values=None, report=None, config=RESULTS_CONFIG):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/demo.toml").write_text(config)
    folder = tmp_path / "build/signoff/demo"
    (folder / "spec").mkdir(parents=True)
    for name, text in (("spec/table.md", table), ("spec/values.csv", values), ("report.json", report)):
        case = CASES / f"results_{Path(name).name}"
        if text is None:
            shutil.copy(case, folder / name)
        elif text is not False:
            (folder / name).write_text(text)
    (tmp_path / "README.md").write_text(README_TEXT)
    return folder


def readme_rows(tmp_path):
    (section,) = rows.update_readme("README.md", ["signoff/demo.toml"], root=tmp_path)
    return section, {row.name: row for row in section.rows}


def readme_line(tmp_path, about):
    """The row's line in the rows table, which comes before the goals."""
    lines = (tmp_path / "README.md").read_text().splitlines()
    return next(line for line in lines if line.startswith(f"| {about} |"))


def test_readme_worst_is_signoffs_own_not_the_least():
    # the gain row's least figure (0.956 at ss_cold) is further from 1.5 than 1.058 at tt is from 0.5
    table = rows.read_table(CASES / "results_table.md")
    gain = table[0]
    assert (gain.worst, gain.where, gain.least) == (1.0579, "tt", 0.95555)


def test_readme_rows_with_units_margins_and_ranges(tmp_path):
    results_project(tmp_path)
    _, table = readme_rows(tmp_path)
    assert (table["gain"].worst, table["gain"].where, table["gain"].margin) == ("1.06", "tt", "0.442 V/dec")
    assert readme_line(tmp_path, "Transient gain at 1 nA") == (
        "| Transient gain at 1 nA | 0.5 to 1.5 V/dec | 1.06 V/dec | tt | 0.442 V/dec | 0.956 to 1.06 "
        "| extracted layout | met |"
    )
    # a min row in Hz and a max row in percent, each margin in the limit's own unit
    assert readme_line(tmp_path, "Bandwidth at 100 pA") == (
        "| Bandwidth at 100 pA | 500 Hz or more | 528 Hz | ss_hot | 27.6 Hz | 528 to 725 | extracted layout | met |"
    )
    assert readme_line(tmp_path, "Overshoot on a +20 % step") == (
        "| Overshoot on a +20 % step | 25 % or less | 16.7 % | ff_cold | 8.30 points | 0.989 to 16.7 "
        "| extracted layout | met |"
    )
    assert table["range"].margin == "80.2 mV"
    assert table["stability"].margin == "35.2 deg"
    assert table["model_bandwidth"].margin == "19.9 points"
    assert table["model_bandwidth"].source == "model against extracted layout"


@pytest.mark.parametrize("order", [1, -1])
def test_readme_rows_whatever_the_order(tmp_path, order):
    header, *lines = (CASES / "results_values.csv").read_text().splitlines()
    table_head, *table_lines = (CASES / "results_table.md").read_text().splitlines()
    results_project(
        tmp_path,
        table="\n".join([table_head, table_lines[0], *table_lines[1:][::order]]) + "\n",
        values="\n".join([header, *lines[::order]]) + "\n",
    )
    _, table = readme_rows(tmp_path)
    assert (table["bandwidth"].worst, table["bandwidth"].where, table["bandwidth"].spread) == ("528", "ss_hot", "528 to 725")
    assert (table["range"].typical, table["range"].where) == ("303 to 1291", "ff_hot")
    assert (table["gain"].worst, table["gain"].where) == ("1.06", "tt")


def test_readme_goals_from_the_report(tmp_path):
    results_project(tmp_path)
    section, _ = readme_rows(tmp_path)
    goals = {goal.figure: goal for goal in section.goals}
    assert list(goals) == ["spec.bandwidth", "spec.overshoot", "spec.range"]
    bandwidth = goals["spec.bandwidth"]
    assert (bandwidth.target, bandwidth.value, bandwidth.margin, bandwidth.status) == (
        "750 Hz or more", "528 Hz", "-222 Hz", "fail")
    assert goals["spec.overshoot"].margin == "3.30 points"
    text = (tmp_path / "README.md").read_text()
    assert "Goals of `signoff run signoff/demo.toml` (2 of 3 met):" in text
    assert "| Bandwidth at 100 pA | 750 Hz or more | 528 Hz | -222 Hz | fail |" in text


def test_readme_block_replaced_and_the_rest_kept(tmp_path):
    results_project(tmp_path)
    readme_rows(tmp_path)
    text = (tmp_path / "README.md").read_text()
    assert "stale" not in text
    assert text.startswith("# Demo\n\n## Results\n\nKept as it is.\n\n" + rows.README_START + "\n")
    assert text.endswith(rows.README_END + "\n\n## Running it\n")
    assert "From `signoff run signoff/demo.toml`." in text


@pytest.mark.parametrize("table", [
    False,
    "",
    "| Row | Limit | Worst |\n|---|---|---|\n| Bandwidth at 100 pA | at least 500 | 527.59 |\n",
    (CASES / "results_table.md").read_text().replace("| 527.59 | Hz |", "| about 528 | Hz |"),
    (CASES / "results_table.md").read_text().replace("at least 200", "200 or more"),
    (CASES / "results_table.md").read_text() + "| Noise at 100 pA | at most 1 | 0.64 | % | ff_hot | 0.31 | 0.64 | met |\n",
])
def test_readme_missing_or_garbled_table_fails(tmp_path, table):
    results_project(tmp_path, table=table)
    with pytest.raises(DatasheetError):
        readme_rows(tmp_path)
    assert "stale" in (tmp_path / "README.md").read_text()


@pytest.mark.parametrize("report", [
    False,
    "{not json",
    json.dumps({"checks": {"goals": {"status": "n/a", "notes": ["no [[goal]] has a bound"]}}}),
    (CASES / "results_report.json").read_text().replace('"spec.range"', '"spec.noise"'),
    (CASES / "results_report.json").read_text().replace("527.59 (at least 750)", "527.59 at least 750"),
])
def test_readme_missing_or_garbled_goals_fail(tmp_path, report):
    results_project(tmp_path, report=report)
    with pytest.raises(DatasheetError):
        readme_rows(tmp_path)


TWO_SIDED_GOAL = """
[[goal]]
figure = "spec.range"
min = 250
max = 400
"""


def two_sided_report(lower, upper):
    report = json.loads((CASES / "results_report.json").read_text())
    items = report["checks"]["goals"]["items"]
    items[:] = [item for item in items if item["name"] != "spec.range"]
    items += [{"name": "spec.range/min", "status": "pass", "text": lower},
              {"name": "spec.range/max", "status": "pass", "text": upper}]
    return json.dumps(report)


def test_a_goal_with_both_bounds_gives_two_lines(tmp_path):
    config = RESULTS_CONFIG.replace('[[goal]]\nfigure = "spec.range"\nmin = 250\n', TWO_SIDED_GOAL.lstrip())
    assert config != RESULTS_CONFIG
    results_project(tmp_path, config=config, report=two_sided_report("280.17 (at least 250)", "280.17 (at most 400)"))
    section, _ = readme_rows(tmp_path)
    ranges = [goal for goal in section.goals if goal.figure == "spec.range"]
    assert [(goal.target, goal.margin) for goal in ranges] == [("250 mV or more", "30.2 mV"), ("400 mV or less", "120 mV")]


def test_a_goal_with_both_bounds_needs_both_items(tmp_path):
    config = RESULTS_CONFIG.replace('[[goal]]\nfigure = "spec.range"\nmin = 250\n', TWO_SIDED_GOAL.lstrip())
    report = json.loads(two_sided_report("280.17 (at least 250)", "280.17 (at most 400)"))
    report["checks"]["goals"]["items"] = [item for item in report["checks"]["goals"]["items"]
                                          if item["name"] != "spec.range/max"]
    results_project(tmp_path, config=config, report=json.dumps(report))
    with pytest.raises(DatasheetError, match="spec.range/max"):
        readme_rows(tmp_path)


def test_readme_needs_no_report_without_goals(tmp_path):
    config = RESULTS_CONFIG.partition("[[goal]]")[0]
    results_project(tmp_path, report=False, config=config)
    section, _ = readme_rows(tmp_path)
    assert section.goals == []
    assert "Goals of" not in (tmp_path / "README.md").read_text()


def test_rows_runs_as_a_module():
    # make calls python3 -m datasheet.rows, which must do more than import the module
    completed = subprocess.run([sys.executable, "-m", "datasheet.rows", "--readme", "no_such_readme.md",
                                "signoff/no_such_config.toml"], capture_output=True, text=True, cwd=rows.ROOT)
    assert completed.returncode == 1
    assert "no_such_config.toml: no such file" in completed.stderr


def test_rows_command_writes_the_readme(tmp_path, capsys, monkeypatch):
    results_project(tmp_path)
    monkeypatch.setattr(rows, "ROOT", tmp_path)
    assert rows.main(["--readme", "README.md", "signoff/demo.toml"]) == 0
    assert "6 rows and 3 goals from 1 runs into README.md" in capsys.readouterr().out
    (tmp_path / "build/signoff/demo/spec/table.md").unlink()
    assert rows.main(["--readme", "README.md", "signoff/demo.toml"]) == 1
    assert "table.md: no such file" in capsys.readouterr().err


# curve script inputs

SWEEP_HEADER = ",".join(curves.SWEEP_COLUMNS)


def sweep_line(corner, light, status="ok", figures=None):
    cells = [corner, f"{light:g}", "1e-12", status]
    cells += [f"{value:g}" for value in (figures or [1.0, 1.0, 600, 500, 1.0, 10, 14, 0.3])]
    cells += ["", "", "", "", "", ""] if figures is None else [""] * 6
    return ",".join(cells)


def test_missing_sweep_fails_clearly(tmp_path, capsys):
    assert curves.main(["light", "--sweep", str(tmp_path / "sweep.csv"), "--out", str(tmp_path / "light.png")]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "sweep.csv: no such file" in error
    assert not (tmp_path / "light.png").exists()


@pytest.mark.parametrize("header", [
    SWEEP_HEADER + ",extra_pct",
    SWEEP_HEADER.replace(",noise_pct", ""),
    SWEEP_HEADER.replace("bw_hz", "bandwidth_hz"),
    SWEEP_HEADER + ",bw_hz",
])
def test_sweep_with_unknown_columns_fails(tmp_path, capsys, header):
    path = tmp_path / "sweep.csv"
    path.write_text(header + "\n" + sweep_line("tt", 1e-10) + "\n")
    assert curves.main(["light", "--sweep", str(path), "--out", str(tmp_path / "light.png")]) == 1
    assert "not the expected columns" in capsys.readouterr().err
    assert not (tmp_path / "light.png").exists()


def test_sweep_with_a_failed_level_is_plotted_and_listed(tmp_path, capsys):
    path = tmp_path / "sweep.csv"
    failed = "tt,2e-11,1e-12,ngspice: timestep too small" + "," * 14
    path.write_text("\n".join([SWEEP_HEADER, failed, sweep_line("tt", 1e-10), sweep_line("tt", 1e-9)]) + "\n")
    out = tmp_path / "light.png"
    assert curves.main(["light", "--sweep", str(path), "--out", str(out)]) == 0
    assert out.read_bytes().startswith(b"\x89PNG")
    assert "tt at 20 pA failed: ngspice: timestep too small" in capsys.readouterr().out


def test_sweep_with_a_garbled_figure_fails(tmp_path):
    path = tmp_path / "sweep.csv"
    path.write_text(SWEEP_HEADER + "\n" + sweep_line("tt", 1e-10).replace(",600,", ",fast,") + "\n")
    with pytest.raises(DatasheetError, match="bw_hz"):
        curves.read_sweep(path)


def test_noise_table_needs_its_columns(tmp_path):
    path = tmp_path / "noise.csv"
    path.write_text(textwrap.dedent("""\
        freq_hz,model_out,model_shot,model_feedback,sim_out
        1,1e-4,5e-5,5e-5,1e-4
    """))
    with pytest.raises(DatasheetError, match="missing model_amplifier"):
        curves.read_noise(path)


def test_missing_step_run_fails(tmp_path, capsys):
    assert curves.main(["steps", "--runs", str(tmp_path), "--corners", "tt", "--out", str(tmp_path / "s.png")]) == 1
    assert "overshoot_0.1_1.2.txt: no such file" in capsys.readouterr().err


def test_the_model_benchs_own_figures_and_its_agreement_are_told_apart():
    config = SimpleNamespace(has_layout=True, schematic_cells=[], benches={"model": {"command": "python3 -m model.bench"},
                                                       "gain": {"deck": "benches/gain.sp"}})
    assert rows.source_text(config, {"figure": "model.bw_error_pct"}, ["configured"]) == "model against extracted layout"
    assert rows.source_text(config, {"figure": "model.bw_100p_hz"}, ["configured"]) == "model, from the extracted layout"
    assert rows.source_text(config, {"figure": "gain.gain_vpd"}, ["configured"]) == "extracted layout"
    assert rows.source_text(config, {"figure": "gain.gain_vpd"}, ["schematic"]) == "schematic"


def test_a_drawn_cell_beside_schematic_cells_is_named_in_the_source(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/demo.limits.toml").write_text(LIMITS)
    mixed = CONFIG.replace('[library]\ncells = ["golar_core"]\nlayout = "build/layout/{cell}.gds"\n',
                           '[[cell]]\nname = "golar_core"\nlayout = "build/layout/{cell}.gds"\n\n'
                           '[[cell]]\nname = "golar_latches"\nschematic = "spice/golar_latches.spice"\n\n'
                           '[[cell]]\nname = "golar_comparators"\nschematic = "spice/golar_comparators.spice"\n')
    assert mixed != CONFIG
    (tmp_path / "signoff/demo.toml").write_text(mixed)
    config = rows.read_config("signoff/demo.toml", root=tmp_path)
    assert config.has_layout and config.schematic_cells == ["golar_comparators", "golar_latches"]
    assert rows.source_text(config, {"figure": "gain.gain_vpd"}, ["schematic"]) == \
        "extracted layout, with golar_comparators and golar_latches as schematic"
    assert rows.source_text(config, {"figure": "gain.gain_vpd"}, ["configured"]) == "extracted layout"
    assert rows.source_text(config, {"figure": "model.bw_100p_hz"}, ["schematic"]) == \
        "model, from the extracted layout, with golar_comparators and golar_latches as schematic"


def test_schematic_cells_alone_are_a_schematic_source(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/demo.limits.toml").write_text(LIMITS)
    plain = CONFIG.replace('layout = "build/layout/{cell}.gds"\n', "")
    assert plain != CONFIG
    (tmp_path / "signoff/demo.toml").write_text(plain)
    config = rows.read_config("signoff/demo.toml", root=tmp_path)
    assert not config.has_layout
    assert rows.source_text(config, {"figure": "gain.gain_vpd"}, ["schematic"]) == "schematic"


# limits and corners on the plot against light

LIGHT_CONFIG = """\
[[spec]]
name = "gain"
figure = "gain.gain_vpd"
min = 0.5
max = 1.5
unit = "V/dec"

[[spec]]
name = "bandwidth"
figure = "bandwidth.bw_hz"
min = 500
unit = "Hz"

[[spec]]
name = "overshoot_100p"
figure = "overshoot.os_100p_pct"
max = 25
unit = "%"

[[spec]]
name = "noise"
figure = "noise.contrast_pct"
max = 1
unit = "%"
"""


def test_light_limits_come_from_the_rows(tmp_path):
    (tmp_path / "golar.toml").write_text(LIGHT_CONFIG)
    limits = curves.light_limits("golar.toml", root=tmp_path)
    assert limits == [
        [("gain", 1e-9, 0.5, 1.5, "V/dec")],
        [("bandwidth", 1e-10, 500, None, "Hz")],
        [("overshoot_100p", 1e-10, None, 25, "%")],
        [("noise", 1e-10, None, 1, "%")],
    ]


@pytest.mark.parametrize("config", [
    LIGHT_CONFIG.replace('name = "noise"', 'name = "noise_tt"'),
    LIGHT_CONFIG.replace("min = 500\n", ""),
])
def test_light_limits_need_every_marked_row(tmp_path, config):
    (tmp_path / "golar.toml").write_text(config)
    with pytest.raises(DatasheetError):
        curves.light_limits("golar.toml", root=tmp_path)


def test_the_project_marks_its_own_rows():
    assert [panel[0][2:4] for panel in curves.light_limits(curves.CONFIG)] == [(0.5, 1.5), (500, None), (None, 25), (None, 1)]


def test_corners_differ_in_colour_and_marker():
    corners = curves.CORNERS + ["ss_cold_cap_low", "sf"]
    styles = [(curves.colour(corner, corners), curves.marker(corner, corners)) for corner in corners]
    assert len({colour for colour, _ in styles}) == len(corners)
    assert len({marker for _, marker in styles}) == len(corners)


def test_a_geometry_check_is_not_called_a_model():
    config = SimpleNamespace(has_layout=True, schematic_cells=[], benches={
        "shield": {"command": "python3 layout/shield.py", "no_corners": "geometry"},
        "model": {"command": "python3 -m model.bench"}})
    assert rows.source_text(config, {"figure": "shield.uncovered_um2"}, ["configured"]) == "drawn layout, geometry"
    assert rows.source_text(config, {"figure": "model.bw_100p_hz"}, ["configured"]) == "model, from the extracted layout"


# steps: the overshoot limit and the corners that overlap

CASES = Path(__file__).resolve().parent / "cases"


def test_the_limit_mark_sits_25_percent_past_the_settled_level():
    time, vectors = curves.read_record(CASES / "overshoot_ss_cold_100p_down.txt", ["v(out)"])
    out = vectors["v(out)"]
    before = out[(time > 1.8e-3) & (time < 2e-3)].mean()
    overshoot = curves.overshoot_pct(time, out, curves.STEP_S, curves.FIT_START_S, tau_min=curves.TAU_MIN_S)
    assert 10 < overshoot < 25
    shown = time >= curves.STEP_S - curves.BEFORE_S
    time_ms, change_mv = (time[shown] - curves.STEP_S) * 1e3, (out[shown] - before) * 1e3
    peak_time, mark = curves.limit_mark(time_ms, change_mv, overshoot, 25)
    assert change_mv.min() == pytest.approx(mark / 1.25 * (1 + overshoot / 100))
    assert 0 < peak_time < 4
    # the settled level is the end of the record, less the slow drift back toward zero
    assert mark == pytest.approx(1.25 * (out[-1] - before) * 1e3, rel=0.03)
    assert mark < change_mv.min() < 0


def test_the_step_limits_and_the_tail_fit_are_the_projects_own():
    assert set(curves.overshoot_limits(curves.CONFIG).values()) == {25.0}
    post = rows.read_config(curves.CONFIG).benches["overshoot"]["post"]
    assert f"--fit-start {curves.FIT_START_S * 1e3:g}m" in post and f"--tau-min {curves.TAU_MIN_S * 1e3:g}m" in post


def steps_runs(tmp_path, corners):
    for corner in corners:
        folder = tmp_path / f"overshoot_{corner}" / "spec" / "overshoot" / corner
        folder.mkdir(parents=True)
        for level, _ in curves.STEP_LEVELS:
            for ratio, _, _ in curves.STEP_RATIOS:
                shutil.copy(CASES / "overshoot_ss_cold_100p_down.txt", folder / f"overshoot_{level}_{ratio}.txt")


def test_steps_plot_with_every_corner_on_the_same_curve(tmp_path):
    steps_runs(tmp_path, curves.CORNERS)
    out = tmp_path / "steps.png"
    assert curves.main(["steps", "--runs", str(tmp_path), "--out", str(out)]) == 0
    assert out.read_bytes().startswith(b"\x89PNG")


def test_a_garbled_step_record_fails(tmp_path, capsys):
    steps_runs(tmp_path, ["tt"])
    shutil.copy(CASES / "garbled_row.txt", tmp_path / "overshoot_tt/spec/overshoot/tt/overshoot_20_0.8.txt")
    assert curves.main(["steps", "--runs", str(tmp_path), "--corners", "tt", "--out", str(tmp_path / "s.png")]) == 1
    assert "overshoot_20_0.8.txt" in capsys.readouterr().err
    assert not (tmp_path / "s.png").exists()


# events

def events_runs(tmp_path, corners=("ss_hot", "ff_cold"), record=CASES / "events_curve_ss_hot_1.txt"):
    for corner in corners:
        run = tmp_path / f"events_curve_{corner}"
        folder = run / "spec" / "events_curve" / corner
        folder.mkdir(parents=True)
        shutil.copy(record, folder / "events_curve_1.txt")
        scaled = []
        for number, line in enumerate(Path(record).read_text().splitlines()):
            if number == 0:
                scaled.append(line)
                continue
            cells = line.split()
            cells[-1] = f"{20 * float(cells[-1]):.10e}"
            scaled.append(" ".join(cells))
        (folder / "events_curve_20.txt").write_text("\n".join(scaled) + "\n")
        (folder / "run.sp").write_text(f"* run at {corner}, 1.62 V, 70 C, res high, cap high\n")
        (run / "netlists").mkdir()
        for name in ("golar_core.spice", "golar_comparators.schematic.spice", "golar_latches.schematic.spice"):
            (run / "netlists" / name).write_text("* cell\n")


def test_events_record_reads_the_pulses_and_the_outputs(tmp_path):
    events_runs(tmp_path)
    time, record = curves.read_events(tmp_path, "ss_hot", "1")
    during = (time > 39) & (time < 41)
    assert record["light_pct"][during] == pytest.approx(40, abs=1e-6)
    assert record["change_mv"][during].min() > 78
    assert record["on"][during].min() > 0.9 * 1.62 and record["off"][during].max() < 0.1 * 1.62
    later = (time > 60) & (time < 61)
    assert record["light_pct"][later] == pytest.approx(-40, abs=1e-6)
    assert record["off"][later].min() > 0.9 * 1.62 and record["on"][later].max() < 0.1 * 1.62
    assert record["adapt"][(time > 16) & (time < 19)].min() > 1.5
    assert curves.run_conditions(tmp_path / "events_curve_ss_hot", "events_curve", "ss_hot") == "ss_hot, 1.62 V, 70 C"


def test_events_plot(tmp_path):
    events_runs(tmp_path)
    out = tmp_path / "events.png"
    assert curves.main(["events", "--runs", str(tmp_path), "--out", str(out)]) == 0
    assert out.read_bytes().startswith(b"\x89PNG")


@pytest.mark.parametrize("case", ["missing", "garbled", "wrong level"])
def test_events_record_missing_garbled_or_of_another_level_fails(tmp_path, capsys, case):
    events_runs(tmp_path)
    record = tmp_path / "events_curve_ff_cold/spec/events_curve/ff_cold/events_curve_20.txt"
    if case == "missing":
        record.unlink()
    elif case == "garbled":
        shutil.copy(CASES / "garbled_row.txt", record)
    else:
        shutil.copy(CASES / "events_curve_ss_hot_1.txt", record)
    out = tmp_path / "events.png"
    assert curves.main(["events", "--runs", str(tmp_path), "--out", str(out)]) == 1
    assert "events_curve_20.txt" in capsys.readouterr().err
    assert not out.exists()


# memory

def memory_runs(tmp_path, temps=("0", "27", "70")):
    """A memory_curve run folder with the known exponential in every mode, ratio and temperature."""
    lines = (CASES / "memory_curve_default_1.4.txt").read_text().splitlines()
    for temp in temps:
        for mode, _ in curves.MEMORY_MODES:
            for ratio, _, _ in curves.MEMORY_RATIOS:
                path = curves.memory_path(tmp_path, "tt", temp, mode, ratio)
                path.parent.mkdir(parents=True, exist_ok=True)
                if ratio == "1.4":
                    path.write_text("\n".join(lines) + "\n")
                    continue
                mirrored = [lines[0]]
                for line in lines[1:]:
                    time, out, ref, adapt, light = (float(cell) for cell in line.split())
                    mirrored.append(f" {time:.10e}  {2 * ref - out:.10e}  {ref:.10e}  {adapt:.10e}  "
                                    f"{1 - (light - 1):.10e} ")
                path.write_text("\n".join(mirrored) + "\n")
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists/golar_core.spice").write_text("* cell\n")
    return tmp_path


@pytest.mark.parametrize("mode", ["default", "slow"])
def test_memory_share_of_a_known_exponential(mode):
    time, share, kept = curves.read_memory(CASES / "memory_curve_default_1.4.txt", mode, "1.4")
    assert kept == pytest.approx(100 * np.exp(-50 / 200), rel=1e-6)
    assert time[0] == pytest.approx(0) and share[0] == pytest.approx(100)
    assert time[-1] == pytest.approx(114)


def test_memory_share_of_a_fall_in_either_direction(tmp_path):
    memory_runs(tmp_path, temps=("27",))
    _, _, kept = curves.read_memory(curves.memory_path(tmp_path, "tt", "27", "default", "0.6"), "default", "0.6")
    assert kept == pytest.approx(100 * np.exp(-0.25), rel=1e-6)


def test_memory_plot_prints_the_share_kept(tmp_path, capsys):
    memory_runs(tmp_path)
    out = tmp_path / "memory.png"
    assert curves.main(["memory", "--runs", str(tmp_path), "--out", str(out)]) == 0
    assert out.read_bytes().startswith(b"\x89PNG")
    printed = capsys.readouterr().out
    assert "slow mode, light ratio 0.6, tt at 70 C: 77.9 % kept 50 ms on" in printed
    assert printed.count("kept 50 ms on") == 12


@pytest.mark.parametrize("case", ["missing", "garbled", "wrong ratio", "short"])
def test_memory_record_missing_garbled_or_wrong_fails(tmp_path, capsys, case):
    memory_runs(tmp_path)
    record = curves.memory_path(tmp_path, "tt", "70", "slow", "0.6")
    if case == "missing":
        record.unlink()
    elif case == "garbled":
        shutil.copy(CASES / "garbled_row.txt", record)
    elif case == "wrong ratio":
        shutil.copy(CASES / "memory_curve_default_1.4.txt", record)
    else:
        record.write_text("\n".join(record.read_text().splitlines()[:40]) + "\n")
    out = tmp_path / "memory.png"
    assert curves.main(["memory", "--runs", str(tmp_path), "--out", str(out)]) == 1
    assert "memory_curve_slow_0.6.txt" in capsys.readouterr().err
    assert not out.exists()


def test_memory_limit_is_the_memory_rows():
    assert curves.memory_limit(curves.CONFIG) == 70


def test_the_events_curve_deck_is_the_events_bench():
    """The datasheet deck must replay the events bench exactly, and only write more."""
    events = (rows.ROOT / "benches/events.sp").read_text().splitlines()
    curve = (rows.ROOT / "benches/events_curve.sp").read_text().splitlines()
    assert len(events) == len(curve)
    differing = [(old, new) for old, new in zip(events[1:], curve[1:]) if old != new]
    assert [new.split()[0] for _, new in differing] == ["set", "wrdata", "set"]
    assert all(old.split()[0] == new.split()[0] for old, new in differing)
    assert differing[1][1].strip() == "wrdata $fname v(on) v(off) v(vdd) v(out) v(xdut.ref) v(adapt) v(light)"
