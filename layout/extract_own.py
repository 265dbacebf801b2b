import math
import os
import re
import shlex
import sys

import magic_batch


# Kit ESD devices that Magic cannot extract: model and the nets on its VDD, PAD and VSS pins
ESD_DEVICES = {
    "cenzap_reverse": [("diodevss_4kv", ("VDD", "VDD", "VSS"))],
    "cenzap": [("diodevss_4kv", ("VDD", "VDD", "VSS"))],
}
ESD_MARKER = (99, 30)       # Recog.esd, one shape a device
POLY_RESISTOR = (128, 0)    # PolyRes, the body of an rppd or rhigh

EXTRACT_COMMANDS = """extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {cell}.magic.spice
"""


# MAGIC

def run_magic(gds, cell, folder):
    done = magic_batch.run(gds, cell, folder, "extract", EXTRACT_COMMANDS.format(cell=cell), "EXTRACTED")
    netlist = os.path.join(folder, cell + ".magic.spice")
    if not done or not os.path.exists(netlist):
        raise SystemExit(f"extract_own: Magic did not extract {cell}; see {folder}/extract.log")
    return netlist


def read_lines(path):
    lines = []
    for line in open(path).read().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def top_circuit(path, cell):
    body, inside = [], False
    for line in read_lines(path):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return body
        elif inside and words:
            body.append(words)
    raise SystemExit(f"extract_own: {path} holds no .subckt {cell}")


def schematic_ports(cell):
    for line in read_lines(f"cells/{cell}.spice"):
        words = line.split()
        if words[:2] == [".subckt", cell]:
            return words[2:]
    raise SystemExit(f"extract_own: cells/{cell}.spice holds no .subckt {cell}")


def schematic_nets(cell):
    nets, inside = set(), False
    for line in read_lines(f"cells/{cell}.spice"):
        words = line.split(";")[0].split()
        if words[:2] == [".subckt", cell]:
            inside = True
            nets.update(words[2:])
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0][0] in "Xx":
            nets.update(word for word in words[1:-1] if "=" not in word)
    return nets


# GEOMETRY

def flat_regions(gds, cell):
    import klayout.db as db  # the tests of the netlist steps run without klayout

    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"extract_own: {gds} has no cell {cell}")

    def region(number, datatype):
        index = layout.find_layer(number, datatype)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    return region


def bends(region):
    """{(area, half perimeter) in um: (bends, stripe space)} of every resistor body."""
    found = {}
    for body in region.each_merged():
        sides = [edge.d() for edge in body.each_edge()]
        slots = [middle.length() * 0.001 for before, middle, after in zip(sides, sides[1:] + sides, sides[2:] + sides)
                 if before.vprod(middle) > 0 < middle.vprod(after)]
        key = (body.area() * 1e-6, body.perimeter() * 0.0005)
        found[key] = (len(slots), min(slots, default=0.0))
    return found


def value(text):
    scale = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)([munpf]?)", text)
    if not match:
        raise SystemExit(f"extract_own: cannot read the value {text}")
    return float(match[1]) * scale.get(match[2], 1.0)


# Magic gives a bent resistor's centre line as l. The model wants one
# stripe's length with the bends and stripe space, as the PCell drew it.
def unbend(words, bodies):
    values = dict(word.split("=", 1) for word in words if "=" in word)
    width, length = value(values["w"]) * 1e6, value(values["l"]) * 1e6
    matches = [shape for (area, half), shape in bodies.items()
               if math.isclose(area, width * length, rel_tol=1e-3) and math.isclose(half, width + length, rel_tol=1e-3)]
    if len(set(matches)) != 1:
        raise SystemExit(f"extract_own: no single resistor body of {width:g} x {length:g} um")
    count, space = matches[0]
    if count == 0:
        return words
    stripe = (length - count * (2 * width + space)) / (count + 1)
    kept = [word for word in words if not word.startswith(("l=", "b=", "ps="))]
    return kept + [f"l={stripe:.6g}u", f"b={count}", f"ps={space:.6g}u"]


# RESISTOR BODIES
# Magic gives each poly resistor's body a node of its own that only
# capacitors touch, so the netlist has no DC path to it and every operating
# point fails. Each body's capacitance goes to its resistor's two terminals,
# half to each. A half that would join a terminal to itself is dropped.

def ext_hierarchy(folder, cell):
    """Union of the merged node names of cell and its children, and each
    poly resistor as (body, first terminal, second terminal), all flat names."""
    parent = {}

    def find(name):
        while parent.get(name, name) != name:
            name = parent[name]
        return name

    resistors = []

    def walk(definition, prefix, depth):
        path = os.path.join(folder, definition + ".ext")
        if depth > 20 or not os.path.exists(path):
            raise SystemExit(f"extract_own: no extraction file {path}")
        for line in open(path):
            words = shlex.split(line)
            if words[:1] == ["use"]:
                walk(words[1], prefix + words[2] + "/", depth + 1)
            elif words[:1] == ["merge"]:
                first, second = find(prefix + words[1]), find(prefix + words[2])
                if first != second:
                    parent[first] = second
            elif words[:2] == ["device", "rsubckt"] and words[2] in ("rppd", "rhigh"):
                nodes = [word for word in words[3:] if word.endswith("#") or word == "sub!"]
                if len(nodes) != 4:
                    raise SystemExit(f"extract_own: cannot read the resistor in {path}: {line.strip()}")
                resistors.append(tuple(prefix + node for node in nodes[1:]))

    walk(cell, "", 0)
    return find, resistors


