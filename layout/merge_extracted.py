#!/usr/bin/env python3
"""Extracted netlist with each transistor's fingers and each resistor's pieces merged, and the
input pair's n-well junction added from the drawn layout."""
import os
import re
import sys
from collections import defaultdict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def split(line):
    """Instance name, nodes, model and parameters of a subcircuit call."""
    words = line.split()
    at = next(index for index, word in enumerate(words) if "=" in word) if any("=" in w for w in words) else len(words)
    params = dict(word.split("=", 1) for word in words[at:])
    return words[0], words[1:at - 1], words[at - 1], params


def read(path):
    with open(path) as handle:
        lines = [line.rstrip("\n") for line in handle]
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    start = next((i for i, line in enumerate(joined) if line.lower().startswith(".subckt")), None)
    end = next((i for i, line in enumerate(joined) if line.lower().startswith(".ends")), None)
    if start is None or end is None or end < start:
        raise ValueError(f"{path}: no .subckt ... .ends")
    return joined[start], joined[start + 1:end], joined[end]


# Magic extracts no well junction here, so the input pair's n-well (tied to its source node)
# gets the capacitance of the kit's n-well to substrate diode for the well's drawn area and
# perimeter. The well is the one under the label of the pair's gate line gp. Sign-off takes
# only wiring R and C beside the schematic's devices in an extraction, so the junction is
# written as its capacitance at zero bias, the largest, and not as the kit's diode.
NWELL = (31, 0)
WELL_DIODE = "ddnwpsub"
PAIR_GATE = "gp"


def kit_diodes():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "models", "diodes.lib")


