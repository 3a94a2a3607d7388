"""The cell table: one small table drives netlists, arcs, Liberty and tests."""
from .table import CELLS, Cell, Pin, get_cell, render_netlist, evaluate, subckt_library  # noqa: F401
