import argparse
import math
import os
import re
import shlex
import sys
import tempfile
from collections import Counter, defaultdict
from dataclasses import dataclass, field

import klayout.db as db

from layers import LAYERS

RF_CELLS = ("rfnmos", "rfpmos")
MOS_CLASSES = ("msubckt", "mosfet", "fet")
ACTIV, GATPOLY = LAYERS["Activ"], LAYERS["GatPoly"]
SIZE_KEYS = ("ad", "as", "pd", "ps", "w", "l", "ng", "m", "pre_layout", "rfmode")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class MergeError(Exception):
    pass


def number(word, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)", word.lower())
    if not match:
        raise MergeError(f"{where}: cannot read the number '{word}'")
    return float(match[1]) * SCALES[match[2]]


def close(a, b):
    return math.isclose(a, b, rel_tol=1e-3, abs_tol=1e-6)


def where_um(x, y):
    return f"({x:.3f}, {y:.3f})"


# SPICE

@dataclass
class Element:
    name: str
    nodes: list
    model: str
    values: dict
    where: str

    def size(self, key, default=None):
        if key not in self.values:
            if default is None:
                raise MergeError(f"{self.where}: {self.name} has no {key}")
            return default
        return number(self.values[key], self.where)


def cards(path):
    """[line number, text with its continuations, raw lines] for each card of a SPICE file."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MergeError(f"cannot read {path}: {error.strerror}") from None
    found = []
    for index, line in enumerate(lines, 1):
        if line.startswith("+") and found:
            found[-1][1] += " " + line[1:]
            found[-1][2].append(line)
        else:
            found.append([index, line, [line]])
    return found


def element(text, where):
    words = re.sub(r"\s[$;].*", "", text).split()
    cut = next((n for n, word in enumerate(words) if "=" in word), len(words))
    if cut < 3 or any(not re.fullmatch(r"[^=\s]+=[^=\s]+", word) for word in words[cut:]):
        raise MergeError(f"{where}: cannot read '{text.strip()[:60]}'")
    values = dict(word.lower().split("=") for word in words[cut:])
    return Element(words[0], words[1:cut - 1], words[cut - 1].lower(), values, where)


def subcircuit(path, name):
    ports, elements, inside = None, [], False
    for index, text, _ in cards(path):
        words = text.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "XxMm":
            elements.append(element(text, f"{path}:{index}"))
    if ports is None:
        raise MergeError(f"{path} holds no .subckt {name}")
    return ports, elements


# MAGIC'S EXTRACTION

@dataclass
class Finger:
    model: str
    x: float
    y: float
    w: float
    l: float
    gate: str
    bulk: str
    ends: list  # (node, area um2 or None, perimeter um or None)
    where: str
    home: object = None  # the drawn cell, "plain" outside every cell or in a dummy
    line: int = -1

    @property
    def place(self):
        return where_um(self.x, self.y)


def magic_unit(folder):
    log = os.path.join(folder, "extract.log")
    try:
        match = re.search(r"^UNIT (\S+)", open(log).read(), re.M)
    except OSError as error:
        raise MergeError(f"cannot read {log}: {error.strerror}") from None
    if not match:
        raise MergeError(f"{log} gives no UNIT")
    return number(match[1], log)


def fingers_of(folder, unit):
    path = os.path.join(folder, "flat.ext")
    found, same = [], {}

    def name(node):
        while node in same:
            node = same[node]
        return node

    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MergeError(f"cannot read {path}: {error.strerror}") from None
    for index, line in enumerate(lines, 1):
        where = f"{path}:{index}"
        try:
            words = shlex.split(line)
        except ValueError:
            raise MergeError(f"{where}: cannot read '{line[:60]}'") from None
        if words[:1] == ["scale"]:
            # lambda in centimicrons; it must agree with the UNIT that Magic printed
            if len(words) != 4 or not close(number(words[3], where) * 0.01, unit):
                raise MergeError(f"{where}: the scale disagrees with UNIT {unit} um in extract.log")
        elif words[:1] == ["equiv"] and len(words) == 3:
            first, second = name(words[1]), name(words[2])
            if first != second:
                same[second] = first
        elif words[:1] == ["device"] and len(words) > 2 and words[1] in MOS_CLASSES and "mos" in words[2].lower():
            found.append(finger(words, unit, where, line))
    return [aliased(one, name) for one in found]


def finger(words, unit, where, line):
    try:
        x1, y1, x2, y2 = (int(word) for word in words[3:7])
        rest = words[7:]
        cut = next(n for n, word in enumerate(rest) if "=" not in word)
        sizes = dict(word.split("=", 1) for word in rest[:cut])
        bulk, triples = rest[cut], rest[cut + 1:]
        if len(triples) != 9:
            raise ValueError
        gate, ends = triples[0], []
        for node, _, attributes in zip(triples[3::3], triples[4::3], triples[5::3]):
            if "," in attributes:
                area, perimeter = (int(part) for part in attributes.split(","))
                ends.append((node, area * unit ** 2, perimeter * unit))
            else:
                ends.append((node, None, None))  # Magic gives no area where both ends are one node
        w, l = int(sizes["w"]) * unit, int(sizes["l"]) * unit
    except (ValueError, KeyError, StopIteration):
        raise MergeError(f"{where}: cannot read '{line[:60]}'") from None
    return Finger(words[2].lower(), (x1 + x2) / 2 * unit, (y1 + y2) / 2 * unit, w, l, gate, bulk, ends, where)


def aliased(one, name):
    one.gate, one.bulk = name(one.gate), name(one.bulk)
    one.ends = [(name(node), area, perimeter) for node, area, perimeter in one.ends]
    return one


def magic_lines(folder, netlist, models):
    """The netlist's MOS lines, with Magic's own node names from flat.spice; X numbers match line for line."""
    path = os.path.join(folder, "flat.spice")
    magic = [element(text, f"{path}:{index}") for index, text, _ in cards(path) if text[:1].upper() == "X"]
    ours = [(n, one) for n, one in enumerate(netlist) if one and one.name[:1].upper() == "X"]
    if len(magic) != len(ours):
        raise MergeError(f"{path} has {len(magic)} devices where the netlist has {len(ours)}")
    nets, lines = {}, {}
    for theirs, (n, one) in zip(magic, ours):
        if theirs.name != one.name or theirs.model != one.model:
            raise MergeError(f"{theirs.where} is {theirs.name} {theirs.model} where the netlist has {one.name} {one.model}")
        if one.model not in models:
            continue
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if not close(theirs.size(key), one.size(key)):
                raise MergeError(f"{one.where}: {one.name} has {key}={one.values[key]} where {theirs.where} has {theirs.values[key]}")
        for node, net in zip(theirs.nodes, one.nodes):
            if nets.setdefault(node, net) != net:
                raise MergeError(f"{theirs.where}: Magic's node {node} is both {nets[node]} and {net} in the netlist")
        lines[n] = theirs
    return lines, nets


# DRAWN RF CELLS

@dataclass(eq=False)
class Cell:
    kind: str
    x: float
    y: float
    outline: db.DBox
    gates: list  # (DPolygon in the top cell's um, w)
    w: float
    l: float
    fingers: list = field(default_factory=list)
    dummy: bool = False

    @property
    def place(self):
        return f"{self.kind} at {where_um(self.x, self.y)}"


def gate_sizes(cell, layout):
    """Each GatPoly over Activ of a cell as (polygon, w, l), in the cell's own dbu."""
    activ = db.Region(cell.begin_shapes_rec(layout.layer(*ACTIV)))
    poly = db.Region(cell.begin_shapes_rec(layout.layer(*GATPOLY)))
    diffusion = activ - poly
    found = []
    for gate in (activ & poly).each_merged():
        box = gate.bbox()
        across = db.Region([db.Box(box.left - 1, box.bottom, box.left, box.top), db.Box(box.right, box.bottom, box.right + 1, box.top)])
        along = db.Region([db.Box(box.left, box.bottom - 1, box.right, box.bottom), db.Box(box.left, box.top, box.right, box.top + 1)])
        sideways, upright = not (diffusion & across).is_empty(), not (diffusion & along).is_empty()
        if not gate.is_box() or sideways == upright:
            raise MergeError(f"{cell.name}: the gate at {box.to_dtype(layout.dbu)} is no plain finger")
        w, l = (box.height(), box.width()) if sideways else (box.width(), box.height())
        found.append((gate, w * layout.dbu, l * layout.dbu))
    return found


