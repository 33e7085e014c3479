import argparse
import sys

import klayout.db as db

from layers import CUTS, LABEL_DATATYPE, LAYERS, METALS

# instances that count as one device unit, and the point of their own cell that sits on
# the net which names the device: the gate ring of an RF cell, the drain bus of a replica unit
UNITS = {
    "lna_core": ("rfnmos", lambda cell: db.DPoint(0.86, cell.dbbox().center().y), "gate"),
    "replica_pair": ("replica_unit", lambda cell: db.DPoint(cell.dbbox().center().x, 2.4), "drain"),
}


def traced(layout, top):
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metals = [tracer.make_layer(layout.layer(*LAYERS[name]), name) for name in METALS]
    cuts = [tracer.make_layer(layout.layer(*LAYERS[name]), name) for name in CUTS]
    for metal in metals:
        tracer.connect(metal)
    for lower, cut, upper in zip(metals, cuts, metals[1:]):
        tracer.connect(lower, cut)
        tracer.connect(cut, upper)
    for name, metal in zip(METALS, metals):
        tracer.connect(metal, tracer.make_text_layer(layout.layer(LAYERS[name][0], LABEL_DATATYPE), f"{name}_label"))
    tracer.extract_netlist()
    return tracer, metals[0]


def groups(path, name):
    prefix, probe_point, terminal = UNITS[name]
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(name)
    if top is None:
        raise RuntimeError(f"{path} has no cell {name}")
    tracer, metal1 = traced(layout, top)
    found = {}
    for instance in top.each_inst():
        if not instance.cell.name.startswith(prefix):
            continue
        trans = instance.dcplx_trans
        net = tracer.probe_net(metal1, trans * probe_point(instance.cell))
        label = net.expanded_name() if net else "unconnected"
        found.setdefault(label, []).append(trans * instance.cell.dbbox().center())
    if not found:
        raise RuntimeError(f"{path}: no instance of {prefix} in {name}")
    return terminal, found


def main():
    parser = argparse.ArgumentParser(description="centroid and second moment of each device's units, by the net that names it")
    parser.add_argument("gds")
    parser.add_argument("cell", choices=sorted(UNITS))
    arguments = parser.parse_args()
    try:
        terminal, found = groups(arguments.gds, arguments.cell)
    except RuntimeError as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1

    print(f"| {terminal} net | units | centroid x (um) | centroid y (um) | mean r^2 about it (um^2) |")
    print("|---|---|---|---|---|")
    for label in sorted(found):
        points = found[label]
        x = sum(p.x for p in points) / len(points)
        y = sum(p.y for p in points) / len(points)
        moment = sum((p.x - x) ** 2 + (p.y - y) ** 2 for p in points) / len(points)
        print(f"| {label} | {len(points)} | {x:.3f} | {y:.3f} | {moment:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