def junction_farads(path, area, perimeter):
    """Zero-bias capacitance of the kit's WELL_DIODE for a well of area (um^2) and perimeter (um):
    cj times area plus cjsw times pj of each of its diodes, with the kit's own expressions."""
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no kit diode models")
    with open(path) as handle:
        lines = []
        for line in handle:
            line = line.split("*")[0].rstrip() if line.lstrip().startswith("*") else line.rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            elif line.strip():
                lines.append(line.strip())
    start = next((i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", WELL_DIODE]), None)
    end = next((i for i, line in enumerate(lines) if start is not None and i > start and line.lower().startswith(".ends")), None)
    if start is None or end is None:
        raise ValueError(f"{path}: no .subckt {WELL_DIODE}")
    body = lines[start + 1:end]
    names = {"mf": 1.0, "abus": area, "pbs": perimeter, "xds": 0.0, "sqrt": lambda x: x ** 0.5}

    def value(text):
        text = text.strip("'\"")
        if not re.fullmatch(r"[\w.+\-*/() ]+", text):
            raise ValueError(f"{path}: cannot read {text}")
        return float(eval(text, {"__builtins__": {}}, names))

    models = {}
    for line in body:
        words = line.split()
        if words[0].lower() == ".model":
            models[words[1].lower()] = dict(re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", line[line.index(words[2]) + len(words[2]):]))
    farads, used = 0.0, 0
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("d"):
            continue
        params = dict(re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", " ".join(words[4:])))
        model = models.get(words[3].lower())
        if model is None:
            raise ValueError(f"{path}: {words[0]} uses {words[3]}, which {WELL_DIODE} does not define")
        cj, cjsw = (value(model[key]) if key in model else 0.0 for key in ("cj", "cjsw"))
        farads += cj * value(params.get("area", "1")) + cjsw * value(params.get("pj", "0"))
        used += cj > 0 or cjsw > 0
    if not used:
        raise ValueError(f"{path}: {WELL_DIODE} holds no junction capacitance")
    return farads


def drawn_well(gds, label):
    """Area (um^2) and perimeter (um) of the merged NWell under the named label."""
    import klayout.db as db

    if not os.path.isfile(gds):
        raise ValueError(f"{gds}: no layout")
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds}: {len(tops)} top cells")
    top = tops[0]
    points = []
    for index in layout.layer_indexes():
        texts = top.begin_shapes_rec(index)
        while not texts.at_end():
            shape = texts.shape()
            if shape.is_text() and shape.text_string == label:
                text = shape.text.transformed(texts.trans())
                points.append(db.Point(text.x, text.y))
            texts.next()
    if not points:
        raise ValueError(f"{gds}: no {label} label")
    wells = db.Region(top.begin_shapes_rec(layout.layer(*NWELL))).merged()
    found = [polygon for polygon in wells.each() if polygon.inside(points[0])]
    if len(found) != 1:
        raise ValueError(f"{gds}: {len(found)} n-wells under the {label} label")
    well = db.Region(found[0])
    return well.area() * layout.dbu ** 2, well.perimeter() * layout.dbu


def well_nets(mos):
    """The input pair's bulk net and the substrate net, from the devices themselves."""
    pair = {nodes[3] for _, nodes, model, _ in mos if model == "sg13_lv_pmos" and nodes[1] == PAIR_GATE}
    substrate = {nodes[3] for _, nodes, model, _ in mos if model == "sg13_lv_nmos"}
    if len(pair) != 1 or len(substrate) != 1:
        raise ValueError(f"input pair bulk {sorted(pair)} or NMOS bulk {sorted(substrate)} is not one net")
    return pair.pop(), substrate.pop()


def merge_mos(devices):
    """Fingers on the same gate, bulk, source-drain pair and length become one device."""
    groups = defaultdict(list)
    for name, nodes, model, params in devices:
        drain, gate, source, bulk = nodes
        key = (model, gate, bulk, frozenset((drain, source)), params["l"])
        groups[key].append((name, nodes, params))
    merged = []
    for (model, gate, bulk, _, length), fingers in groups.items():
        name, (drain, _, source, _), _ = fingers[0]
        total = defaultdict(float)
        count = 0
        for _, (d, _, s, _), params in fingers:
            flipped = (d, s) != (drain, source)
            total["w"] += number(params["w"])
            total["as"] += number(params["ad" if flipped else "as"])
            total["ad"] += number(params["as" if flipped else "ad"])
            total["ps"] += number(params["pd" if flipped else "ps"])
            total["pd"] += number(params["ps" if flipped else "pd"])
            count += int(params.get("ng", "1"))
        merged.append(f"{name} {drain} {gate} {source} {bulk} {model} w={total['w']:.6g} l={length} ng={count} "
                      f"as={total['as']:.6g} ad={total['ad']:.6g} ps={total['ps']:.6g} pd={total['pd']:.6g} pre_layout=0")
    return merged


def merge_resistors(resistors, fixed):
    """Chains of rppd pieces through nets that nothing else touches become one rppd; returns
    the merged lines and where each inner net's capacitance goes."""
    touching = defaultdict(list)
    for index, (_, nodes, _, _) in enumerate(resistors):
        touching[nodes[0]].append(index)
        touching[nodes[1]].append(index)
    inner = {net for net, pieces in touching.items() if len(pieces) == 2 and net not in fixed}
    used = set()
    merged, moved = [], {}
    for index, (name, nodes, model, params) in enumerate(resistors):
        if index in used or (nodes[0] in inner and nodes[1] in inner):
            continue
        start = nodes[1] if nodes[0] in inner and nodes[1] not in inner else nodes[0]
        chain, path, net, piece = [], [start], start, index
        while True:
            used.add(piece)
            chain.append(piece)
            a, b = resistors[piece][1][:2]
            net = b if a == net else a
            path.append(net)
            if net not in inner:
                break
            piece = next(p for p in touching[net] if p not in used)
        widths = {resistors[p][3]["w"] for p in chain}
        bodies = {resistors[p][1][2] for p in chain}
        if len(widths) != 1 or len(bodies) != 1:
            raise ValueError(f"rppd chain from {start} mixes widths or bodies")
        length = sum(number(resistors[p][3]["l"]) for p in chain)
        merged.append(f"{name} {path[0]} {path[-1]} {bodies.pop()} {model} w={widths.pop()} l={length:.6g} b=0")
        for position, net in enumerate(path[1:-1], start=1):
            moved[net] = path[0] if position < len(path) / 2 else path[-1]
    left = [i for i in range(len(resistors)) if i not in used]
    if left:
        raise ValueError(f"rppd pieces in a closed loop: {', '.join(resistors[i][0] for i in left)}")
    return merged, moved


def main(source, target, gds=None):
    subckt, body, ends = read(source)
    if gds is None:
        cell = subckt.split()[1]
        gds = os.path.join(os.path.dirname(os.path.dirname(source)) or ".", "gds", f"{cell}.gds")
    ports = set(subckt.split()[2:])
    mos, resistors, others, capacitors = [], [], [], []
    for line in body:
        if not line.strip() or line.startswith("*"):
            continue
        first = line.split()[0].lower()
        if first.startswith("x"):
            name, nodes, model, params = split(line)
            if model in MOS:
                mos.append((name, nodes, model, params))
            elif model == "rppd":
                resistors.append((name, nodes, model, params))
            else:
                others.append(line)
        elif first.startswith("c") or first.startswith("r"):
            capacitors.append(line.split())
        else:
            raise ValueError(f"{source}: unexpected line: {line}")
    fixed = set(ports)
    for _, nodes, _, _ in mos:
        fixed.update(nodes)
    for line in others:
        fixed.update(split(line)[1])
    resistor_lines, moved = merge_resistors(resistors, fixed)

    # Parallel wiring capacitors add up. A metal island that touches no device is removed by a
    # star-mesh transform, which leaves the same capacitance between its neighbours.
    wiring_in = 0.0
    pairs = defaultdict(float)
    floats = []
    for words in capacitors:
        a, b = moved.get(words[1], words[1]), moved.get(words[2], words[2])
        if words[0].lower().startswith("c"):
            wiring_in += number(words[3])
            if a != b:
                pairs[frozenset((a, b))] += number(words[3])
        elif words[1] not in moved:
            floats.append((words[0], a, b, words[3:]))
    for net in sorted({n for pair in pairs for n in pair} - fixed):
        around = {next(iter(pair - {net})): value for pair, value in pairs.items() if net in pair}
        for pair in [pair for pair in pairs if net in pair]:
            del pairs[pair]
        total = sum(around.values())
        names = sorted(around)
        for i, a in enumerate(names):
            for b in names[i + 1:]:
                pairs[frozenset((a, b))] += around[a] * around[b] / total
    wiring_out = sum(pairs.values())
    parasitics = [f"Cw{index} {' '.join(sorted(pair))} {value:.6g}" for index, (pair, value) in enumerate(sorted(pairs.items(), key=lambda item: sorted(item[0])))]
    nets = {n for pair in pairs for n in pair} | fixed
    parasitics += [" ".join([name, a, b] + rest) for name, a, b, rest in floats if a in nets and b in {"0"} | nets]

    well_net, substrate = well_nets(mos)
    area, perimeter = drawn_well(gds, PAIR_GATE)
    farads = junction_farads(kit_diodes(), area, perimeter)
    junction = f"Cnwell_{well_net} {well_net} {substrate} {farads:.6g}"

    transistors = merge_mos(mos)
    with open(target, "w") as handle:
        handle.write(f"* written by layout/merge_extracted.py from {source}: fingers and rppd pieces merged\n")
        handle.write(f"* wiring capacitance kept: {wiring_out * 1e15:.1f} of {wiring_in * 1e15:.1f} fF\n")
        handle.write(f"* n-well of the input pair on {well_net}: {area:.1f} um^2 and {perimeter:.1f} um drawn in {gds},\n")
        handle.write(f"* its junction to {substrate} added as {farads * 1e15:.1f} fF, the zero-bias capacitance of the kit's {WELL_DIODE}\n")
        handle.write(subckt + "\n")
        for line in transistors + resistor_lines + others + parasitics + [junction]:
            handle.write(line + "\n")
        handle.write(ends + "\n")
    print(f"{len(mos)} fingers into {len(transistors)} transistors, {len(resistors)} rppd pieces into "
          f"{len(resistor_lines)}, {wiring_out * 1e15:.1f} of {wiring_in * 1e15:.1f} fF kept, "
          f"n-well on {well_net} {area:.1f} um^2 {perimeter:.1f} um {farads * 1e15:.1f} fF")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        print("usage: merge_extracted.py EXTRACTED.spice MERGED.spice [LAYOUT.gds]", file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError, KeyError, StopIteration) as error:
        print(f"merge_extracted: {error}", file=sys.stderr)
        sys.exit(1)
