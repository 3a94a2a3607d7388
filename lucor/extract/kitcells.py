"""The kit's cells as Lucor cells: pins, directions, functions, clock and
flip-flop from the cell group of the kit's Liberty (read in place; no
table is taken from it), the netlist from an extraction or the kit's
schematic (lucor/extract/netlist.py).

What Lucor's decks need beyond the pins -- the flip-flop's stored-state
nets -- is named here with its reasoning from the kit's schematic.
"""
from __future__ import annotations

from ..cells.table import Cell, Pin

# The kit's cells Lucor characterises from their layouts (make extracted).
CELLS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__nand2_1",
         "sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__a21oi_1", "sky130_fd_sc_hd__mux2_1",
         "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__dfxtp_1")

# Internal nets Lucor's flip-flop decks set (sequential.py: .ic on S, .nodeset
# on S and M), by the net's name in the kit's schematic (Magic names nets
# from layout coordinates, so the extraction's are the same; a missing one
# is an error).  dfxtp_1 from libs.ref/sky130_fd_sc_hd/spice: Q is the
# inverter X11/X23 of a_1059_315#, which is the inverter X1/X9 of the slave
# node a_891_413#, so a_1059_315# = !IQ (Lucor's S); D enters through the
# inverter X5/X21 (a_381_47# = !D), the master gate X17/X4 (on while CLK is
# low) to a_466_413#, and a_634_159# = !a_466_413# = D while CLK is low
# (Lucor's M).
STATE_NETS = {"sky130_fd_sc_hd__dfxtp_1": {"S": "a_1059_315", "M": "a_634_159"}}


class KitCellError(ValueError):
    """A kit cell's Liberty group cannot be read as a Lucor cell."""


def _text(v) -> str:
    return str(v).strip('"')


def kit_cell(group) -> Cell:
    """A Lucor Cell from a kit cell's liberty-parser group."""
    name = _text(group.args[0])
    pins = []
    for p in group.get_groups("pin"):
        direction = _text(p["direction"])
        if direction not in ("input", "output"):
            raise KitCellError(f"{name}: pin {_text(p.args[0])} is {direction}")
        pins.append(Pin(_text(p.args[0]), direction, _text(p["function"]) if p["function"] else "",
                        clock=_text(p["clock"]) == "true"))
    ff = None
    ffs = group.get_groups("ff")
    if ffs:
        iq, iqn = (_text(a) for a in ffs[0].args)
        ff = {"iq": iq, "iqn": iqn, "next_state": _text(ffs[0]["next_state"]),
              "clocked_on": _text(ffs[0]["clocked_on"])}
    if not any(p.direction == "output" for p in pins):
        raise KitCellError(f"{name}: no output pin")
    return Cell(name, "", tuple(pins), {}, ff=ff)
