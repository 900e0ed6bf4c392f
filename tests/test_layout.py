"""The drawn core's light shield and pins, with the planted layout cases in tests/cases."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "golar_core.tcl"
SHIELD = ROOT / "layout" / "shield.py"
SCHEMATIC = ROOT / "spice" / "golar_core.spice"
CASES = ROOT / "tests" / "cases"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "python3")
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"


def draw(folder, patch=None):
    """Draw a copy of the layout script, with a case patch applied, into folder."""
    assert shutil.which("magic"), "magic is not installed"
    assert MAGICRC.is_file(), f"no Magic setup for the PDK at {MAGICRC}"
    script = folder / "layout" / "golar_core.tcl"
    script.parent.mkdir(parents=True)
    shutil.copy(SCRIPT, script)
    shutil.copy(SCRIPT.parent / "primitives.tcl", script.parent)
    if patch:
        result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder,
                                capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=300)
    gds = folder / "golar_core.gds"
    assert result.returncode == 0 and gds.is_file(), result.stderr[-2000:]
    return gds


def shield(gds, *options):
    return subprocess.run([PYTHON_EXE, str(SHIELD), str(gds), *options],
                          capture_output=True, text=True, timeout=300)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals and not name.startswith("#"):
            values[name] = float(value)
    assert {"uncovered_um2", "met5_off_vss_um2", "pins_off_boundary"} <= set(values), result.stdout
    return values


def edit_gds(source, target, drop):
    """Copy a GDS without the given layers in its top cell, using KLayout's own Python."""
    code = (
        "import sys, klayout.db as db\n"
        "layout = db.Layout(); layout.read(sys.argv[1])\n"
        "top = layout.top_cell()\n"
        "for layer, datatype in [(int(a), int(b)) for a, b in (s.split('/') for s in sys.argv[3:])]:\n"
        "    index = layout.find_layer(layer, datatype)\n"
        "    if index is not None:\n"
        "        top.shapes(index).clear()\n"
        "layout.write(sys.argv[2])\n"
    )
    result = subprocess.run([PYTHON_EXE, "-c", code, str(source), str(target), *drop],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return target


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return draw(tmp_path_factory.mktemp("clean"))


def test_clean_layout_is_shielded_with_every_pin_at_the_boundary(clean):
    values = figures(shield(clean, "--netlist", str(SCHEMATIC)))
    assert values["uncovered_um2"] == 0
    assert values["met5_off_vss_um2"] == 0
    assert values["pins_off_boundary"] == 0


def test_hole_in_the_plane_is_uncovered_area(tmp_path):
    gds = draw(tmp_path, CASES / "layout_plane_hole.patch")
    values = figures(shield(gds, "--netlist", str(SCHEMATIC)))
    assert values["uncovered_um2"] > 5
    assert values["pins_off_boundary"] == 0


def test_pin_inside_the_boundary_is_named(tmp_path):
    gds = draw(tmp_path, CASES / "layout_pin_inside.patch")
    result = shield(gds, "--netlist", str(SCHEMATIC))
    values = figures(result)
    assert values["pins_off_boundary"] == 1
    assert "pin off the boundary: adapt" in result.stdout
    assert values["uncovered_um2"] == 0


def test_port_without_a_pin_counts(clean, tmp_path):
    netlist = tmp_path / "ports.spice"
    ports = SCHEMATIC.read_text()
    assert " adapt slow\n" in ports
    netlist.write_text(ports.replace(" adapt slow\n", " adapt slow wake\n", 1))
    result = shield(clean, "--netlist", str(netlist))
    assert figures(result)["pins_off_boundary"] == 1
    assert "wake (no pin shape)" in result.stdout


def test_plane_that_misses_vss_leaves_everything_open(clean, tmp_path):
    gds = edit_gds(clean, tmp_path / "no_via4.gds", ["71/44"])
    values = figures(shield(gds))
    assert values["uncovered_um2"] > 1000
    assert values["met5_off_vss_um2"] > 1000


@pytest.mark.parametrize("drop, message", [(["235/4"], "no prBoundary"), (["72/20"], "no met5")])
def test_layout_without_boundary_or_plane_fails(clean, tmp_path, drop, message):
    result = shield(edit_gds(clean, tmp_path / "edited.gds", drop))
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_gds_fails(tmp_path):
    result = shield(tmp_path / "golar_core.gds")
    assert result.returncode != 0
    assert "no GDS" in result.stderr


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "golar_core.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    result = shield(gds)
    assert result.returncode != 0
    assert "shield:" in result.stderr


@pytest.mark.parametrize("patch", sorted((ROOT / "tests" / "faults").glob("*.patch")), ids=lambda p: p.stem)
def test_fault_applies_to_the_present_files(patch):
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def well_of_label(gds, label):
    """Area and perimeter (um2, um) of the drawn n-well under the metal label given."""
    code = (
        "import sys, klayout.db as db\n"
        "layout = db.Layout(); layout.read(sys.argv[1])\n"
        "top = layout.top_cell(); dbu = layout.dbu\n"
        "wells = db.Region(top.begin_shapes_rec(layout.layer(64, 20))).merged()\n"
        "spots = [shape.text.position() for layer in (67, 68) for shape in\n"
        "         top.shapes(layout.layer(layer, 5)).each() if shape.is_text() and shape.text.string == sys.argv[2]]\n"
        "hits = [well for well in wells.each() for spot in spots if well.inside(spot)]\n"
        "if len(hits) != 1: sys.exit(f'{len(hits)} wells under the label {sys.argv[2]}')\n"
        "print(hits[0].area() * dbu * dbu, hits[0].perimeter() * dbu)\n"
    )
    result = subprocess.run([PYTHON_EXE, "-c", code, str(gds), label], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    area, perimeter = (float(value) for value in result.stdout.split())
    return area, perimeter


# Magic extracts no junction from a well to the substrate, so the channel carries the floating
# element well's junction by hand, and it must stay the size of the well drawn.
def test_channel_well_junction_matches_the_drawn_well(clean):
    channel = (ROOT / "spice" / "golar_channel.spice").read_text()
    line = next(line for line in channel.splitlines() if line.startswith("Dwell "))
    words = dict(word.split("=") for word in line.split() if "=" in word)
    assert line.split()[1:3] == ["vss", "xcore.well"]
    area, perimeter = well_of_label(clean, "well")
    assert float(words["area"]) == pytest.approx(area, rel=0.01)
    assert float(words["pj"]) == pytest.approx(perimeter, rel=0.01)


def test_well_label_missing_fails(clean):
    with pytest.raises(AssertionError, match="0 wells under the label"):
        well_of_label(clean, "nowell")
