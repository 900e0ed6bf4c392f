"""Tests of the logic-window count."""

import shutil

import numpy as np
import pytest

from broken_inputs import BROKEN_CASES, CASES, place_broken
from measure import logic, wrdata

VDD = 1.8


def record(on_rise=30e-3, end=50e-3, vdd=VDD):
    """on rises at on_rise, off stays low, 1001 samples from 0 to end."""
    t = np.linspace(0, end, 1001)
    supply = np.full_like(t, vdd)
    on = np.where(t < on_rise, 0.02 * vdd, 0.98 * vdd)
    off = np.full_like(t, 0.02 * vdd)
    return t, on, off, supply


def write_record(path, t, on, off, supply):
    wrdata.write(path, {"time": t, "v(on)": on, "v(off)": off, "v(vdd)": supply})


def run(tmp_path, monkeypatch, capsys, *specs, options=()):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code = logic.main([*options, *specs])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err.splitlines()


def figures(lines):
    return [(line.split(" = ")[0], float(line.split(" = ")[1])) for line in lines]


def held(tmp_path, text, t, on, off, supply, rail_fraction=0.1):
    (tmp_path / "windows.txt").write_text(text)
    windows = logic.read_windows(tmp_path / "windows.txt")
    levels = {"v(on)": on, "v(off)": off}
    return [holds for holds, _ in logic.worst_levels(t, levels, supply, windows, rail_fraction)]


# known answer
def test_each_window_of_the_known_record(tmp_path):
    t, on, off, supply = record()
    text = (CASES / "logic_windows.txt").read_text()
    assert held(tmp_path, text, t, on, off, supply) == [True, True, True, False, False, False]


def test_cli_counts_the_windows_that_fail(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "run.txt", *record())
    shutil.copy(CASES / "logic_windows.txt", tmp_path / "windows.txt")
    code, out, err = run(tmp_path, monkeypatch, capsys, "run.txt:windows.txt:failed_windows")
    assert code == 0
    assert out == ["failed_windows = 3"]
    assert len(err) == 3
    assert "v(on) high 25m to 35m" in err[0] and "lowest 2.0 %" in err[0]
    assert "v(off) high 40m to 50m" in err[1] and "lowest 2.0 %" in err[1]
    assert "v(on) low 31m to 40m" in err[2] and "highest 98.0 %" in err[2]


def test_every_window_holding_counts_zero(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "run.txt", *record())
    (tmp_path / "windows.txt").write_text("v(on) low 0 29m\nv(on) high 31m 50m\nv(off) low 0 50m\n")
    code, out, err = run(tmp_path, monkeypatch, capsys, "run.txt:windows.txt:failed_windows")
    assert (code, out, err) == (0, ["failed_windows = 0"], [])


def test_the_vector_of_each_window_is_its_own(tmp_path):
    t, on, off, supply = record()
    text = "v(off) low 31m 50m\nv(on) high 31m 50m\n"
    assert held(tmp_path, text, t, on, off, supply) == [True, True]
    assert held(tmp_path, text, t, off, on, supply) == [False, False]


# thresholds
@pytest.mark.parametrize(
    "state, level, holds",
    [("high", 0.85, False), ("high", 0.89, False), ("high", 0.91, True), ("low", 0.15, False), ("low", 0.11, False), ("low", 0.09, True)],
)
def test_levels_are_judged_at_ten_percent_of_the_rails(tmp_path, state, level, holds):
    t, _, off, supply = record()
    on = np.full_like(t, level * VDD)
    assert held(tmp_path, f"v(on) {state} 10m 20m\n", t, on, off, supply) == [holds]


def test_one_sample_outside_the_band_fails_the_window(tmp_path):
    t, on, off, supply = record()
    on = on.copy()
    on[np.argmin(np.abs(t - 40e-3))] = 0.5 * VDD
    assert held(tmp_path, "v(on) high 35m 45m\nv(on) high 41m 50m\n", t, on, off, supply) == [False, True]


def test_window_edges_are_inclusive(tmp_path):
    t, on, off, supply = record(on_rise=30e-3)
    first_high = int(np.argmax(on > 0.5 * VDD))
    before, at = repr(float(t[first_high - 1])), repr(float(t[first_high]))
    text = f"v(on) high {at} 40m\nv(on) high {before} 40m\nv(on) low 0 {before}\nv(on) low 0 {at}\n"
    assert held(tmp_path, text, t, on, off, supply) == [True, False, True, False]


def test_rail_fraction_option_widens_the_band(tmp_path, monkeypatch, capsys):
    t, _, off, supply = record()
    write_record(tmp_path / "run.txt", t, np.full_like(t, 0.85 * VDD), off, supply)
    (tmp_path / "windows.txt").write_text("v(on) high 10m 20m\n")
    assert run(tmp_path, monkeypatch, capsys, "run.txt:windows.txt:n")[1] == ["n = 1"]
    assert run(tmp_path, monkeypatch, capsys, "run.txt:windows.txt:n", options=["--rail-fraction", "0.2"])[1] == ["n = 0"]


def test_supply_option_names_another_vector(tmp_path, monkeypatch, capsys):
    t, on, off, supply = record()
    wrdata.write(tmp_path / "run.txt", {"time": t, "v(on)": on, "v(off)": off, "v(avdd)": supply})
    (tmp_path / "windows.txt").write_text("v(on) high 31m 50m\n")
    assert run(tmp_path, monkeypatch, capsys, "run.txt:windows.txt:n")[0] == 1
    assert run(tmp_path, monkeypatch, capsys, "run.txt:windows.txt:n", options=["--supply", "v(avdd)"])[1] == ["n = 0"]