def fold_bodies(body, folder, cell, ports):
    find, resistors = ext_hierarchy(folder, cell)
    on_devices = {word for words in body if words[0][0] in "Xx" for word in words[1:] if "=" not in word}
    on_devices |= set(ports)
    net_of = {find(word): word for word in on_devices}
    terminals = {}
    for resistor_body, first, second in resistors:
        ends = (net_of.get(find(first)), net_of.get(find(second)))
        if None in ends:
            raise SystemExit(f"extract_own: the resistor of body {resistor_body} has a terminal on no device net")
        terminals[resistor_body] = ends

    folded = []
    for words in body:
        if words[0][0] not in "Cc":
            folded.append(words)
            continue
        name, ends, farads = words[0], words[1:3], value(words[3])
        if all(end in on_devices for end in ends):
            folded.append(words)
            continue
        choices = []
        for end in ends:
            if end in on_devices:
                choices.append([(end, 1.0)])
            elif end in terminals:
                choices.append([(terminal, 0.5) for terminal in terminals[end]])
            else:
                raise SystemExit(f"extract_own: node {end} touches only capacitors and is no resistor body")
        index = 0
        for first, first_share in choices[0]:
            for second, second_share in choices[1]:
                if first != second:
                    folded.append([f"{name}_{index}", first, second, f"{farads * first_share * second_share * 1e15:.6g}f"])
                    index += 1
    return folded


# NETLIST

def own_netlist(gds, cell, folder):
    region = flat_regions(gds, cell)
    esd = ESD_DEVICES.get(cell, [])
    markers = len(list(region(*ESD_MARKER).each_merged()))
    if markers != len(esd):
        raise SystemExit(f"extract_own: {cell} draws {markers} kit ESD devices, the table lists {len(esd)}")
    bodies = bends(region(*POLY_RESISTOR))

    ports, nets = schematic_ports(cell), schematic_nets(cell)
    body = fold_bodies(top_circuit(run_magic(gds, cell, folder), cell), folder, cell, ports)

    # Nets that Magic names after a child's port take the top cell's name,
    # as long as one net alone claims it.
    named = {}
    for words in body:
        for word in words[1:]:
            leaf = word.rsplit("/", 1)[-1]
            if "/" in word and leaf in nets:
                named.setdefault(leaf, set()).add(word)
    rename = {next(iter(found)): leaf for leaf, found in named.items() if len(found) == 1 and leaf not in
              {word for words in body for word in words[1:]}}

    def node(word):
        return re.sub(r"[^\w]", "_", rename.get(word, word))

    lines = []
    for words in body:
        name, rest = words[0], words[1:]
        if name[0] in "Xx":
            model_at = next(index for index, word in enumerate(rest) if "=" in word) - 1
            nodes, model, params = rest[:model_at], rest[model_at], rest[model_at + 1:]
            if model.startswith("sg13_"):
                params = params + ["pre_layout=0"]
            elif model in ("rppd", "rhigh"):
                params = unbend(params, bodies)
            lines.append(" ".join([name] + [node(word) for word in nodes] + [model] + params))
        elif name[0] in "Cc":
            lines.append(" ".join([name, node(rest[0]), node(rest[1])] + rest[2:]))
        else:
            raise SystemExit(f"extract_own: unexpected element in Magic's netlist: {' '.join(words)}")
    for index, (model, pins) in enumerate(esd):
        lines.append(" ".join([f"XESD{index}", *pins, model]))

    missing = [port for port in ports if not any(port in line.split() for line in lines)]
    if missing:
        raise SystemExit(f"extract_own: {cell} has no net {', '.join(missing)}")
    header = [f"* {cell}: Magic's extraction with the kit ESD devices added",
              f".subckt {cell} {' '.join(ports)}"]
    return "\n".join(header + lines + [f".ends {cell}", ""])


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: extract_own.py GDS_FOLDER OUT_FOLDER CELL...")
    gds_folder, out_folder, names = argv[0], argv[1], argv[2:]
    os.makedirs(out_folder, exist_ok=True)
    for cell in names:
        gds = os.path.join(gds_folder, cell + ".gds")
        text = own_netlist(gds, cell, os.path.join(out_folder, cell))
        with open(os.path.join(out_folder, cell + ".spice"), "w") as handle:
            handle.write(text)
        devices = sum(line[:1] in "Xx" for line in text.splitlines())
        print(f"{cell}: {devices} devices -> {out_folder}/{cell}.spice")


if __name__ == "__main__":
    main(sys.argv[1:])
