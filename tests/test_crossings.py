"""Crossing runner: signoff's row lines collected into the table, and the exit status."""

import sys
import textwrap
import tomllib
from pathlib import Path

import pytest

from crossings.run import (
    CONFIG, README_END, README_START, CrossingError, Result, Run, collect, compare, main, read_config,
)

ROOT = Path(__file__).resolve().parent.parent
CI_TABLE = ROOT / "tests/cases/crossing_ci_table.md"


def run(output, returncode=0, bench="bandwidth"):
    return Run(bench, "ss_hot_cap_low", Path("/runs") / bench, returncode, output)


# collecting signoff's verdicts

# signoff adds "on the schematic" to a verdict when any cell of the run is a schematic
@pytest.mark.parametrize("qualifier", ["", " on the schematic"])
def test_met_and_missed_rows_in_either_order(qualifier):
    lines = [
        f"row overshoot_100p, missed{qualifier}: 31.2 % (at most 25) at ss_hot_cap_low",
        f"row overshoot_20n, met{qualifier}: 0.4 % (at most 25) at ss_hot_cap_low",
    ]
    for output in ("\n".join(lines), "\n".join(reversed(lines))):
        results = {result.row: result for result in collect(run(output, returncode=1, bench="overshoot"))}
        assert results["overshoot_100p"].status == "miss"
        assert results["overshoot_100p"].detail == "31.2 % (at most 25) at ss_hot_cap_low"
        assert results["overshoot_20n"].status == "pass"
        assert len(results) == 2


def test_not_measured_row_fails():
    output = "row bandwidth, not measured: 1 of 1 runs gave no value: at ss_hot_cap_low, ngspice: Error"
    (result,) = collect(run(output, returncode=1))
    assert result.status == "failed"
    assert result.detail.startswith("1 of 1 runs gave no value")


def test_run_without_row_lines_fails():
    (result,) = collect(run("Traceback (most recent call last):\n  garbled", returncode=2))
    assert (result.row, result.status) == ("", "failed")
    assert result.detail == "signoff exit 2: Traceback (most recent call last):"
    (empty,) = collect(run("", returncode=0))
    assert empty.status == "failed"


def test_exit_that_no_row_explains_fails_the_run():
    (result,) = collect(run("row bandwidth, met: 620 Hz (at least 500) at ss_hot_cap_low", returncode=1))
    assert result.status == "failed"
    (crashed,) = collect(run("row bandwidth, met: 620 Hz (at least 500) at ss_hot_cap_low", returncode=3))
    assert crashed.status == "failed"


@pytest.mark.parametrize("line", ["row bandwidth met 620 Hz", "rows bandwidth, met: 620", "bw_hz = 620"])
def test_garbled_row_line_is_not_taken_for_a_verdict(line):
    (result,) = collect(run(line, returncode=0))
    assert result.status == "failed"


# the project's configuration

def test_crossings_include_the_channel_benches():
    crossings, benches = read_config(CONFIG)
    assert {"function", "gain", "bandwidth", "overshoot", "stability", "startup"} <= set(benches)
    assert len(crossings) >= 4


def test_crossings_are_not_the_ci_corners():
    crossings, _ = read_config(CONFIG)
    locked = tomllib.loads((ROOT / "signoff/golar.limits.toml").read_text())
    fields = ("process", "vdd", "temp", "res", "cap")
    ci = {tuple(corner.get(field) for field in fields) for corner in locked["corner"]}
    for name, corner in crossings.items():
        assert tuple(corner.get(field) for field in fields) not in ci, name
        assert 1.62 <= corner["vdd"] <= 1.98 and 0 <= corner["temp"] <= 70, name


# the whole runner, on a stand-in for signoff

FAKE_SIGNOFF = """
import sys
arguments = sys.argv[1:]
bench = arguments[2]
corner = arguments[arguments.index("--corner") + 1]
if bench == "crash":
    print(f"row crash, not measured: 1 of 1 runs gave no value: at {corner}, ngspice: Error")
    sys.exit(1)
value = {"fine": 7, "edge": 7 if corner == "warm" else 12}[bench]
status = "met" if value <= 10 else "missed"
print(f"row {bench}, {status}: {value} mV (at most 10) at {corner}")
sys.exit(0 if value <= 10 else 1)
"""


FAKE_ROWS = """
[[spec]]
name = "fine"
about = "Fine figure"
figure = "fine.value_mv"
max = 10
unit = "mV"

[[spec]]
name = "edge"
about = "Edge figure"
figure = "edge.value_mv"
max = 10
unit = "mV"
"""


