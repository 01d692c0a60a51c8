# -----------------------------------------------------------------------------
# kinds/__init__.py    Table of model kinds and the cells they claim
# -----------------------------------------------------------------------------

from dataclasses import dataclass

from ..kit import KitError
from ..netlist import inner_nets, read_subckts
from . import onestate, stack

# A kind module holds NAME, claims(structure), runs(cell, arc) and
# build(cell, arc, results, log), and its models the solver's interface and
# subcircuit(view, prefix). A kind whose checks differ from the one-state
# model's adds dc_points, dc_point_run, dc_compare, rest_run and rest_states,
# which adcurra verify then calls. The first kind that claims a cell builds
# every arc of it.
KINDS = (stack, onestate)


@dataclass
class Structure:
    """Nets of a cell's schematic that are no port."""
    cell:   str
    inner:  dict     # stack inner net -> (type, gate pin) pairs
    others: list     # every other net that is no port, such as a stage output

    def describe(self):
        parts = [f"inner net {name}" for name in self.inner] + [f"internal net {name}" for name in self.others]
        return ", ".join(parts) if parts else "no internal net"


def structure(schematic, cell):
    """Internal nets of a kit cell from its schematic netlist."""
    subckts = read_subckts(schematic)
    inner = inner_nets(subckts, cell, schematic)
    ports = {port.lower() for port in subckts[cell][0].split()[2:]}
    others = []
    for line in subckts[cell][1:-1]:
        words = line.split()
        if words[0][0] not in "Mm":
            continue
        for net in words[1:4]:
            if net.lower() not in ports and net not in inner and net not in others:
                others.append(net)
    return Structure(cell, inner, others)


def claim(found):
    """The kind module that builds a cell of this structure."""
    for kind in KINDS:
        if kind.claims(found):
            return kind
    raise KitError(f"{found.cell}: no model kind claims a cell with {found.describe()}")
