"""Crossing runner: judging figures against rows, the table, and the exit status."""

import sys
import textwrap
import tomllib
from pathlib import Path

import pytest

from crossings.run import CONFIG, Limit, Run, judge, main, read_config, row_limits, worst

ROOT = Path(__file__).resolve().parent.parent

ROWS = [
    {"name": "bandwidth", "figure": "bandwidth.bw_hz", "min": 500, "unit": "Hz"},
    {"name": "bandwidth_mismatch", "figure": "bandwidth.bw_hz", "min": 500, "unit": "Hz", "samples": 30},
    {"name": "overshoot", "figure": "overshoot.os_pct", "max": 25, "unit": "%"},
    {"name": "stability", "figure": "stability.pm_deg", "min": 15, "unit": "deg"},
    {"name": "gain", "figure": "gain.gain_vpd", "min": 0.5, "max": 1.5, "unit": "V/dec"},
    {"name": "supply", "figure": "supply.idd_na", "max": 1000, "unit": "nA", "corners": ["tt"]},
]
LIMITS = row_limits(ROWS)


def run(bench, log, returncode=0, output=""):
    return Run(bench, "ss_hot_cap_low", Path("/runs") / bench, returncode, output, log)


def only(results):
    assert len(results) == 1
    return results[0]


# judging

def test_known_pass_and_known_miss():
    passed = only(judge(run("bandwidth", "bw_hz = 620.5\n"), LIMITS))
    assert (passed.figure, passed.value, passed.limit, passed.status) == ("bw_hz", "620.5", "at least 500 Hz", "pass")
    missed = only(judge(run("overshoot", "os_pct = 31.2\n", returncode=1), LIMITS))
    assert (missed.value, missed.limit, missed.status) == ("31.2", "at most 25 %", "miss")


def test_worst_of_several_values_is_judged():
    result = only(judge(run("stability", "pm_deg = 90.4\npm_deg = 12.5\npm_deg = 48.7\n", returncode=1), LIMITS))
    assert (result.value, result.status) == ("12.5 (worst of 3)", "miss")


def test_missing_figure_fails():
    result = only(judge(run("bandwidth", "bandwidth: no -3 dB point\nother = 3\n"), LIMITS))
    assert (result.value, result.status) == ("no figure", "failed")


@pytest.mark.parametrize("line", ["pm_deg = 4x.5", "pm_deg = nan", "pm_deg = ", "pm_deg = 48.7 deg"])
def test_garbled_line_fails(line):
    result = only(judge(run("stability", f"pm_deg = 60\n{line}\n"), LIMITS))
    assert result.status == "failed"
    assert result.value.startswith("garbled")


def test_exit_with_nothing_missed_is_a_failed_run():
    result = only(judge(run("bandwidth", "bw_hz = 620\n", returncode=1), LIMITS))
    assert result.status == "failed"
    voided = only(judge(run("overshoot", "os_pct = 31\n", returncode=1, output="row overshoot, not measured"), LIMITS))
    assert voided.status == "failed"


def test_typical_row_is_marked_as_such():
    result = only(judge(run("supply", "idd_na = 39\n"), LIMITS))
    assert (result.limit, result.status) == ("at most 1000 nA, typical row", "pass")


def test_lone_max_is_not_met_by_a_negative_figure():
    assert only(judge(run("overshoot", "os_pct = -3\n", returncode=1), LIMITS)).status == "miss"


@pytest.mark.parametrize(
    "values, limit, expected",
    [
        ([48.7, 90.4], Limit(low=15), 48.7),
        ([12.9, 0.6], Limit(high=25), 12.9),
        ([1.25, 0.75], Limit(0.5, 1.5), 0.75),
        ([1.75, 0.25], Limit(0.5, 1.5), 0.25),
        ([1.45, 0.9], Limit(0.5, 1.5), 1.45),
    ],
)
def test_worst_does_not_depend_on_order(values, limit, expected):
    assert worst(values, limit) == expected
    assert worst(list(reversed(values)), limit) == expected


def test_mismatch_rows_do_not_judge_single_runs():
    assert LIMITS["bandwidth.bw_hz"] == Limit(500, None, "Hz")


# the project's configuration

def test_limits_come_from_the_locked_file_and_the_project_rows():
    config = read_config(CONFIG)
    limits = row_limits(config.rows)
    locked = tomllib.loads((ROOT / "signoff/golar.limits.toml").read_text())
    for row in locked["spec"]:
        if not row.get("samples") and not row.get("corners"):
            limit = limits[row["figure"]]
            assert (limit.low, limit.high) == (row.get("min"), row.get("max")), row["name"]
    assert limits["overshoot.os_100p_down_pct"].high == 25
    assert "stability" in config.benches


def test_crossings_are_not_the_ci_corners():
    config = read_config(CONFIG)
    locked = tomllib.loads((ROOT / "signoff/golar.limits.toml").read_text())
    fields = ("process", "vdd", "temp", "res", "cap")
    ci = {tuple(corner.get(field) for field in fields) for corner in locked["corner"]}
    assert len(config.crossings) >= 4
    for name, corner in config.crossings.items():
        assert tuple(corner.get(field) for field in fields) not in ci, name
        assert 1.62 <= corner["vdd"] <= 1.98 and 0 <= corner["temp"] <= 70, name


# the whole runner, on a stand-in for signoff

FAKE_SIGNOFF = """
import sys
from pathlib import Path
arguments = sys.argv[1:]
bench = arguments[2]
corner = arguments[arguments.index("--corner") + 1]
out = Path(arguments[arguments.index("--out") + 1])
folder = out / "spec" / bench / corner
folder.mkdir(parents=True, exist_ok=True)
if bench == "crash":
    (folder / "run.log").write_text("Error: unknown subckt\\n")
    print(f"row crash, not measured: at {corner}")
    sys.exit(1)
value = {"fine": 7, "edge": 7 if corner == "warm" else 12}[bench]
(folder / "run.log").write_text(f"x = {value}\\n")
sys.exit(0 if value <= 10 else 1)
"""


def fake_project(tmp_path, benches):
    (tmp_path / "fake_signoff.py").write_text(FAKE_SIGNOFF)
    (tmp_path / "limits.toml").write_text(
        "".join(f'[[spec]]\nname = "{bench}"\nfigure = "{bench}.x"\nmax = 10\n\n' for bench in benches)
    )
    bench_entries = "".join(f'[[bench]]\nname = "{bench}"\n\n' for bench in benches)
    (tmp_path / "crossings.toml").write_text(
        f'include = "{tmp_path / "limits.toml"}"\n\n{bench_entries}'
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
    ]


def table_rows(tmp_path):
    lines = (tmp_path / "out/table.md").read_text().splitlines()
    return [line for line in lines if line.startswith("| ") and "/" in line.split("|")[-2]]


def test_a_miss_is_listed_and_does_not_fail(tmp_path):
    assert main(fake_project(tmp_path, ["fine", "edge"])) == 0
    rows = table_rows(tmp_path)
    assert len(rows) == 4
    assert any("| edge | x | cool | 12 | at most 10 | miss |" in row for row in rows)
    assert sum("| pass |" in row for row in rows) == 3
    assert (tmp_path / "out/cool/edge/sim.log").exists()


def test_a_failed_run_is_listed_and_fails(tmp_path):
    assert main(fake_project(tmp_path, ["fine", "crash"])) == 1
    rows = table_rows(tmp_path)
    assert len(rows) == 4
    assert sum("| crash | x |" in row and "| failed |" in row for row in rows) == 2
    assert "- crash at warm: row crash, not measured" in (tmp_path / "out/table.md").read_text()