def drawn_cells(path, name):
    """Every rfnmos and rfpmos instance under the top cell, at any depth."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MergeError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    if not layout.has_cell(name):
        raise MergeError(f"{path} has no cell {name}")
    found, sizes = [], {}
    walk = layout.cell(name).begin_instances_rec()
    while not walk.at_end():
        child = walk.inst_cell()
        kind = re.sub(r"\$\d+$", "", child.basic_name())
        if kind in RF_CELLS:
            if child.cell_index() not in sizes:
                sizes[child.cell_index()] = gate_sizes(child, layout)
            gates = sizes[child.cell_index()]
            if not gates:
                raise MergeError(f"{path}: the {kind} cell {child.name} has no GatPoly over Activ")
            if any(not close(l, gates[0][2]) for _, _, l in gates):
                raise MergeError(f"{path}: the {kind} cell {child.name} has fingers of different lengths")
            trans = walk.dtrans() * walk.inst_dtrans()
            found.append(Cell(kind, trans.disp.x, trans.disp.y, child.dbbox().transformed(trans),
                              [(gate.to_dtype(layout.dbu).transformed(trans), w) for gate, w, _ in gates],
                              sum(w for _, w, _ in gates), gates[0][2]))
        walk.next()
    return sorted(found, key=lambda cell: (round(cell.y, 3), round(cell.x, 3)))


def place_fingers(fingers, cells):
    for one in fingers:
        point = db.DPoint(one.x, one.y)
        holders = [(cell, w) for cell in cells for gate, w in cell.gates if gate.inside(point)]
        if len(holders) > 1:
            raise MergeError(f"the finger at {one.place} lies on the gates of two drawn cells")
        if holders:
            cell, w = holders[0]
            if not (close(one.w, w) and close(one.l, cell.l)):
                raise MergeError(f"the finger at {one.place} is w={one.w:g}u l={one.l:g}u, unlike the gates of the {cell.place}")
            cell.fingers.append(one)
            one.home = cell
            continue
        inside = [cell for cell in cells if cell.outline.contains(point)]
        if inside:
            raise MergeError(f"left-over finger: the device at {one.place} lies inside the {inside[0].place} but on none of its gates")
        one.home = "plain"

    # finger counts
    for cell in cells:
        if not cell.fingers:
            raise MergeError(f"missing device: the {cell.place} has no fingers in the extraction")
        if len(cell.fingers) != len(cell.gates):
            raise MergeError(f"the {cell.place} has {len(cell.fingers)} fingers in the extraction, drawn with ng={len(cell.gates)}")
        for gate, _ in cell.gates:
            if sum(gate.inside(db.DPoint(one.x, one.y)) for one in cell.fingers) != 1:
                raise MergeError(f"the {cell.place} has fingers that do not sit one to a gate")


# MATCHING FINGERS TO NETLIST LINES

def shape(line):
    """A MOS line as model, gate, bulk, w, l and each end's (node, area, perimeter), orientation aside."""
    ends = sorted([(line.nodes[0], round(line.size("ad") * 1e12, 6), round(line.size("pd") * 1e6, 6)),
                   (line.nodes[2], round(line.size("as") * 1e12, 6), round(line.size("ps") * 1e6, 6))])
    return (line.model, line.nodes[1], line.nodes[3], round(line.size("w") * 1e6, 4), round(line.size("l") * 1e6, 4), tuple(ends))