# moving supply
def test_levels_follow_a_drooping_supply(tmp_path):
    t, _, _, _ = record()
    supply = np.linspace(VDD, 1.5, t.size)
    on = 0.95 * supply
    off = 0.08 * supply
    assert on[-1] < 0.9 * VDD
    assert held(tmp_path, "v(on) high 0 50m\nv(off) low 0 50m\n", t, on, off, supply) == [True, True]


def test_a_level_that_misses_the_drooped_supply_fails(tmp_path):
    t, _, _, _ = record()
    supply = np.linspace(VDD, 1.5, t.size)
    on = np.full_like(t, 1.5)
    off = np.full_like(t, 0.16)
    assert on[0] / supply[0] < 0.9 and off[-1] / supply[-1] > 0.1
    assert held(tmp_path, "v(on) high 0 50m\nv(off) low 0 50m\n", t, on, off, supply) == [False, False]


# several arguments
@pytest.mark.parametrize("order", [("clean", "late"), ("late", "clean")])
def test_figures_come_in_argument_order(tmp_path, monkeypatch, capsys, order):
    write_record(tmp_path / "clean.txt", *record(on_rise=30e-3))
    write_record(tmp_path / "late.txt", *record(on_rise=45e-3))
    (tmp_path / "windows.txt").write_text("v(on) high 31m 50m\nv(on) low 0 29m\nv(off) low 0 50m\n")
    code, out, _ = run(tmp_path, monkeypatch, capsys, *(f"{name}.txt:windows.txt:{name}" for name in order))
    expected = {"clean": 0, "late": 1}
    assert code == 0
    assert figures(out) == [(name, expected[name]) for name in order]


def test_one_name_twice_prints_two_lines(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "clean.txt", *record(on_rise=30e-3))
    write_record(tmp_path / "late.txt", *record(on_rise=45e-3))
    (tmp_path / "windows.txt").write_text("v(on) high 31m 50m\n")
    code, out, _ = run(tmp_path, monkeypatch, capsys, "late.txt:windows.txt:n", "clean.txt:windows.txt:n")
    assert (code, out) == (0, ["n = 1", "n = 0"])


# broken inputs
@pytest.mark.parametrize("case", BROKEN_CASES)
def test_broken_records_fail(tmp_path, monkeypatch, capsys, case):
    place_broken(case, tmp_path)
    shutil.copy(CASES / "logic_windows.txt", tmp_path / "windows.txt")
    code, out, err = run(tmp_path, monkeypatch, capsys, "bad.txt:windows.txt:n")
    assert code == 1
    assert out == []
    assert len(err) == 1


BROKEN_WINDOWS = {
    "empty": "",
    "blank lines only": "\n  \n",
    "three fields": "v(on) high 33m\n",
    "five fields": "v(on) high 33m 40m 45m\n",
    "garbled time": "v(on) high 3x3m 40m\n",
    "unknown state": "v(on) up 33m 40m\n",
    "end before start": "v(on) high 40m 33m\n",
    "end at start": "v(on) high 33m 33m\n",
    "past the end": "v(on) high 33m 51m\n",
    "before the start": "v(on) low -1m 10m\n",
    "one sample": "v(on) high 32.99m 33.04m\n",
    "unknown vector": "v(out) high 33m 40m\n",
}


@pytest.mark.parametrize("text", BROKEN_WINDOWS.values(), ids=BROKEN_WINDOWS.keys())
def test_broken_windows_fail(tmp_path, monkeypatch, capsys, text):
    write_record(tmp_path / "run.txt", *record())
    (tmp_path / "windows.txt").write_text("v(off) low 0 50m\n" + text if text.strip() else text)
    code, out, err = run(tmp_path, monkeypatch, capsys, "run.txt:windows.txt:n")
    assert code == 1
    assert out == []
    assert len(err) == 1


def test_a_missing_windows_file_fails(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "run.txt", *record())
    code, out, err = run(tmp_path, monkeypatch, capsys, "run.txt:windows.txt:n")
    assert (code, out, len(err)) == (1, [], 1)
    assert "windows.txt" in err[0]


def test_a_supply_at_zero_fails(tmp_path, monkeypatch, capsys):
    t, on, off, supply = record()
    supply = np.where((t > 34e-3) & (t < 36e-3), 0.0, supply)
    write_record(tmp_path / "run.txt", t, on, off, supply)
    (tmp_path / "windows.txt").write_text("v(on) high 33m 40m\n")
    code, out, err = run(tmp_path, monkeypatch, capsys, "run.txt:windows.txt:n")
    assert (code, out, len(err)) == (1, [], 1)


def test_a_failure_in_a_later_argument_prints_no_figure(tmp_path, monkeypatch, capsys):
    write_record(tmp_path / "run.txt", *record())
    shutil.copy(CASES / "logic_windows.txt", tmp_path / "windows.txt")
    (tmp_path / "bad_windows.txt").write_text("v(on) high 40m 33m\n")
    code, out, err = run(tmp_path, monkeypatch, capsys, "run.txt:windows.txt:a", "run.txt:bad_windows.txt:b")
    assert (code, out, len(err)) == (1, [], 1)