def fake_project(tmp_path, benches):
    (tmp_path / "fake_signoff.py").write_text(FAKE_SIGNOFF)
    bench_entries = "".join(f'[[bench]]\nname = "{bench}"\n\n' for bench in benches)
    (tmp_path / "crossings.toml").write_text(
        bench_entries
        + COMPARED_ROWS
        + textwrap.dedent(
            """
            [[corner]]
            name = "warm"
            process = "ff"
            vdd = 1.62
            temp = 70

            [[corner]]
            name = "cool"
            process = "ss"
            vdd = 1.98
            temp = 0
            """
        )
    )
    return [
        "--config", str(tmp_path / "crossings.toml"),
        "--out", str(tmp_path / "out"),
        "--signoff", f"{sys.executable} {tmp_path / 'fake_signoff.py'}",
        "--workers", "2",
        "--ci-table", str(CI_TABLE),
    ]


def table_rows(tmp_path):
    lines = (tmp_path / "out/table.md").read_text().splitlines()
    return [line for line in lines if line.startswith("| ") and "/" in line.split("|")[-2]]


def test_a_miss_is_listed_and_does_not_fail(tmp_path):
    assert main(fake_project(tmp_path, ["fine", "edge"])) == 0
    rows = table_rows(tmp_path)
    assert len(rows) == 4
    assert any("| edge | cool | edge | miss | 12 mV (at most 10) at cool |" in row for row in rows)
    assert sum("| pass |" in row for row in rows) == 3
    assert (tmp_path / "out/cool/edge/sim.log").exists()


def test_a_failed_run_is_listed_and_fails(tmp_path):
    assert main(fake_project(tmp_path, ["fine", "crash"])) == 1
    rows = table_rows(tmp_path)
    assert len(rows) == 4
    assert sum("| crash |" in row and "| failed |" in row for row in rows) == 2


def test_missing_signoff_fails(tmp_path):
    arguments = fake_project(tmp_path, ["fine"])
    arguments[arguments.index("--signoff") + 1] = str(tmp_path / "no_such_command")
    assert main(arguments) == 1
    assert all("| failed |" in row for row in table_rows(tmp_path))


def test_configuration_without_crossings_fails(tmp_path):
    (tmp_path / "empty.toml").write_text('[[bench]]\nname = "fine"\n')
    assert main(["--config", str(tmp_path / "empty.toml"), "--out", str(tmp_path / "out")]) == 1


def test_the_readme_block_agrees_with_the_table(tmp_path, capsys, monkeypatch):
    arguments = fake_project(tmp_path, ["fine", "edge"])
    readme = tmp_path / "README.md"
    readme.write_text(f"# Demo\n\nBefore.\n\n{README_START}\nstale, 90 runs\n{README_END}\n\nAfter.\n")
    assert main(arguments + ["--readme", str(readme)]) == 0

    text = readme.read_text()
    assert text.startswith(f"# Demo\n\nBefore.\n\n{README_START}\n") and text.endswith(f"{README_END}\n\nAfter.\n")
    assert "stale" not in text
    summary = "4 runs, 1 missed rows, 0 failed runs."
    assert summary in text and summary in (tmp_path / "out/table.md").read_text()
    nearer = "| edge | cool | 12.00 mV | -2.000 mV | 9.000 mV | ff_hot | 1.000 mV |"
    assert nearer in text and nearer in (tmp_path / "out/table.md").read_text()
    assert "| fine |" not in text.partition(README_START)[2]

    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith(("fine ", "edge "))]
    assert len(lines) == 4
    assert any(line.split()[:3] == ["edge", "cool", "ok,"] and "missed edge" in line for line in lines)
    assert all(line.endswith(" s") for line in lines)


def test_missing_ci_table_or_readme_markers_fail_before_any_run(tmp_path):
    arguments = fake_project(tmp_path, ["fine"])
    missing = list(arguments)
    missing[missing.index("--ci-table") + 1] = str(tmp_path / "no_table.md")
    assert main(missing) == 1
    assert not (tmp_path / "out").exists()

    readme = tmp_path / "README.md"
    readme.write_text("# Demo without markers\n")
    assert main(arguments + ["--readme", str(readme)]) == 1
    assert not (tmp_path / "out").exists()


def test_list_benches(tmp_path, capsys):
    fake_project(tmp_path, ["fine", "edge"])
    assert main(["--config", str(tmp_path / "crossings.toml"), "--list-benches"]) == 0
    assert capsys.readouterr().out.split() == ["fine", "edge"]


# comparison with the CI corners

COMPARED_ROWS = """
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
name = "startup"
about = "Start-up time"
figure = "startup.ready_ms"
max = 50
unit = "ms"

[[spec]]
name = "supply"
about = "Supply current, typical"
figure = "supply.idd_na"
max = 1000
unit = "nA"
corners = ["tt"]

[[spec]]
name = "gain"
about = "Transient gain at 1 nA"
figure = "gain.gain_vpd"
min = 0.5
max = 1.5
unit = "V/dec"
""" + FAKE_ROWS