def fits(one, kind):
    model, gate, bulk, w, l, ends = kind
    if (model, gate, bulk) != (one.model, one.gate, one.bulk) or not (close(w, one.w) and close(l, one.l)):
        return False
    for order in (ends, ends[::-1]):
        if all(node == net and (area is None or close(area, a) and close(perimeter, p))
               for (node, area, perimeter), (net, a, p) in zip(one.ends, order)):
            return True
    return False


def match_lines(fingers, lines):
    """Give every finger a line of flat.spice. Lines of one shape are interchangeable, so any of them will do."""
    kinds = defaultdict(list)
    for n, line in lines.items():
        kinds[shape(line)].append(n)
    by_nets = defaultdict(list)
    for kind in kinds:
        by_nets[kind[:5] + (tuple(sorted(net for net, _, _ in kind[5])),)].append(kind)
    if len(fingers) != len(lines):
        raise MergeError(f"flat.spice has {len(lines)} MOS lines for {len(fingers)} devices in flat.ext")
    options = []
    for one in fingers:
        key = (one.model, one.gate, one.bulk, round(one.w, 4), round(one.l, 4), tuple(sorted(node for node, _, _ in one.ends)))
        options.append([kind for kind in by_nets.get(key, []) if fits(one, kind)])
        if not options[-1]:
            raise MergeError(f"{one.where}: the finger at {one.place} matches no line of flat.spice")

    # Magic leaves the area of an end unknown where both ends are one node, so such a
    # finger fits lines of several shapes. That is only safe while they all go alike.
    root = {}

    def find(kind):
        while root.get(kind, kind) != kind:
            kind = root[kind]
        return kind

    for found in options:
        for kind in found[1:]:
            root[find(kind)] = find(found[0])
    homes, spread = defaultdict(set), Counter(find(kind) for kind in kinds)
    for one, found in zip(fingers, options):
        homes[find(found[0])].add(one.home)
    for top, seen in homes.items():
        if spread[top] > 1 and len(seen) > 1:
            raise MergeError(f"fingers on Magic's node {top[1]} fit lines of flat.spice of several shapes and lie in different cells")

    # one line each, moving earlier fingers along where needed
    taken = defaultdict(list)

    def settle(index, seen):
        for kind in options[index]:
            if kind in seen:
                continue
            seen.add(kind)
            if len(taken[kind]) < len(kinds[kind]):
                taken[kind].append(index)
                return True
            for other in list(taken[kind]):
                if settle(other, seen):
                    taken[kind].remove(other)
                    taken[kind].append(index)
                    return True
        return False

    for index in sorted(range(len(fingers)), key=lambda n: len(options[n])):
        if not settle(index, set()):
            raise MergeError(f"{fingers[index].where}: no line of flat.spice is left for the finger at {fingers[index].place}")
    for kind, indices in taken.items():
        for index, n in zip(indices, kinds[kind]):
            fingers[index].line = n


