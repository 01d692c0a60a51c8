# -----------------------------------------------------------------------------
# netlist.py    Kit cell netlists adapted for ngspice OSDI
# -----------------------------------------------------------------------------

import re
from collections import Counter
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


def adapt(path, cell, flavour):
    """Cell subcircuit and every PM_ subcircuit it calls, for ngspice."""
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

    out = [f"* {cell}, flavour {flavour}, adapted from {path.rsplit('/', 1)[-1]}"]
    for name in called + [cell]:
        out += [adapt_line(line, flavour) for _, line in subckts[name]]
    return "\n".join(out) + "\n"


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
