# -----------------------------------------------------------------------------
# netlist.py    Kit cell netlists adapted for ngspice OSDI
# -----------------------------------------------------------------------------

import re
from collections import Counter
from dataclasses import dataclass
from functools import lru_cache

from .kit import FLAVOURS, KIT_DEVICE_SUFFIX, KitError

DEVICE_MODEL = re.compile(r"^(nmos|pmos)_(\w+)$")
ANNOTATION   = re.compile(r"\s\$\S+")
NUMBER       = re.compile(r"(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|mil|[fpnumkgt])?", re.I)
GROUND       = "0"


# =============================================================================
# Reading
# =============================================================================

@lru_cache(maxsize=8)
def read_numbered(path):
    with open(path) as handle:
        return parse_numbered(handle.read(), source=path)


@lru_cache(maxsize=8)
def read_subckts(path):
    return drop_numbers(read_numbered(path))


def parse_subckts(text, source="netlist"):
    return drop_numbers(parse_numbered(text, source))


def drop_numbers(numbered):
    return {name: [line for _, line in rows] for name, rows in numbered.items()}


def parse_numbered(text, source="netlist"):
    """Subcircuits as lists of (file line number, line), continuations joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+"):
            if not lines:
                raise KitError(f"{source}: continuation line with nothing to continue at line {number}")
            lines[-1][1] += " " + raw[1:].strip()
        else:
            lines.append([number, raw.rstrip()])

    subckts = {}
    current = None
    for number, line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise KitError(f"{source}: .subckt without a name at line {number}")
            if current is not None:
                raise KitError(f"{source}: .subckt {words[1]} opens inside {current} at line {number}")
            current = words[1]
            subckts[current] = [(number, line)]
        elif keyword == ".ends":
            if current is None:
                raise KitError(f"{source}: .ends without .subckt at line {number}")
            subckts[current].append((number, ".ends"))
            current = None
        elif current is not None:
            subckts[current].append((number, line))
    if current is not None:
        raise KitError(f"{source}: .subckt {current} has no .ends")
    return subckts


def subckt_ports(path, cell):
    subckts = read_subckts(path)
    if cell not in subckts:
        raise KitError(f"cell {cell} not found in {path}")
    return subckts[cell][0].split()[2:]


# =============================================================================
# Source checks
# =============================================================================

@lru_cache(maxsize=8)
def file_models(path):
    models = set()
    for lines in read_subckts(path).values():
        for line in lines[1:]:
            words = line.split()
            if words[0][0] in "Mm":
                models.add(device_model(words, path))
    return frozenset(models)


def check_flavour(path, flavour):
    # every device of the kit file must carry the flavour's own suffix
    suffix = KIT_DEVICE_SUFFIX[flavour]
    models = set(file_models(path))
    wrong = sorted(m for m in models if DEVICE_MODEL.match(m)[2] != suffix)
    if wrong:
        raise KitError(f"{path}: flavour {flavour} netlist holds other devices: {', '.join(wrong)}")
    return models


def device_model(words, source):
    for word in words[4:]:
        if "=" not in word and DEVICE_MODEL.match(word):
            return word
    raise KitError(f"{source}: device line without an nmos_ or pmos_ model: {' '.join(words[:6])}")


def is_number(text):
    return NUMBER.fullmatch(text) is not None


def element_nodes(words):
    kind = words[0][0].lower()
    if kind == "m":
        return words[1:5]
    if kind in "cr":
        return words[1:3]
    if kind == "x":
        return words[1:-1]
    return []


def check_nodes(name, rows, source):
    """Refuse an inner node that only one element or call touches."""
    ports = {port.lower() for port in rows[0][1].split()[2:]}
    counts = Counter()
    spelling = {}
    for _, line in rows[1:-1]:
        for node in element_nodes(ANNOTATION.sub("", line).split()):
            counts[node.lower()] += 1
            spelling.setdefault(node.lower(), node)

    lonely = [spelling[node] for node, count in counts.items()
              if count == 1 and node not in ports and node != GROUND]
    if lonely:
        raise KitError(f"{source}: subcircuit {name} has nodes with one connection: {', '.join(lonely)}")


def check_values(rows, source):
    """Refuse a C or R value, or a key=value number, that is no SPICE number."""
    for number, line in rows[1:-1]:
        words = ANNOTATION.sub("", line).split()
        kind = words[0][0].lower()
        if kind not in "mcr":
            continue

        values = [word.split("=", 1)[1] for word in words[1:] if "=" in word]
        if kind in "cr":
            if len(words) < 4:
                raise KitError(f"{source}: element without a value at line {number}: {line}")
            values.append(words[3])
        for value in values:
            if not is_number(value):
                raise KitError(f"{source}: value {value!r} is not a number at line {number}: {line}")


# =============================================================================
# Writing
# =============================================================================

def adapt_line(line, flavour):
    line = ANNOTATION.sub("", line)
    words = line.split()
    if words[0][0] not in "Mm":
        return " ".join(words)

    table = FLAVOURS[flavour]
    model = device_model(words, "cell")
    device = table.nmos if model.startswith("nmos") else table.pmos
    kept = ["N" + words[0][1:]]
    for word in words[1:]:
        if word == model:
            kept.append(device)
        elif word.upper().startswith("W="):
            continue
        else:
            kept.append(word)
    return " ".join(kept)


def adapt(path, cell, flavour, inner=()):
    """Cell subcircuit and every PM_ subcircuit it calls, for ngspice.

    The sub-nodes of inner (InnerNet records or node names) are added to the
    cell's ports after the kit's own, in the order given.
    """
    subckts = read_numbered(path)
    if cell not in subckts:
        raise KitError(f"cell {cell} not found in {path}")
    check_flavour(path, flavour)

    body = subckts[cell]
    called = []
    for _, line in body[1:]:
        words = line.split()
        if words[0][0] in "Xx":
            name = words[-1]
            if name not in subckts:
                raise KitError(f"{path}: {cell} calls missing subcircuit {name}")
            if name not in called:
                called.append(name)

    # kit text as read
    for name in called + [cell]:
        check_nodes(name, subckts[name], path)
        check_values(subckts[name], path)
    extra = port_nodes(body, cell, inner, path)

    out = [f"* {cell}, flavour {flavour}, adapted from {path.rsplit('/', 1)[-1]}"]
    for name in called + [cell]:
        lines = [adapt_line(line, flavour) for _, line in subckts[name]]
        if name == cell and extra:
            lines[0] = " ".join([lines[0]] + extra)
        out += lines
    return "\n".join(out) + "\n"


def port_nodes(rows, cell, inner, source):
    """Node names of inner, each checked to be a node of the cell and no port yet."""
    ports = {port.lower() for port in rows[0][1].split()[2:]}
    nodes = set()
    for _, line in rows[1:-1]:
        nodes.update(node.lower() for node in element_nodes(ANNOTATION.sub("", line).split()))

    extra = []
    for net in inner:
        node = getattr(net, "node", net)
        if node.lower() in ports:
            raise KitError(f"{source}: {cell}: node {node} is already a port")
        if node.lower() not in nodes:
            raise KitError(f"{source}: {cell} has no node {node} to bring out as a port")
        ports.add(node.lower())
        extra.append(node)
    return extra


# =============================================================================
# Series stacks
# =============================================================================

def stack_sides(text, cell, rails, outputs, source="schematic netlist"):
    """Where the devices of each input sit in their series stacks, from a netlist without parasitics.

    A device whose channel joins an output to an inner net sits next to the
    output, one that joins a rail to an inner net next to the rail, and one
    that joins an output to a rail is in no stack. Returns, by input, the
    sides of all its devices in a sorted tuple: ("output",), ("rail",),
    ("none",), or more than one where its devices differ.
    """
    subckts = parse_subckts(text, source)
    if cell not in subckts:
        raise KitError(f"cell {cell} not found in {source}")
    rows = subckts[cell]
    ports = [p.lower() for p in rows[0].split()[2:]]
    rails = {r.lower() for r in rails}
    outputs = {o.lower() for o in outputs}
    sides = {}
    for line in rows[1:]:
        words = line.split()
        if words[0][0] not in "Mm":
            continue
        if len(words) < 5:
            raise KitError(f"{source}: {cell}: device line with fewer than four nodes: {line}")
        drain, gate, source_node = (w.lower() for w in words[1:4])
        if gate not in ports or gate in rails or gate in outputs:
            continue
        ends = {drain, source_node}
        if ends & outputs and ends & rails:
            side = "none"
        elif ends & outputs and not ends <= set(ports):
            side = "output"
        elif ends & rails and not ends <= set(ports):
            side = "rail"
        elif not ends & set(ports):
            side = "inner"
        else:
            raise KitError(f"{source}: {cell}: device {words[0]} joins {drain} and {source_node}, "
                           f"which this reading cannot place")
        sides.setdefault(gate, set()).add(side)
    return {pin: tuple(sorted(found)) for pin, found in sides.items()}


# =============================================================================
# Inner nets
# =============================================================================

@dataclass(frozen=True)
class InnerNet:
    name:    str      # schematic net
    node:    str      # sub-node in the extracted cell
    devices: tuple    # sorted (type, gate pin) pairs


def device_type(words, source):
    return DEVICE_MODEL.match(device_model(words, source))[1]


def device_key(pair):
    return pair[0], pair[1] or ""


def inner_nets(subckts, cell, source="schematic netlist"):
    """Inner nets of a cell's series stacks, from a netlist without parasitics.

    An inner net is no port, touches no gate and joins the channels of two or
    more devices. Returns, by net in the order of first use, the sorted
    (type, gate pin) pairs of its devices, with type nmos or pmos and gate
    pin None for a device gated by a net that is no port.
    """
    if cell not in subckts:
        raise KitError(f"cell {cell} not found in {source}")
    lines = subckts[cell]
    ports = {port.lower(): port for port in lines[0].split()[2:]}

    gates = set()
    devices = {}
    spelling = {}
    for line in lines[1:-1]:
        words = line.split()
        if words[0][0] not in "Mm":
            continue
        if len(words) < 5:
            raise KitError(f"{source}: {cell}: device line with fewer than four nodes: {line}")
        pair = (device_type(words, source), ports.get(words[2].lower()))
        gates.add(words[2].lower())
        for node in dict.fromkeys((words[1], words[3])):
            spelling.setdefault(node.lower(), node)
            devices.setdefault(node.lower(), []).append(pair)

    return {spelling[net]: tuple(sorted(set(pairs), key=device_key))
            for net, pairs in devices.items()
            if net not in ports and net not in gates and len(pairs) >= 2}


class Nets:
    """Nets of an extracted cell, each PM_ call joining all its nodes but the first (vss)."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, nodes):
        roots = [self.find(node) for node in nodes]
        for root in roots[1:]:
            self.parent[root] = roots[0]