# RESTORED CELLS

def restore(cell, netlist, wanted, ports, schematic):
    """One instance of the cell, its ends in the schematic's orientation and its areas summed by net."""
    lines = [netlist[one.line] for one in cell.fingers]
    first = min(lines, key=lambda line: int(re.sub(r"\D", "", line.name) or 0))
    common = {(line.model, line.nodes[1], line.nodes[3], line.values.get("l")) for line in lines}
    if len(common) != 1:
        raise MergeError(f"the {cell.place} joins fingers of different models, gates, bulks or lengths")
    ends = {net for line in lines for net in (line.nodes[0], line.nodes[2])}
    if len(ends) != 2:
        raise MergeError(f"the {cell.place} has its fingers' ends on {' '.join(sorted(ends))}")
    area, perimeter = Counter(), Counter()
    for line in lines:
        for net, a, p in ((line.nodes[0], "ad", "pd"), (line.nodes[2], "as", "ps")):
            area[net] += line.size(a) * 1e12
            perimeter[net] += line.size(p) * 1e6

    model, gate, bulk, length = common.pop()
    key = terminals(model, gate, bulk, ends, ports) + (round(cell.w, 4), round(cell.l, 4), len(cell.gates))
    if not wanted.get(key):
        raise MergeError(f"the {cell.place} ({model} w={cell.w:g}u ng={len(cell.gates)} on {' '.join(sorted(ends))} gate {gate}) "
                         "matches no rfmode=1 instance of the schematic")
    instance = wanted[key].pop(0)
    drain, source = oriented(instance, ends, ports, schematic, [line for line in netlist if line and line not in lines])
    extras = {tuple((name, value) for name, value in line.values.items() if name not in SIZE_KEYS) for line in lines}
    if len(extras) != 1:
        raise MergeError(f"the {cell.place} joins fingers with different parameters")
    words = [first.name, drain, gate, source, bulk, model,
             f"ad={area[drain]:.6g}p", f"pd={perimeter[drain]:.6g}u", f"as={area[source]:.6g}p", f"ps={perimeter[source]:.6g}u",
             f"w={cell.w:.6g}u", f"l={length}", f"ng={len(cell.gates)}", *(f"{name}={value}" for name, value in extras.pop()),
             "pre_layout=0", "rfmode=1"]
    return first, " ".join(words), instance