# figures as signoff sim printed them at the crossings
CROSSING_FIGURES = [
    ("range", "sf", "275.505 mV (at least 200) at sf; 2 values from 275.5 to 1318.5"),
    ("range", "ss_cold_high_vdd", "370.237 mV (at least 200) at ss_cold_high_vdd; 2 values from 370.24 to 1421.1"),
    ("range", "ff_hot", "280.17 mV (at least 200) at ff_hot"),
    ("stability", "ss_cold_cap_low", "49.8879 deg (at least 15) at ss_cold_cap_low; 4 values from 49.888 to 90.495"),
    ("stability", "sf", "52.4938 deg (at least 15) at sf; 4 values from 52.494 to 90.547"),
    ("startup", "ff_hot_cap_high", "13.23 ms (at most 50) at ff_hot_cap_high; 2 values from 1.19 to 13.23"),
    ("startup", "sf", "3.85 ms (at most 50) at sf; 2 values from 1.27 to 3.85"),
    ("supply", "ff_hot_cap_high", "39.6594 nA (at most 1000) at ff_hot_cap_high"),
    ("gain", "ss_cold_high_vdd", "0.942321 V/dec (at least 0.5, at most 1.5) at ss_cold_high_vdd"),
    ("gain", "fs", "1.4 V/dec (at least 0.5, at most 1.5) at fs"),
    ("gain", "sf", "0.6 V/dec (at least 0.5, at most 1.5) at sf"),
]


def compared_config(tmp_path):
    (tmp_path / "crossings.toml").write_text(COMPARED_ROWS)
    return str(tmp_path / "crossings.toml")


def crossing_results(figures=CROSSING_FIGURES):
    return [Result(row, crossing, row, "pass", detail, f"build/crossings/{crossing}/{row}")
            for row, crossing, detail in figures]


@pytest.mark.parametrize("order", [1, -1])
def test_figures_nearer_their_limit_than_the_ci_corners(tmp_path, order):
    comparison = compare(crossing_results(CROSSING_FIGURES[::order]), compared_config(tmp_path), CI_TABLE)
    nearer = [(item.row, item.crossing) for item in comparison.nearer]
    assert nearer == [
        ("range", "sf"), ("stability", "ss_cold_cap_low"), ("startup", "ff_hot_cap_high"),
        ("gain", "fs"), ("gain", "sf"),
    ]
    assert comparison.not_compared == ["supply"]

    range_sf = comparison.nearer[0]
    assert (range_sf.figure, range_sf.margin, range_sf.ci_figure, range_sf.ci_where, range_sf.ci_margin) == (
        "275.5 mV", "75.50 mV", "280.2 mV", "ff_hot", "80.17 mV")
    assert comparison.nearer[1].margin == "34.89 deg"
    assert comparison.nearer[2].margin == "36.77 ms"
    assert (comparison.nearer[3].margin, comparison.nearer[4].margin) == ("0.1000 V/dec", "0.1000 V/dec")


def test_failed_runs_are_left_to_the_run_count(tmp_path):
    results = crossing_results(CROSSING_FIGURES[:1])
    results.append(Result("stability", "sf", "", "failed", "signoff exit 2: Traceback", "build/crossings/sf/stability"))
    comparison = compare(results, compared_config(tmp_path), CI_TABLE)
    assert [(item.row, item.crossing) for item in comparison.nearer] == [("range", "sf")]


@pytest.mark.parametrize("figure", [
    ("range", "sf", "about 275 mV at sf"),
    ("range", "sf", "fast mV (at least 200) at sf"),
    ("range", "sf", "275.505 V (at least 200) at sf"),
    ("noise", "sf", "0.3 % (at most 1) at sf"),
])
def test_garbled_or_unknown_figures_fail(tmp_path, figure):
    with pytest.raises(CrossingError):
        compare(crossing_results([figure]), compared_config(tmp_path), CI_TABLE)


@pytest.mark.parametrize("table", [
    None,
    "",
    CI_TABLE.read_text().replace("| 280.17 | mV |", "| low | mV |"),
    CI_TABLE.read_text().replace("Loop phase margin", "Phase margin of the loop"),
])
def test_missing_or_garbled_ci_table_fails(tmp_path, table):
    path = tmp_path / "table.md"
    if table is not None:
        path.write_text(table)
    with pytest.raises(CrossingError):
        compare(crossing_results(), compared_config(tmp_path), path)


def test_simulated_cells_name_the_drawn_one_first(tmp_path):
    from crossings.run import simulated_text
    (tmp_path / "golar_latches.schematic.spice").write_text("* golar_latches\n.subckt golar_latches\n")
    (tmp_path / "golar_core.spice").write_text("* golar_core, extracted by Magic\n.subckt golar_core\n")
    (tmp_path / "golar_comparators.schematic.spice").write_text("* golar_comparators\n")
    netlists = sorted(tmp_path.glob("*.spice"))
    expected = "golar_core, extracted by Magic; golar_comparators as schematic; golar_latches as schematic"
    assert simulated_text(netlists) == expected
    assert simulated_text(reversed(netlists)) == expected
    assert simulated_text([]) == ""