def match_inner_nets(rows, cell, nets, source="netlist"):
    """The extracted net and sub-node of each schematic inner net of a cell.

    rows is the cell as parse_numbered gives it and nets the result of
    inner_nets. An extracted net matches when it holds no port and the
    channels on it belong to devices with the same (type, gate pin) pairs,
    a gate pin being named by its PM_ call or a direct connection. The
    sub-node of a net joined by PM_ calls is the first node of its first call,
    after vss, that is a drain or source of one of its devices, and that of a
    bare node is the node itself. Returns InnerNet records in the order of
    nets.
    """
    ports = {port.lower() for port in rows[0][1].split()[2:]}

    # devices and PM_ calls
    joined = Nets()
    devices = []
    calls = []
    spelling = {}
    for number, line in rows[1:-1]:
        words = ANNOTATION.sub("", line).split()
        for node in element_nodes(words):
            spelling.setdefault(node.lower(), node)
        if words[0][0] in "Mm":
            if len(words) < 5:
                raise KitError(f"{source}: {cell}: device line with fewer than four nodes at line {number}")
            devices.append((device_type(words, source), [word.lower() for word in words[1:4]]))
        elif words[0][0] in "Xx" and words[-1].startswith("PM_"):
            nodes = [word.lower() for word in words[2:-1]]
            if nodes:
                joined.join(nodes)
                calls.append((words[-1], nodes))

    # gate pins and channels by net
    pins = {}
    for node in spelling.keys() & ports:
        pins.setdefault(joined.find(node), set()).add(node)
    channels = {}
    for kind, (drain, gate, source_node) in devices:
        gate_pins = sorted(pins.get(joined.find(gate), ()))
        if len(gate_pins) > 1:
            raise KitError(f"{source}: {cell}: gate {spelling[gate]} is joined to the pins "
                           f"{', '.join(spelling[pin] for pin in gate_pins)}")
        pair = (kind, gate_pins[0] if gate_pins else None)
        for node in dict.fromkeys((drain, source_node)):
            net = channels.setdefault(joined.find(node), {"pairs": set(), "nodes": set()})
            net["pairs"].add(pair)
            net["nodes"].add(node)

    def label(net):
        for name, nodes in calls:
            if joined.find(nodes[0]) == net:
                return name
        return spelling[net]

    # one extracted net for each schematic net
    found = {}
    records = []
    for name, pairs in nets.items():
        wanted = {(kind, pin.lower() if pin else None) for kind, pin in pairs}
        matches = [net for net, seen in channels.items() if net not in pins and seen["pairs"] == wanted]
        if not matches:
            raise KitError(f"{source}: {cell}: schematic net {name} matches no extracted net")
        if len(matches) > 1:
            raise KitError(f"{source}: {cell}: schematic net {name} matches {len(matches)} extracted nets: "
                           f"{', '.join(sorted(label(net) for net in matches))}")
        net = matches[0]
        if net in found:
            raise KitError(f"{source}: {cell}: extracted net {label(net)} matches schematic nets "
                           f"{found[net]} and {name}")
        found[net] = name

        ends = channels[net]["nodes"]
        node = next((node for _, nodes in calls for node in nodes if node in ends), net)
        records.append(InnerNet(name, spelling[node], pairs))
    return records


def inner_ports(path, schematic, cell):
    """Inner nets of a kit cell with their sub-nodes, from its extracted and schematic netlists."""
    try:
        nets = inner_nets(read_subckts(schematic), cell, schematic)
        subckts = read_numbered(path)
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"kit netlist {getattr(error, 'filename', None) or path}: "
                       f"{getattr(error, 'strerror', None) or error}") from None
    if cell not in subckts:
        raise KitError(f"cell {cell} not found in {path}")
    return match_inner_nets(subckts[cell], cell, nets, path)