def outer(net, ports):
    """A port keeps its name in the extraction; an inner net may come out under any name."""
    return net if net in ports else "*"


def terminals(model, gate, bulk, ends, ports):
    """A transistor by its model, gate, bulk and two ends, either way round, inner ends as '*'."""
    return (model, gate, bulk, frozenset(outer(net, ports) for net in ends))


def line_terminals(line, ports):
    return terminals(line.model, line.nodes[1], line.nodes[3], (line.nodes[0], line.nodes[2]), ports)


def attached(net, elements):
    return sorted({one.model for one in elements if net in one.nodes})


def oriented(instance, ends, ports, schematic, others):
    """The cell's drain and source nets: by name where an end is a port, else by the
    models of the other devices on each end, which must tell the two apart."""
    drain, source = instance.nodes[0], instance.nodes[2]
    if drain in ends and source in ends:
        return drain, source
    first, second = sorted(ends)
    if drain in ports or source in ports:
        known = drain if drain in ports else source
        unknown = second if first == known else first
        return (known, unknown) if known == drain else (unknown, known)
    neighbours = [one for one in schematic if one is not instance]
    want = (attached(drain, neighbours), attached(source, neighbours))
    for pair in ((first, second), (second, first)):
        if (attached(pair[0], others), attached(pair[1], others)) == want and want[0] != want[1]:
            return pair
    raise MergeError(f"can't tell the drain of {instance.name} from its source: both inner nets carry the same devices")


def expected(elements, models, ports):
    """The schematic's rfmode=1 transistors by nets and size, and the width of its plain ones by nets."""
    wanted, plain = defaultdict(list), Counter()
    for one in elements:
        radio = one.values.get("rfmode") == "1"
        if len(one.nodes) != 4 or not radio and one.model not in models:
            continue
        count = int(one.size("m", 1))
        w, l = round(one.size("w") * 1e6, 4), round(one.size("l") * 1e6, 4)
        if radio:
            wanted[line_terminals(one, ports) + (w, l, int(one.size("ng", 1)))] += [one] * count
        else:
            plain[line_terminals(one, ports)] += w * count
    return wanted, plain


# MAIN

