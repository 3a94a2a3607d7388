"""Build Liberty groups from a corner header and characterised data."""
from __future__ import annotations

import numpy as np

from ..kit import Corner
from .model import Group

DELAY_VARS = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARS = ("related_pin_transition", "constrained_pin_transition")
POWER_OUT_VARS = ("input_transition_time", "total_output_net_capacitance")
POWER_IN_VARS = ("input_transition_time",)
PULSE_VARS = ("related_pin_transition",)       # min_pulse_width (the header's constraint_3_0_1)


def library_header(corner: Corner, name: str) -> Group:
    """The library group with everything read from the kit header written
    back the same way it was read."""
    lib = Group("library", (name,))
    u, tp = corner.units, corner.trip
    lib.attr("delay_model", "table_lookup")
    lib.attr("time_unit", u.time, quoted=True)
    lib.attr("voltage_unit", u.voltage, quoted=True)
    lib.attr("current_unit", u.current, quoted=True)
    lib.attr("pulling_resistance_unit", u.resistance, quoted=True)
    lib.attr("leakage_power_unit", u.leakage_power, quoted=True)
    lib.complex("capacitive_load_unit", float(u.capacitance[0]), u.capacitance[1])
    for k, v in (("input_threshold_pct_rise", tp.input_rise), ("input_threshold_pct_fall", tp.input_fall),
                 ("output_threshold_pct_rise", tp.output_rise), ("output_threshold_pct_fall", tp.output_fall),
                 ("slew_lower_threshold_pct_rise", tp.slew_low_rise),
                 ("slew_upper_threshold_pct_rise", tp.slew_high_rise),
                 ("slew_lower_threshold_pct_fall", tp.slew_low_fall),
                 ("slew_upper_threshold_pct_fall", tp.slew_high_fall)):
        lib.attr(k, round(v * 100, 6))
    lib.attr("slew_derate_from_library", tp.slew_derate)
    lib.attr("nom_process", corner.process)
    lib.attr("nom_voltage", corner.voltage)
    lib.attr("nom_temperature", corner.temperature)
    lib.attr("default_max_transition", corner.max_transition)
    lib.attr("default_input_pin_cap", 0.0)
    lib.attr("default_output_pin_cap", 0.0)
    lib.attr("default_inout_pin_cap", 0.0)
    lib.attr("default_fanout_load", 1.0)
    lib.attr("default_cell_leakage_power", 0.0)
    lib.attr("default_leakage_power_density", 0.0)
    lib.attr("default_operating_conditions", corner.name, quoted=True)
    oc = lib.group("operating_conditions", f'"{corner.name}"')
    oc.attr("process", corner.process)
    oc.attr("voltage", corner.voltage)
    oc.attr("temperature", corner.temperature)
    for name, v in corner.voltage_map:
        if name in ("VPWR", "VGND"):
            lib.complex("voltage_map", name, v)
    for t in corner.templates.values():
        if t.variables in (DELAY_VARS, CONSTRAINT_VARS, POWER_OUT_VARS, POWER_IN_VARS, PULSE_VARS):
            g = lib.group(t.kind, t.name)
            for k, (var, n) in enumerate(zip(t.variables, t.sizes), start=1):
                g.attr(f"variable_{k}", var)
            for k, n in enumerate(t.sizes, start=1):
                g.complex(f"index_{k}", ", ".join(str(i + 1) for i in range(n)), quoted=True)
    return lib


def add_pg_pins(cell: Group):
    for name, kind in (("VPWR", "primary_power"), ("VGND", "primary_ground")):
        g = cell.group("pg_pin", name)
        g.attr("voltage_name", name)
        g.attr("pg_type", kind)


def nldm(timing: Group, kind: str, template: str, index_1, index_2, values):
    timing.table(kind, template, index_1, index_2, np.asarray(values).tolist())


def lucor_commit() -> str:
    """The commit that last changed Lucor's sources (lucor/), with "-dirty"
    if lucor/ has changes not committed: the same sources give the same
    text, and a commit that changes only tests or documents changes
    nothing in the libraries.  Outside a git checkout: "not a git checkout"."""
    import subprocess
    from pathlib import Path
    root = Path(__file__).resolve().parents[2]

    def git(*args):
        r = subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True, timeout=60)
        return r.stdout.strip() if r.returncode == 0 else None
    head = git("log", "-1", "--format=%h", "--abbrev=12", "--", "lucor")
    if not head:
        return "not a git checkout"
    return head + ("-dirty" if git("status", "--porcelain", "--", "lucor") else "")


def provenance_comment(corner: Corner) -> str:
    """One Liberty comment saying where the numbers came from (no date: the
    same sources, kit and ngspice give the same bytes)."""
    from ..kit import combined_models, pdk_root
    from ..sim.runner import ngspice_version
    return (f"/* Lucor commit {lucor_commit()}; kit {pdk_root()}, models {combined_models()} "
            f"section {corner.model_section}; {ngspice_version()}; corner {corner.name} */\n")
