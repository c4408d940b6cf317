# ----------------------------------------------------------------
# label_nets.py   DEF net names onto a copy of the routed GDS
# ----------------------------------------------------------------
"""Copy a routed GDS with a text label for every internal net of its
DEF, on the first point of the net's routing, so that Magic's flat
extraction names those nets as the structural netlist does. Ports are
labelled by the flow already.

usage: python3 kit/label_nets.py GDS DEF TOP OUT
"""
import re
import sys

import klayout.db as db

# sky130 text layers of the routing layers
TEXT_LAYERS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5),
               "met4": (71, 5), "met5": (72, 5)}


def fail(message):
    sys.exit(f"label_nets: {message}")


def section(text, name, path):
    found = re.search(rf"^\s*{name}\s+(\d+)\s*;(.*?)^\s*END\s+{name}\b", text, re.S | re.M)
    if not found:
        fail(f"{path} has no {name} section")
    entries = [entry.strip() for entry in re.split(r";\s*$", found.group(2), flags=re.M) if entry.strip()]
    if len(entries) != int(found.group(1)):
        fail(f"{path} announces {found.group(1)} {name} and holds {len(entries)}")
    return entries


def routed_nets(def_path):
    text = open(def_path).read()
    units = re.search(r"UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text)
    if not units:
        fail(f"{def_path} gives no DEF units")
    pins = {re.match(r"-\s+(\S+)", entry).group(1) for entry in section(text, "PINS", def_path)}
    points = {}
    for entry in section(text, "NETS", def_path):
        name = re.match(r"-\s+(\S+)", entry)
        if not name:
            fail(f"{def_path}: unreadable net '{entry[:60]}'")
        name = name.group(1)
        if name in pins:
            continue
        route = re.search(r"\+\s+ROUTED\s+(\S+)\s+\(\s*(-?\d+)\s+(-?\d+)", entry)
        if not route:
            fail(f"{def_path}: net {name} has no routing")
        layer, x, y = route.groups()
        if layer not in TEXT_LAYERS:
            fail(f"{def_path}: net {name} starts on {layer}")
        points[name] = (layer, int(x), int(y))
    return int(units.group(1)), points


def main(gds_path, def_path, top_name, out_path):
    layout = db.Layout()
    layout.read(gds_path)
    top = layout.cell(top_name)
    if top is None:
        fail(f"{gds_path} has no cell {top_name}")
    units, points = routed_nets(def_path)
    scale = 1.0 / units / layout.dbu
    for name, (layer, x, y) in sorted(points.items()):
        target = layout.layer(*TEXT_LAYERS[layer])
        top.shapes(target).insert(db.Text(name, db.Trans(round(x * scale), round(y * scale))))
    layout.write(out_path)
    print(f"label_nets: labelled {len(points)} nets in {out_path}")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        fail(__doc__.strip().splitlines()[-1])
    main(*sys.argv[1:])
