# -----------------------------------------------------------------------------
# liberty.py    Liberty library writer
# -----------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np
from liberty.parser import parse_liberty

from .tables import Table2D

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


@dataclass
class TimingGroup:
    related_pin: str
    sense:       str
    slews:       list            # seconds
    loads:       list            # farads
    tables:      dict            # Liberty table name -> array [slew, load], seconds
    when:        str = ""


@dataclass
class OutputPin:
    name:     str
    function: str
    max_load: float
    timing:   list = field(default_factory=list)


@dataclass
class CellEntry:
    name:    str
    area:    float
    supply:  str
    ground:  str
    inputs:  dict                # pin -> {'rise': F, 'fall': F}
    outputs: list                # OutputPin


def _value(value):
    if isinstance(value, (list, tuple)):
        return "(" + ", ".join(_value(v) for v in value) + ")"
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)


def _attribute(name, value, indent):
    pad = "  " * indent
    if isinstance(value, (list, tuple)):
        return f"{pad}{name} {_value(value)};"
    return f"{pad}{name} : {_value(value)};"


def _group_text(group, indent):
    pad = "  " * indent
    lines = []
    for line in str(group).splitlines():
        lines.append(pad + line)
    return lines


def _numbers(values, scale):
    return ", ".join(f"{v / scale:.6g}" for v in values)


def _table(name, template, group, time_unit, cap_unit, indent):
    pad = "  " * indent
    values = group.tables[name] / time_unit
    rows = [f'{pad}    "{", ".join(f"{v:.6g}" for v in row)}"' for row in values]
    return ([f"{pad}{name} ({template}) {{",
             f'{pad}  index_1 ("{_numbers(group.slews, time_unit)}");',
             f'{pad}  index_2 ("{_numbers(group.loads, cap_unit)}");',
             f"{pad}  values ( \\"]
            + [row + (", \\" if k < len(rows) - 1 else " \\") for k, row in enumerate(rows)]
            + [f"{pad}  );", f"{pad}}}"])


def template_name(group):
    return f"delay_template_{len(group.slews)}x{len(group.loads)}"


def library_text(name, header, cells, comment):
    time_unit, cap_unit = header.time_unit, header.cap_unit
    lines = [f"/* {comment} */", f"library ({name}) {{"]
    for key, value in header.attributes:
        lines.append(_attribute(key, value, 1))
    for group in header.groups:
        lines += _group_text(group, 1)

    templates = sorted({template_name(g) for c in cells for p in c.outputs for g in p.timing})
    for template in templates:
        rows, cols = template.rsplit("_", 1)[1].split("x")
        lines += [f"  lu_table_template ({template}) {{",
                  "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{", ".join(str(k + 1) for k in range(int(rows)))}");',
                  f'    index_2 ("{", ".join(str(k + 1) for k in range(int(cols)))}");',
                  "  }"]

    for cell in cells:
        lines += [f"  cell ({cell.name}) {{", f"    area : {cell.area:.6g};"]
        for pin, kind in ((cell.supply, "primary_power"), (cell.ground, "primary_ground")):
            lines += [f"    pg_pin ({pin}) {{", f'      voltage_name : "{pin}";',
                      f"      pg_type : {kind};", "    }"]
        for pin, caps in cell.inputs.items():
            rise, fall = caps["rise"] / cap_unit, caps["fall"] / cap_unit
            lines += [f"    pin ({pin}) {{", "      direction : input;",
                      f"      related_power_pin : {cell.supply};", f"      related_ground_pin : {cell.ground};",
                      f"      capacitance : {max(rise, fall):.6g};",
                      f"      rise_capacitance : {rise:.6g};", f"      fall_capacitance : {fall:.6g};",
                      "    }"]
        for pin in cell.outputs:
            lines += [f"    pin ({pin.name}) {{", "      direction : output;",
                      f'      function : "{pin.function}";',
                      f"      related_power_pin : {cell.supply};", f"      related_ground_pin : {cell.ground};",
                      f"      max_capacitance : {pin.max_load / cap_unit:.6g};"]
            for group in pin.timing:
                lines += ["      timing () {", f'        related_pin : "{group.related_pin}";',
                          f"        timing_sense : {group.sense};", "        timing_type : combinational;"]
                if group.when:
                    lines.append(f'        when : "{group.when}";')
                    lines.append(f'        sdf_cond : "{group.when}";')
                for table in TABLES:
                    lines += _table(table, template_name(group), group, time_unit, cap_unit, 4)
                lines.append("      }")
            lines.append("    }")
        lines.append("  }")
    lines.append("}")
    return "\n".join(lines) + "\n"


def slowest(groups):
    """Default group: the slowest side state at each point, its slew with it."""
    first = groups[0]
    merged = {}
    for delay, slew in (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition")):
        stack_delay = np.stack([g.tables[delay] for g in groups])
        stack_slew = np.stack([g.tables[slew] for g in groups])
        pick = np.argmax(stack_delay, axis=0)
        merged[delay] = np.take_along_axis(stack_delay, pick[None], axis=0)[0]
        merged[slew] = np.take_along_axis(stack_slew, pick[None], axis=0)[0]
    return TimingGroup(first.related_pin, first.sense, first.slews, first.loads, merged)


# reading back
class LibertyError(Exception):
    pass


@dataclass
class ReadGroup:
    cell:        str
    related_pin: str
    when:        str
    tables:      dict            # Liberty table name -> Table2D over (slew s, load F), seconds


def _unit_scale(value, units):
    text = "".join(str(v) for v in value) if isinstance(value, list) else str(value)
    text = text.strip().strip('"').lower().replace(" ", "")
    for suffix, scale in units:
        if text.endswith(suffix):
            number = text[: -len(suffix)] or "1"
            return float(number) * scale
    raise LibertyError(f"unit {value!r} is not known")


def read_tables(path):
    """Timing groups of a written library, by cell, with tables in seconds over seconds and farads."""
    try:
        with open(path) as handle:
            library = parse_liberty(handle.read())
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None
    except Exception as error:
        raise LibertyError(f"{path} does not parse: {error}") from None
    attributes = {a.name: a.value for a in library.attributes}
    try:
        time_unit = _unit_scale(attributes["time_unit"], (("ps", 1e-12), ("ns", 1e-9)))
        cap_unit = _unit_scale(attributes["capacitive_load_unit"], (("ff", 1e-15), ("pf", 1e-12)))
    except KeyError as missing:
        raise LibertyError(f"{path} has no {missing}") from None

    cells = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        groups = cells.setdefault(name, [])
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                related = str(timing["related_pin"]).strip('"')
                when = str(timing.get("when") or "").strip('"')
                tables = {}
                for table_name in TABLES:
                    found = timing.get_groups(table_name)
                    if len(found) != 1:
                        raise LibertyError(f"{path}: {name} timing of {related} has {len(found)} {table_name}")
                    table = found[0]
                    try:
                        slews = np.ravel(table.get_array("index_1")) * time_unit
                        loads = np.ravel(table.get_array("index_2")) * cap_unit
                        values = np.asarray(table.get_array("values"), dtype=float) * time_unit
                        tables[table_name] = Table2D(slews, loads, values, name=f"{name} {table_name}")
                    except Exception as error:
                        raise LibertyError(f"{path}: {name} {table_name} does not read: {error}") from None
                groups.append(ReadGroup(name, related, when, tables))
    return cells
