# -----------------------------------------------------------------------------
# kit.py    ASAP7 kit files, flavours, Liberty header and LEF
# -----------------------------------------------------------------------------

import glob
import gzip
import os
import re
from dataclasses import dataclass, field
from functools import lru_cache

from liberty.parser import parse_liberty


class KitError(Exception):
    pass


# flavour table
@dataclass(frozen=True)
class Flavour:
    name:    str
    netlist: str
    nmos:    str
    pmos:    str
    lib_tag: str


FLAVOURS = {
    "R":  Flavour("R",  "asap7sc7p5t_28_R.sp",  "nmos_rvt",  "pmos_rvt",  "RVT"),
    "L":  Flavour("L",  "asap7sc7p5t_28_L.sp",  "nmos_lvt",  "pmos_lvt",  "LVT"),
    "SL": Flavour("SL", "asap7sc7p5t_28_SL.sp", "nmos_slvt", "pmos_slvt", "SLVT"),
}

# The source netlist check keeps its own suffixes, apart from the flavour
# table, so that a wrong entry in the table cannot also bless the kit file.
KIT_DEVICE_SUFFIX = {"R": "rvt", "L": "lvt", "SL": "slvt"}


@dataclass(frozen=True)
class Corner:
    name:    str
    models:  str
    lib_tag: str


CORNERS = {
    "tt": Corner("tt", "7nm_TT.pm", "TT"),
}

KITS = ("asap7",)

CELL_NAME = re.compile(r"^(?P<kind>\w+?)_ASAP7_75t_(?P<flavour>SL|R|L)$")

# header attributes repeated in written libraries
HEADER_ATTRIBUTES = (
    "delay_model",
    "capacitive_load_unit",
    "current_unit",
    "leakage_power_unit",
    "pulling_resistance_unit",
    "time_unit",
    "voltage_unit",
    "voltage_map",
    "default_cell_leakage_power",
    "default_fanout_load",
    "default_max_transition",
    "default_output_pin_cap",
    "in_place_swap_mode",
    "input_threshold_pct_fall",
    "input_threshold_pct_rise",
    "nom_process",
    "nom_temperature",
    "nom_voltage",
    "output_threshold_pct_fall",
    "output_threshold_pct_rise",
    "slew_derate_from_library",
    "slew_lower_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "default_operating_conditions",
)
HEADER_GROUPS = ("operating_conditions", "input_voltage", "output_voltage")

UNIT_SCALE = {"1ps": 1e-12, "1ns": 1e-9, "1V": 1.0, "1mV": 1e-3,
              "1mA": 1e-3, "1uA": 1e-6, "ff": 1e-15, "pf": 1e-12, "1kohm": 1e3, "1ohm": 1.0}


@dataclass(frozen=True)
class WireRC:
    """The platform's signal wire, per micrometre."""
    resistance:  float     # ohms
    capacitance: float     # farads
    source:      str


WIRE_RC = re.compile(r"^\s*set_wire_rc\s+-signal\s+(.*?)\s*$", re.M)


def parse_wire_rc(text, resistance_unit, capacitance_unit, source="setRC.tcl"):
    """set_wire_rc -signal, whose values OpenROAD reads in the Liberty units per micrometre."""
    found = WIRE_RC.findall(text)
    if len(found) != 1:
        raise KitError(f"{source}: {len(found)} set_wire_rc -signal lines, expected one")
    words = found[0].split()
    if len(words) != 4 or words[0::2] != ["-resistance", "-capacitance"]:
        raise KitError(f"{source}: set_wire_rc -signal does not read as -resistance R -capacitance C: {found[0]}")
    try:
        resistance, capacitance = float(words[1]), float(words[3])
    except ValueError:
        raise KitError(f"{source}: set_wire_rc -signal values are not numbers: {found[0]}") from None
    if not (resistance > 0 and capacitance > 0):
        raise KitError(f"{source}: set_wire_rc -signal values must be positive: {found[0]}")
    return WireRC(resistance * resistance_unit, capacitance * capacitance_unit, source)