def merge(arguments):
    unit = magic_unit(arguments.magic)
    cells = drawn_cells(arguments.gds, arguments.cell)
    fingers = fingers_of(arguments.magic, unit)
    models = {one.model for one in fingers}

    netlist_cards = cards(arguments.netlist)
    netlist = [element(text, f"{arguments.netlist}:{index}") if text[:1].upper() in ("X", "M") else None for index, text, _ in netlist_cards]
    lines, nets = magic_lines(arguments.magic, netlist, models)
    ports, schematic = subcircuit(arguments.schematic, arguments.cell)

    # A cell with every terminal on one port is a dummy, which has no schematic
    # instance, so its fingers stay as Magic wrote them.
    place_fingers(fingers, cells)
    for cell in cells:
        found = {nets.get(node) for one in cell.fingers for node in (one.gate, one.bulk, *(end[0] for end in one.ends))}
        cell.dummy = len(found) == 1 and found <= set(ports)
        if cell.dummy:
            for one in cell.fingers:
                one.home = "plain"
    match_lines(fingers, lines)

    # restored cells
    wanted, plain = expected(schematic, models, ports)
    replaced, dropped, groups = {}, set(), Counter()
    for cell in cells:
        if cell.dummy:
            continue
        first, text, instance = restore(cell, netlist, wanted, ports, schematic)
        numbers = [one.line for one in cell.fingers]
        replaced[netlist.index(first)] = text
        dropped.update(n for n in numbers if netlist[n] is not first)
        groups[f"{first.model} w={cell.w:g}u l={cell.l:g}u ng={len(cell.gates)} on {' '.join(instance.nodes)}"] += 1
    missing = [one.name for group in wanted.values() for one in group]
    if missing:
        raise MergeError(f"missing device: {', '.join(dict.fromkeys(missing))} of the schematic has no drawn RF cell")

    # plain transistors on RF gate nets
    spent, stripped = Counter(), 0
    for one in fingers:
        line = netlist[one.line]
        if one.home == "plain" and line.values.get("rfmode") == "1":
            spent[line_terminals(line, ports)] += line.size("w") * 1e6
            stripped += 1
    for key, width in spent.items():
        if width > plain[key] + 1e-6:
            raise MergeError(f"left-over finger: {width:g} um of rfmode=1 devices on gate {key[1]} ({' '.join(sorted(key[3]))}) "
                             f"lie outside every drawn RF cell, where the schematic's plain devices there have {plain[key]:g} um")

    # output
    out = []
    for n, (_, text, raw) in enumerate(netlist_cards):
        if n in replaced:
            out.append(replaced[n])
        elif n not in dropped:
            card = "\n".join(raw)
            out.append(re.sub(r"(?i)\s+rfmode=1(?=\s|$)", "", card) if n in lines else card)
        if n == 0:
            out.append(f"* RF cells restored as drawn in {arguments.gds} by layout/merge_rf.py")
    magic = sum(capacitance(text, f"{arguments.netlist}:{index}") for index, text, _ in netlist_cards if text[:1].upper() == "C")
    kept = sum(capacitance(text, arguments.out) for text in out if text[:1].upper() == "C")

    folder = os.path.dirname(os.path.abspath(arguments.out))
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".merge_rf.", suffix=".spice")
    mask = os.umask(0)
    os.umask(mask)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write("\n".join(out) + "\n")
        os.chmod(temporary, 0o666 & ~mask)  # mkstemp makes it private
        os.replace(temporary, arguments.out)
    except BaseException:
        os.unlink(temporary)
        raise

    restored = sum(groups.values())
    print(f"{arguments.out}: {restored} RF cells restored from {sum(len(cell.fingers) for cell in cells if not cell.dummy)} one-finger devices, "
          f"{sum(cell.dummy for cell in cells)} dummy cells kept finger by finger, {stripped} plain fingers set to rfmode=0")
    for text, count in groups.items():
        print(f"  {count} x {text}")
    print(f"  {kept * 1e15:.4g} fF of wiring capacitance kept of Magic's {magic * 1e15:.4g} fF")


def capacitance(text, where):
    words = text.split()
    if len(words) < 4:
        raise MergeError(f"{where}: cannot read '{text[:60]}'")
    return number(words[3], where)


def main():
    parser = argparse.ArgumentParser(description="restores each drawn RF cell of Magic's extraction as one instance")
    parser.add_argument("cell")
    parser.add_argument("--gds", help="default build/gds/CELL.gds")
    parser.add_argument("--netlist", help="the sign-off's extraction, default build/magic/CELL.spice")
    parser.add_argument("--magic", help="Magic's run folder, default build/signoff/magic.extract.CELL/cells/CELL")
    parser.add_argument("--schematic", help="default circuits/CELL.spice")
    parser.add_argument("--out", help="default build/merged/CELL.spice")
    arguments = parser.parse_args()
    name = arguments.cell
    arguments.gds = arguments.gds or f"build/gds/{name}.gds"
    arguments.netlist = arguments.netlist or f"build/magic/{name}.spice"
    arguments.magic = arguments.magic or f"build/signoff/magic.extract.{name}/cells/{name}"
    arguments.schematic = arguments.schematic or f"circuits/{name}.spice"
    arguments.out = arguments.out or f"build/merged/{name}.spice"
    try:
        merge(arguments)
    except MergeError as error:
        print(f"ERROR: merge_rf: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
