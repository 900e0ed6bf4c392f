"""Characterisation runner: figures read from signoff's summary, worst picks, failed runs and the table."""

import sys
import textwrap
import tomllib
from pathlib import Path

import pytest

from characterise.run import (
    CONFIG, CORNERS, FIGURES, Run, cell, collect, main, netlist_label, read_benches, table, worst_of,
)

ROOT = Path(__file__).resolve().parent.parent
FLICKER = [figure for figure in FIGURES if figure.bench == "flicker_depth"]
PULSE = next(figure for figure in FIGURES if figure.bench == "adapt_pulse")
NAMES = sorted({name for figure in FLICKER for name in figure.names})

SUMMARY = ("flicker_depth tt: peak_on=2.7134e-10..1.8012, peak_off=2.7134e-10..1.8012, supply=1.8, "
           "depth_pct_100p_peak=11.664, depth_pct_100p_trough=9.5312, depth_pct_20n_peak=11.055, "
           "depth_pct_20n_trough=10.2\n"
           "Not a sign-off. Schematic of golar_core, golar_comparators, golar_latches; runs in /runs/spec\n")


def place(folder, bench="flicker_depth", corner="tt", log="depth_pct_100p_peak = 11.664\n",
          netlists=("golar_core.schematic.spice", "golar_latches.schematic.spice")):
    """The files signoff leaves in a run folder: the deck's log and the netlists."""
    if log is not None:
        (folder / "spec" / bench / corner).mkdir(parents=True)
        (folder / "spec" / bench / corner / "run.log").write_text(log)
    (folder / "netlists").mkdir(parents=True)
    for name in netlists:
        (folder / "netlists" / name).write_text("* cell\n")
    return folder


def flicker_run(folder, output=SUMMARY, returncode=0, corner="tt"):
    return collect(Run("flicker_depth", corner, folder, returncode, output), NAMES)


# reading a run

def test_known_summary_gives_the_worst_case(tmp_path):
    result = flicker_run(place(tmp_path))
    assert result.problem == ""
    assert result.values["depth_pct_20n_peak"] == 11.055
    assert cell(FLICKER[0], result) == (9.5312, False)
    assert cell(FLICKER[1], result) == (11.664, False)
    assert result.netlist == "schematic"


@pytest.mark.parametrize("first, second", [(9.5, 12.0), (12.0, 9.5)])
def test_worst_case_in_either_order(tmp_path, first, second):
    output = SUMMARY.replace("9.5312", str(first)).replace("11.664", str(second))
    result = flicker_run(place(tmp_path), output)
    assert cell(FLICKER[0], result)[0] == 9.5


@pytest.mark.parametrize("values", [[(98.6, "tt"), (3337.7, "ss_hot")], [(3337.7, "ss_hot"), (98.6, "tt")]])
def test_longer_pulse_is_the_worse_in_either_order(values):
    assert worst_of(values, PULSE.worst) == (3337.7, "ss_hot")
    assert worst_of(values, "min") == (98.6, "tt")


def test_bound_is_kept_with_its_figure(tmp_path):
    log = "flicker_depth: depth_pct_100p_trough is at its bound, a 1 % flicker already raises an output\n"
    result = flicker_run(place(tmp_path, log=log), SUMMARY.replace("9.5312", "1"))
    assert result.bounds == {"depth_pct_100p_trough": "a 1 % flicker already raises an output"}
    assert cell(FLICKER[0], result) == (1.0, True)


def test_mixed_netlists_name_the_extracted_cells(tmp_path):
    folder = place(tmp_path, netlists=("golar_core.spice", "golar_comparators.schematic.spice",
                                       "golar_latches.schematic.spice"))
    assert netlist_label(folder) == "golar_core extracted, golar_comparators and golar_latches schematic"


@pytest.mark.parametrize("output, returncode, message", [
    (SUMMARY.replace("11.055", "abc"), 0, "'abc' is not a number"),
    (SUMMARY.replace("11.055", "nan"), 0, "not a finite number"),
    (SUMMARY.replace("11.055", "11.0..11.1"), 0, "printed more than once"),
    (SUMMARY.replace("depth_pct_20n_peak=11.055, ", ""), 0, "no figure depth_pct_20n_peak"),
    (SUMMARY.replace(", supply=1.8", ", supply"), 0, "cannot read 'supply'"),
    (SUMMARY.replace("flicker_depth tt:", "flicker_depth ss_hot:"), 0, "0 summary lines"),
    (SUMMARY + SUMMARY, 0, "2 summary lines"),
    ("", 0, "0 summary lines"),
    (SUMMARY, 1, "signoff exit 1"),
    ("Traceback (most recent call last):\n  garbled\n", 2, "signoff exit 2: garbled"),
])
def test_garbled_or_failed_run_fails(tmp_path, output, returncode, message):
    result = flicker_run(place(tmp_path), output, returncode)
    assert message in result.problem
    assert result.values == {}


def test_missing_log_fails(tmp_path):
    assert "cannot read the deck's log" in flicker_run(place(tmp_path, log=None)).problem


def test_missing_netlists_fail(tmp_path):
    assert "no netlists" in flicker_run(place(tmp_path, netlists=())).problem


def test_bound_on_an_unknown_figure_fails(tmp_path):
    log = "flicker_depth: depth_pct_1E-10_peak is at its bound, a 40 % flicker raises nothing\n"
    assert "not a figure of the bench" in flicker_run(place(tmp_path, log=log)).problem


# the table

