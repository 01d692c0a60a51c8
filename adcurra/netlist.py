# -----------------------------------------------------------------------------
# netlist.py    Kit cell netlists adapted for ngspice OSDI
# -----------------------------------------------------------------------------

import re
from functools import lru_cache

from .kit import FLAVOURS, KIT_DEVICE_SUFFIX, KitError

DEVICE_MODEL = re.compile(r"^(nmos|pmos)_(\w+)$")


@lru_cache(maxsize=8)
def read_subckts(path):
    with open(path) as handle:
        return parse_subckts(handle.read(), source=path)


def parse_subckts(text, source="netlist"):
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
            subckts[current] = [line]
        elif keyword == ".ends":
            if current is None:
                raise KitError(f"{source}: .ends without .subckt at line {number}")
            subckts[current].append(".ends")
            current = None
        elif current is not None:
            subckts[current].append(line)
    if current is not None:
        raise KitError(f"{source}: .subckt {current} has no .ends")
    return subckts


def subckt_ports(path, cell):
    subckts = read_subckts(path)
    if cell not in subckts:
        raise KitError(f"cell {cell} not found in {path}")
    return subckts[cell][0].split()[2:]


def check_flavour(path, flavour):
    # every device of the kit file must carry the flavour's own suffix
    suffix = KIT_DEVICE_SUFFIX[flavour]
    models = set()
    for lines in read_subckts(path).values():
        for line in lines[1:]:
            words = line.split()
            if words[0][0] in "Mm":
                models.add(device_model(words, path))
    wrong = sorted(m for m in models if DEVICE_MODEL.match(m)[2] != suffix)
    if wrong:
        raise KitError(f"{path}: flavour {flavour} netlist holds other devices: {', '.join(wrong)}")
    return models


def device_model(words, source):
    for word in words[4:]:
        if "=" not in word and DEVICE_MODEL.match(word):
            return word
    raise KitError(f"{source}: device line without an nmos_ or pmos_ model: {' '.join(words[:6])}")


def adapt_line(line, flavour):
    line = re.sub(r"\s\$\S+", "", line)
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


def adapt(path, cell, flavour, keep_devices=None):
    """Cell subcircuit and every PM_ subcircuit it calls, for ngspice."""
    subckts = read_subckts(path)
    if cell not in subckts:
        raise KitError(f"cell {cell} not found in {path}")
    check_flavour(path, flavour)

    body = subckts[cell]
    called = []
    for line in body[1:]:
        words = line.split()
        if words[0][0] in "Xx":
            name = words[-1]
            if name not in subckts:
                raise KitError(f"{path}: {cell} calls missing subcircuit {name}")
            if name not in called:
                called.append(name)

    out = [f"* {cell}, flavour {flavour}, adapted from {path.rsplit('/', 1)[-1]}"]
    for name in called:
        out += [adapt_line(line, flavour) for line in subckts[name]]
    for line in body:
        words = line.split()
        if keep_devices is not None and words[0][0] in "Mm" and words[0] not in keep_devices:
            continue
        out.append(adapt_line(line, flavour))
    return "\n".join(out) + "\n"
