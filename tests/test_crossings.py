"""Crossing runner: signoff's row lines collected into the table, and the exit status."""

import sys
import textwrap
import tomllib
from pathlib import Path

import pytest

from crossings.run import CONFIG, Run, collect, main, read_config

ROOT = Path(__file__).resolve().parent.parent


def run(output, returncode=0, bench="bandwidth"):
    return Run(bench, "ss_hot_cap_low", Path("/runs") / bench, returncode, output)


# collecting signoff's verdicts

def test_met_and_missed_rows_in_either_order():
    lines = [
        "row overshoot_100p, missed: 31.2 % (at most 25) at ss_hot_cap_low",
        "row overshoot_20n, met: 0.4 % (at most 25) at ss_hot_cap_low",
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
print(f"row {bench}, {status}: {value} (at most 10) at {corner}")
sys.exit(0 if value <= 10 else 1)
"""


def fake_project(tmp_path, benches):
    (tmp_path / "fake_signoff.py").write_text(FAKE_SIGNOFF)
    bench_entries = "".join(f'[[bench]]\nname = "{bench}"\n\n' for bench in benches)
    (tmp_path / "crossings.toml").write_text(
        bench_entries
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
    assert any("| edge | cool | edge | miss | 12 (at most 10) at cool |" in row for row in rows)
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