def split_cell_name(name):
    match = CELL_NAME.match(name)
    if not match:
        raise KitError(f"cell name {name!r} is not of the form KIND_ASAP7_75t_FLAVOUR")
    return match["kind"], match["flavour"]


# Liberty header
@dataclass
class Header:
    attributes: list
    groups:     list
    vdd:        float
    temp:       float
    time_unit:  float
    cap_unit:   float
    thresholds: dict

    def attribute(self, name):
        for key, value in self.attributes:
            if key == name:
                return value
        raise KitError(f"kit Liberty header has no {name}")


@dataclass
class CellView:
    name:    str
    kind:    str
    flavour: str
    area:    float
    ports:   list
    inputs:  list
    outputs: list
    supply:  str
    ground:  str
    slews:   list = field(default_factory=list)
    loads:   list = field(default_factory=list)


def _number(value):
    if isinstance(value, (int, float)):
        return float(value)
    return float(str(value).strip('"'))


def _unit(value):
    if isinstance(value, list):
        unit = str(value[1]).strip().lower()
        if unit not in UNIT_SCALE:
            raise KitError(f"unknown Liberty unit {unit!r}")
        return _number(value[0]) * UNIT_SCALE[unit]
    text = str(value).strip('"').replace(" ", "")
    if text not in UNIT_SCALE:
        raise KitError(f"unknown Liberty unit {text!r}")
    return UNIT_SCALE[text]


def _matching_brace(text, start):
    depth = 0
    for index in range(start, len(text)):
        char = text[index]
        if char == "{":
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                return index
    raise KitError("unbalanced braces in kit Liberty")


def parse_header(text, source="kit Liberty"):
    first_cell = re.search(r"\n\s*cell\s*\(", text)
    head = text[: first_cell.start()] + "\n}\n" if first_cell else text
    try:
        library = parse_liberty(head)
    except Exception as error:
        raise KitError(f"{source}: header does not parse: {error}") from None

    attributes = [(a.name, a.value) for a in library.attributes]
    names = {name for name, _ in attributes}
    needed = ("nom_voltage", "nom_temperature", "time_unit", "capacitive_load_unit",
              "input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")
    missing = [name for name in needed if name not in names]
    if missing:
        raise KitError(f"{source}: header lacks {', '.join(missing)}")

    values = dict(attributes)
    groups = [g for g in library.groups if g.group_name in HEADER_GROUPS]
    try:
        return Header(
            attributes=[(n, v) for n, v in attributes if n in HEADER_ATTRIBUTES],
            groups=groups,
            vdd=_number(values["nom_voltage"]),
            temp=_number(values["nom_temperature"]),
            time_unit=_unit(values["time_unit"]),
            cap_unit=_unit(values["capacitive_load_unit"]),
            thresholds={name: _number(values[name]) / 100.0 for name in needed[4:]},
        )
    except (TypeError, ValueError) as error:
        raise KitError(f"{source}: header value does not read as a number: {error}") from None