def runs_at(tmp_path, trough_by_corner):
    results = []
    for corner, trough in trough_by_corner.items():
        output = SUMMARY.replace("flicker_depth tt:", f"flicker_depth {corner}:").replace("9.5312", str(trough))
        results.append(flicker_run(place(tmp_path / corner, corner=corner), output, corner=corner))
    return results


@pytest.mark.parametrize("troughs, cells", [
    ({"tt": 9.53, "ss_hot": 4.25}, "| 9.53 | 4.25 | 4.25 at ss_hot | schematic |"),
    ({"tt": 4.25, "ss_hot": 9.53}, "| 4.25 | 9.53 | 4.25 at tt | schematic |"),
])
def test_table_worst_over_corners_in_either_order(tmp_path, troughs, cells):
    text = table(CONFIG, list(troughs), runs_at(tmp_path, troughs), "make characterise")
    row = next(line for line in text.splitlines() if line.startswith(f"| {FLICKER[0].about} |"))
    assert row.endswith(cells)
    assert text.startswith("# Characterisation\n\nGenerated by `make characterise` (characterise/run.py) from 2 runs")


def test_table_shows_a_failed_run_and_no_worst(tmp_path):
    results = runs_at(tmp_path, {"tt": 9.5})
    results += [flicker_run(place(tmp_path / "ss_hot", corner="ss_hot"), "", 1, corner="ss_hot")]
    text = table(CONFIG, ["tt", "ss_hot"], results, "make characterise")
    row = next(line for line in text.splitlines() if line.startswith(f"| {FLICKER[0].about} |"))
    assert "| 9.50 | failed | none, a run failed |" in row
    assert "1 runs failed" in text


# the runner against a stand-in for signoff

FAKE = textwrap.dedent("""\
    import sys
    from pathlib import Path
    args = sys.argv[1:]
    bench, corner, out = args[2], args[args.index("--corner") + 1], Path(args[args.index("--out") + 1])
    figures = {
        "flicker_depth": "depth_pct_100p_peak=11.7, depth_pct_100p_trough=9.53, depth_pct_20n_peak=11.1, depth_pct_20n_trough=10.4",
        "flicker_depth_slow": "depth_pct_100p_peak=95, depth_pct_100p_trough=53.8, depth_pct_20n_peak=42.9, depth_pct_20n_trough=35.9",
        "ramp_limit": "on_ramp_ms=3000, off_ramp_ms=42.1",
        "ramp_limit_slow": "on_ramp_ms=3000, off_ramp_ms=120",
        "adapt_pulse": "pulse_us=98.6",
        "adapt_pulse_slow": "pulse_us=3340",
    }[bench]
    if bench == "BROKEN" or (bench == "adapt_pulse" and corner == "ff_cold"):
        figures = "pulse_us=garbled"
    (out / "spec" / bench / corner).mkdir(parents=True, exist_ok=True)
    (out / "spec" / bench / corner / "run.log").write_text("")
    (out / "netlists").mkdir(exist_ok=True)
    (out / "netlists" / "golar_core.schematic.spice").write_text("* core\\n")
    print(f"{bench} {corner}: supply=1.8, {figures}")
""")


@pytest.fixture
def fake_signoff(tmp_path):
    script = tmp_path / "fake_signoff.py"
    script.write_text(FAKE)
    return f"{sys.executable} {script}"


def test_runner_writes_every_figure(tmp_path, fake_signoff, capsys):
    out = tmp_path / "out"
    assert main(["--signoff", fake_signoff, "--out", str(out), "--corners", "tt,ss_hot", "--workers", "2"]) == 0
    text = (out / "table.md").read_text()
    row = next(line for line in text.splitlines() if line.startswith(f"| {FLICKER[0].about} |"))
    assert "| 9.53 | 9.53 | 9.53 at tt |" in row
    assert "| Shortest adapt pulse that re-arms, slow mode | us | adapt_pulse_slow | 3340 | 3340 |" in text
    assert "12 runs, 0 failed" in capsys.readouterr().out


def test_runner_fails_on_a_garbled_run(tmp_path, fake_signoff):
    out = tmp_path / "out"
    assert main(["--signoff", fake_signoff, "--out", str(out), "--corners", "ff_cold"]) == 1
    assert "| adapt_pulse | ff_cold | none | failed: adapt_pulse at ff_cold, pulse_us: 'garbled' is not a number" \
        in (out / "table.md").read_text()


def test_runner_fails_without_signoff(tmp_path):
    assert main(["--signoff", str(tmp_path / "no_such_signoff"), "--out", str(tmp_path / "out"),
                 "--corners", "tt"]) == 1


def test_runner_refuses_a_configuration_without_its_benches(tmp_path):
    config = tmp_path / "other.toml"
    config.write_text('[[bench]]\nname = "flicker_depth"\ndeck = "benches/flicker_depth.sp"\n')
    assert main(["--config", str(config), "--out", str(tmp_path / "out")]) == 1


# the configuration

def test_configuration_holds_the_table_benches_and_ci_does_not():
    benches = read_benches(CONFIG)
    assert set(benches) == {figure.bench for figure in FIGURES}
    data = tomllib.loads((ROOT / CONFIG).read_text())
    assert data["include"] == "signoff/golar.toml"
    for bench in data["bench"]:
        assert (ROOT / bench["deck"]).is_file()
    for config in (ROOT / "signoff").glob("*.toml"):
        listed = {bench["name"] for bench in tomllib.loads(config.read_text()).get("bench", [])}
        assert not listed & set(benches), config.name
    assert set(CORNERS) == {"tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"}
