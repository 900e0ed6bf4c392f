"""Layout picture: pins and labels read from the GDS, the scale bar, and a GDS it cannot use."""

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
PLOT = ROOT / "layout/plot.py"
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)


def write_gds(path, width=130.0, height=90.0, labels=(), boundary=None):
    """A cell of one met3 box with labels (name, x, y, pin) on met3.label, each pin under a met3.pin square."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("demo_core")
    top.shapes(layout.layer(70, 20)).insert(db.DBox(0, 0, width, height))
    if boundary:
        top.shapes(layout.layer(235, 4)).insert(db.DBox(*boundary))
    for name, x, y, pin in labels:
        top.shapes(layout.layer(70, 5)).insert(db.DText(name, db.DTrans(db.DVector(x, y))))
        if pin:
            top.shapes(layout.layer(70, 16)).insert(db.DBox(x - 0.5, y - 0.5, x + 0.5, y + 0.5))
    layout.write(str(path))


def plot(tmp_path, gds):
    out = tmp_path / "core.png"
    completed = subprocess.run([PYTHON, str(PLOT), str(gds), str(out)], capture_output=True, text=True, cwd=ROOT)
    return completed, out


def test_pins_labels_and_scale(tmp_path):
    gds = tmp_path / "core.gds"
    write_gds(gds, labels=[
        ("vdd", 0.0, 60.0, True), ("iref", 0.0, 59.0, True), ("out", 130.0, 20.0, True),
        ("adapt", 60.0, 0.0, True), ("ref", 40.0, 90.0, False), ("vf", 50.0, 45.0, False),
    ])
    completed, out = plot(tmp_path, gds)
    assert completed.returncode == 0, completed.stderr
    assert "pins adapt iref out ref vdd, labels vf, scale bar 20 um" in completed.stdout
    assert out.read_bytes().startswith(b"\x89PNG")


def test_scale_bar_follows_the_width(tmp_path):
    gds = tmp_path / "small.gds"
    write_gds(gds, width=9.0, height=5.0, labels=[("vss", 0.0, 2.0, True)])
    completed, _ = plot(tmp_path, gds)
    assert completed.returncode == 0, completed.stderr
    assert "scale bar 2 um" in completed.stdout


@pytest.mark.parametrize("case", ["no labels", "missing"])
def test_a_gds_without_labels_or_no_gds_fails(tmp_path, case):
    gds = tmp_path / "core.gds"
    if case == "no labels":
        write_gds(gds)
    completed, out = plot(tmp_path, gds)
    assert completed.returncode != 0
    assert not out.exists()


def test_size_is_the_boundary_not_the_drawn_extent(tmp_path):
    gds = tmp_path / "core.gds"
    write_gds(gds, labels=[("vdd", 0.0, 60.0, True)], boundary=(0.0, 0.5, 130.0, 89.5))
    completed, _ = plot(tmp_path, gds)
    assert completed.returncode == 0, completed.stderr
    assert "130.0 x 89.0 um" in completed.stdout


def test_size_without_a_boundary_is_the_drawn_extent(tmp_path):
    gds = tmp_path / "core.gds"
    write_gds(gds, labels=[("vf", 50.0, 45.0, False)])
    completed, _ = plot(tmp_path, gds)
    assert completed.returncode == 0, completed.stderr
    assert "130.0 x 90.0 um" in completed.stdout


def test_title_takes_a_boundary_larger_than_the_shapes(tmp_path):
    gds = tmp_path / "golar_latches.gds"
    write_gds(gds, labels=[("on", 130.0, 20.0, True), ("set_on", 60.0, 45.0, False)], boundary=(-5.0, -4.0, 140.0, 96.0))
    completed, _ = plot(tmp_path, gds)
    assert completed.returncode == 0, completed.stderr
    assert "145.0 x 100.0 um" in completed.stdout
    assert "pins on, labels set_on" in completed.stdout


def test_legend_names_the_drawn_layers_only(tmp_path):
    gds = tmp_path / "core.gds"
    write_gds(gds, labels=[("vdd", 0.0, 60.0, True)], boundary=(0.0, 0.0, 130.0, 90.0))
    completed, _ = plot(tmp_path, gds)
    assert completed.returncode == 0, completed.stderr
    assert completed.stdout.rstrip().endswith("legend met3 prBoundary")


def test_the_cell_named_after_the_file_is_drawn(tmp_path):
    gds = tmp_path / "golar_comparators.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    for name, width in (("spare_cell", 40.0), ("golar_comparators", 60.0)):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, width, 30.0))
        cell.shapes(layout.layer(68, 5)).insert(db.DText("out", db.DTrans(db.DVector(0, 10))))
    layout.write(str(gds))
    completed, _ = plot(tmp_path, gds)
    assert completed.returncode == 0, completed.stderr
    assert "60.0 x 30.0 um" in completed.stdout