def parse_cell_indices(text, cell, source="kit Liberty"):
    match = re.search(r"\bcell\s*\(\s*\"?" + re.escape(cell) + r"\"?\s*\)", text)
    if not match:
        raise KitError(f"{source}: no cell {cell}")
    end = _matching_brace(text, text.index("{", match.end()))
    try:
        library = parse_liberty("library (slice) {\n" + text[match.start(): end + 1] + "\n}\n")
    except Exception as error:
        raise KitError(f"{source}: cell {cell} does not parse: {error}") from None

    # Only the index vectors are read here; the table values stay unread.
    templates = _template_variables(text)
    found = set()
    for pin in library.get_groups("cell")[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for table in timing.groups:
                if table.group_name not in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    continue
                try:
                    index_1 = tuple(_floats(table["index_1"]))
                    index_2 = tuple(_floats(table["index_2"]))
                except (KeyError, TypeError, ValueError):
                    raise KitError(f"{source}: {cell} has a table without index vectors") from None
                template = str(table.args[0]) if table.args else ""
                variables = templates.get(template)
                if variables == (SLEW_VARIABLE, LOAD_VARIABLE):
                    found.add((index_1, index_2))
                elif variables == (LOAD_VARIABLE, SLEW_VARIABLE):
                    found.add((index_2, index_1))
                else:
                    raise KitError(f"{source}: {cell} table template {template!r} is not over "
                                   f"{SLEW_VARIABLE} and {LOAD_VARIABLE}")
    if not found:
        raise KitError(f"{source}: {cell} has no timing tables")
    if len(found) > 1:
        raise KitError(f"{source}: {cell} tables use {len(found)} different index sets")
    index_1, index_2 = found.pop()
    return list(index_1), list(index_2)


SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
TEMPLATE = re.compile(r"lu_table_template\s*\(\s*(\w+)\s*\)\s*\{([^}]*)\}")


def _template_variables(text):
    """Variables of each lu_table_template, (variable_1, variable_2)."""
    templates = {}
    for match in TEMPLATE.finditer(text):
        body = dict(re.findall(r"(variable_[12])\s*:\s*(\w+)\s*;", match[2]))
        templates[match[1]] = (body.get("variable_1"), body.get("variable_2"))
    return templates


def _floats(value):
    if isinstance(value, list):
        value = ",".join(str(v) for v in value)
    items = [item for item in str(value).replace('"', "").split(",") if item.strip()]
    numbers = [float(item) for item in items]
    if len(numbers) < 2 or any(b <= a for a, b in zip(numbers, numbers[1:])):
        raise ValueError("index vector must rise")
    return numbers


def parse_lef_macro(text, cell, source="kit LEF"):
    match = re.search(r"^MACRO\s+" + re.escape(cell) + r"\s*$", text, re.M)
    if not match:
        raise KitError(f"{source}: no MACRO {cell}")
    end = re.search(r"^END\s+" + re.escape(cell) + r"\s*$", text[match.end():], re.M)
    if not end:
        raise KitError(f"{source}: MACRO {cell} has no END")
    body = text[match.end(): match.end() + end.start()]

    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
    if not size:
        raise KitError(f"{source}: MACRO {cell} has no SIZE")
    pins = {}
    for pin in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
        direction = re.search(r"DIRECTION\s+(\w+)", pin[2])
        use = re.search(r"USE\s+(\w+)", pin[2])
        pins[pin[1]] = (direction[1] if direction else "", use[1] if use else "SIGNAL")
    return float(size[1]) * float(size[2]), pins


# kit
class Kit:
    def __init__(self, name="asap7", corner="tt", pdk_root=None, flow_home=None):
        if name not in KITS:
            raise KitError(f"unknown kit {name!r}; this project knows {', '.join(KITS)}")
        if corner not in CORNERS:
            raise KitError(f"unknown corner {corner!r}; built corners are {', '.join(CORNERS)}")
        pdk_root = pdk_root or os.environ.get("PDK_ROOT", "")
        flow_home = flow_home or os.environ.get("FLOW_HOME", "")
        self.name = name
        self.corner = CORNERS[corner]
        self.root = os.path.join(pdk_root, name)
        self.platform = os.path.join(flow_home, "platforms", name)
        for path in (self.root, self.platform):
            if not os.path.isdir(path):
                raise KitError(f"kit {name!r} not found at {path} (set PDK_ROOT and FLOW_HOME)")
        self.models = self._file(self.root, "models", "ngspice", self.corner.models)
        self.osdi = self._file(self.root, "models", "osdi", "bsimcmg.osdi")

    @staticmethod
    def _file(*parts):
        path = os.path.join(*parts)
        if not os.path.isfile(path):
            raise KitError(f"kit file missing: {path}")
        return path

    def flavour(self, name):
        if name not in FLAVOURS:
            raise KitError(f"unknown flavour {name!r}; known: {', '.join(FLAVOURS)}")
        return FLAVOURS[name]

    def netlist(self, flavour):
        return self._file(self.root, "netlist", self.flavour(flavour).netlist)

    def schematic(self, flavour):
        """The kit's netlist without parasitics, beside the extracted one."""
        name = os.path.splitext(self.flavour(flavour).netlist)[0] + ".cdl"
        return self._file(self.root, "netlist", name)

    def liberty_files(self, flavour):
        tag = self.flavour(flavour).lib_tag
        pattern = os.path.join(self.platform, "lib", "NLDM", f"*_{tag}_{self.corner.lib_tag}_*.lib*")
        files = sorted(f for f in glob.glob(pattern) if "FAKE" not in f)
        if not files:
            raise KitError(f"no kit Liberty matches {pattern}")
        return files

    def lef(self, flavour):
        pattern = os.path.join(self.platform, "lef", f"asap7sc7p5t_28_{flavour}_1x_*.lef")
        files = sorted(glob.glob(pattern))
        if len(files) != 1:
            raise KitError(f"expected one kit LEF for {pattern}, found {len(files)}")
        return files[0]

    def header(self, flavour):
        path = self.liberty_files(flavour)[0]
        return parse_header(_read_text(path), source=path)

    def wire_rc(self, flavour):
        path = self._file(self.platform, "setRC.tcl")
        header = self.header(flavour)
        return parse_wire_rc(_read_text(path), _unit(header.attribute("pulling_resistance_unit")),
                             header.cap_unit, source=path)

    def cell(self, name):
        kind, flavour = split_cell_name(name)
        header = self.header(flavour)
        lef = self.lef(flavour)
        area, pins = parse_lef_macro(_read_text(lef), name, source=lef)
        for path in self.liberty_files(flavour):
            text = _read_text(path)
            if re.search(r"\bcell\s*\(\s*\"?" + re.escape(name) + r"\"?\s*\)", text):
                slews, loads = parse_cell_indices(text, name, source=path)
                break
        else:
            raise KitError(f"cell {name} is in no kit Liberty of flavour {flavour}")

        from .netlist import subckt_ports
        ports = subckt_ports(self.netlist(flavour), name)
        signal = {p: d for p, (d, use) in pins.items() if use.upper() == "SIGNAL"}
        power = [p for p, (_, use) in pins.items() if use.upper() == "POWER"]
        ground = [p for p, (_, use) in pins.items() if use.upper() == "GROUND"]
        if len(power) != 1 or len(ground) != 1:
            raise KitError(f"{name}: expected one power and one ground pin in the LEF")
        if set(ports) != set(pins):
            raise KitError(f"{name}: netlist ports {ports} differ from LEF pins {sorted(pins)}")
        return CellView(
            name=name, kind=kind, flavour=flavour, area=area, ports=ports,
            inputs=[p for p in ports if signal.get(p, "").upper() == "INPUT"],
            outputs=[p for p in ports if signal.get(p, "").upper() == "OUTPUT"],
            supply=power[0], ground=ground[0],
            slews=[s * header.time_unit for s in slews],
            loads=[c * header.cap_unit for c in loads],
        )


@lru_cache(maxsize=64)
def _read_text(path):
    """Text of a kit file; one that is missing, unreadable or not UTF-8 fails in one line."""
    try:
        with (gzip.open(path, "rb") if path.endswith(".gz") else open(path, "rb")) as handle:
            data = handle.read()
    except (OSError, EOFError) as error:
        raise KitError(f"kit file {path}: {getattr(error, 'strerror', None) or error}") from None
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise KitError(f"kit file {path}: byte {error.start} is not UTF-8") from None
