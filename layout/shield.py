"""Light shield and pin check of a drawn core: shield.py GDS [--cell NAME] [--netlist SPICE]

Prints the device and MIM area that the vss plane on met5 leaves open, the met5 area that
is not on vss, and the ports whose pin shape does not reach the prBoundary.
"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

BOUNDARY = (235, 4)

# areas the plane must cover: diffusion (and with it every MOS channel), taps, wells, MIM
DEVICE_LAYERS = {"diff": (65, 20), "tap": (65, 44), "nwell": (64, 20), "capm": (89, 44)}

# metal, label, pin and the via above, from met1 up
METALS = [
    ("met1", (68, 20), (68, 5), (68, 16), (68, 44)),
    ("met2", (69, 20), (69, 5), (69, 16), (69, 44)),
    ("met3", (70, 20), (70, 5), (70, 16), (70, 44)),
    ("met4", (71, 20), (71, 5), (71, 16), (71, 44)),
    ("met5", (72, 20), (72, 5), (72, 16), None),
]
GROUND = "vss"


class CheckError(Exception):
    pass


def load(path, cell_name):
    if not Path(path).is_file():
        raise CheckError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path} is not a readable GDS ({error})") from None
    if cell_name:
        if not layout.has_cell(cell_name):
            raise CheckError(f"{path} has no cell {cell_name}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path} has {len(tops)} top cells; name one with --cell")
    return layout, tops[0]


def region(layout, cell, spec, flat=True):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    if flat:
        return db.Region(cell.begin_shapes_rec(index))
    return db.Region(cell.shapes(index))


def netlist_ports(path, cell_name):
    if not Path(path).is_file():
        raise CheckError(f"no netlist at {path}")
    text = Path(path).read_text()
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\s*\.subckt\s+{re.escape(cell_name)}\s+(.*)$", text,
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise CheckError(f"{path} has no .subckt {cell_name}")
    return [word for word in match.group(1).split() if "=" not in word]


def pins(layout, cell):
    """Each labelled pin of the top cell: name -> list of (metal, box)."""
    found = {}
    for metal, _, label_spec, pin_spec, _ in METALS:
        shapes = region(layout, cell, pin_spec, flat=False)
        for label_layer in (label_spec, pin_spec):
            index = layout.find_layer(*label_layer)
            if index is None:
                continue
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                point = shape.text.trans.disp
                probe = db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)
                for polygon in shapes.interacting(db.Region(probe)).each():
                    entry = (metal, polygon.bbox())
                    if entry not in found.setdefault(shape.text.string, []):
                        found[shape.text.string].append(entry)
    return found


def ground_net_met5(layout, cell, pin_shapes):
    """The met5 that reaches the vss pin through the via stack."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {}
    for metal, drawing, label, _, via in METALS:
        layers[metal] = l2n.make_layer(layout.layer(*drawing), metal)
        l2n.connect(layers[metal])
        text = l2n.make_text_layer(layout.layer(*label), metal + "_label")
        l2n.connect(layers[metal], text)
        if via:
            layers[metal + "_via"] = l2n.make_layer(layout.layer(*via), metal + "_via")
    for lower, upper in zip(METALS, METALS[1:]):
        cut = layers[lower[0] + "_via"]
        l2n.connect(cut)
        l2n.connect(layers[lower[0]], cut)
        l2n.connect(cut, layers[upper[0]])
    l2n.extract_netlist()

    plane = db.Region()
    for metal, box in pin_shapes.get(GROUND, []):
        net = l2n.probe_net(layers[metal], box.center())
        if net is not None:
            plane += l2n.shapes_of_net(net, layers["met5"], True)
    return plane.merged()


def check(path, cell_name=None, netlist=None):
    layout, cell = load(path, cell_name)
    dbu = layout.dbu

    boundary = region(layout, cell, BOUNDARY, flat=False).merged()
    if boundary.is_empty():
        raise CheckError(f"{cell.name} has no prBoundary ({BOUNDARY[0]}/{BOUNDARY[1]}) of its own")
    met5 = region(layout, cell, METALS[-1][1]).merged()
    if met5.is_empty():
        raise CheckError(f"{cell.name} has no met5, so no light shield")

    found = pins(layout, cell)
    if GROUND not in found:
        raise CheckError(f"{cell.name} has no {GROUND} pin, so the plane's net is unknown")
    plane = ground_net_met5(layout, cell, found)

    devices = db.Region()
    for spec in DEVICE_LAYERS.values():
        devices += region(layout, cell, spec)
    devices.merge()
    if devices.is_empty():
        raise CheckError(f"{cell.name} has no diffusion, tap, well or MIM to shield")
    uncovered = devices - plane

    expected = netlist_ports(netlist, cell.name) if netlist else sorted(found)
    edge = boundary.bbox()
    off = []
    for name in expected:
        shapes = found.get(name, [])
        if not shapes:
            off.append((name, "no pin shape"))
            continue
        touching = [box for metal, box in shapes if box.touches(edge) and (
            box.left <= edge.left or box.right >= edge.right
            or box.bottom <= edge.bottom or box.top >= edge.top)]
        if not touching:
            metal, box = shapes[0]
            off.append((name, f"{metal} pin at {box.to_dtype(dbu)} inside the boundary"))
        elif not any(metal in ("met3", "met4") for metal, _ in shapes):
            off.append((name, "pin is not on met3 or met4"))

    return {
        "cell": cell.name,
        "device_um2": devices.area() * dbu * dbu,
        "plane_um2": plane.area() * dbu * dbu,
        "uncovered_um2": uncovered.area() * dbu * dbu,
        "uncovered": [polygon.bbox().to_dtype(dbu) for polygon in uncovered.each()],
        "met5_off_vss_um2": (met5 - plane).area() * dbu * dbu,
        "off": off,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    parser.add_argument("--netlist", help="SPICE file whose .subckt of the cell lists the ports")
    args = parser.parse_args(argv)
    try:
        result = check(args.gds, args.cell, args.netlist)
    except CheckError as error:
        print(f"shield: {error}", file=sys.stderr)
        return 2

    print(f"# {result['cell']}: {result['device_um2']:.1f} um2 of devices and MIM, "
          f"{result['plane_um2']:.1f} um2 of vss plane on met5")
    for box in result["uncovered"][:20]:
        print(f"# open to light: {box}")
    for name, why in result["off"]:
        print(f"# pin off the boundary: {name} ({why})")
    print(f"uncovered_um2 = {result['uncovered_um2']:.3f}")
    print(f"met5_off_vss_um2 = {result['met5_off_vss_um2']:.3f}")
    print(f"pins_off_boundary = {len(result['off'])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
