"""Read the kit's Liberty header: the corner Lucor characterises against.

Everything a Liberty writer or a deck needs from the kit -- units, trip
points, slew derate, operating conditions, table templates, the driver
waveform and the input-transition grid -- is read here, by code, from the
header of the kit's own Liberty file.  Nothing here is typed in.
"""
from __future__ import annotations

import hashlib
import os
import pickle
import re
import tempfile
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np


class KitError(RuntimeError):
    """The process kit (or a file in it) is missing or unreadable."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set: Lucor needs the sky130A kit")
    path = Path(root) / os.environ.get("PDK", "sky130A")
    if not path.is_dir():
        raise KitError(f"process kit not found at {path}")
    return path


def kit_liberty(corner: str = "tt_025C_1v80") -> Path:
    path = pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{corner}.lib"
    if not path.is_file():
        raise KitError(f"kit Liberty header not found: {path}")
    return path


def combined_models() -> Path:
    path = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"combined model library not found: {path}")
    return path


@dataclass(frozen=True)
class TripPoints:
    """Delay and slew thresholds as fractions of the supply."""
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_low_rise: float
    slew_high_rise: float
    slew_low_fall: float
    slew_high_fall: float
    slew_derate: float

    @property
    def slew_span_rise(self) -> float:
        return self.slew_high_rise - self.slew_low_rise

    @property
    def slew_span_fall(self) -> float:
        return self.slew_high_fall - self.slew_low_fall


@dataclass(frozen=True)
class Units:
    time: str            # e.g. "1ns"
    voltage: str
    current: str
    leakage_power: str
    resistance: str
    capacitance: tuple   # (1.0, "pf")

    @staticmethod
    @lru_cache(maxsize=None)          # asked for by every deck line; parsed once
    def _scale(text: str, base: str) -> float:
        m = re.fullmatch(r"\s*([0-9.eE+-]*)\s*([munpfk]?)" + base + r"\s*", text, re.I)
        if not m:
            raise KitError(f"cannot read unit {text!r} (expected ...{base})")
        mult = float(m.group(1) or 1.0)
        prefix = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
        return mult * prefix[m.group(2).lower() if m.group(2) != "m" else "m"]

    @property
    def time_s(self) -> float:
        return self._scale(self.time, "s")

    @property
    def cap_f(self) -> float:
        value, unit = self.capacitance
        return float(value) * self._scale(unit, "f")

    @property
    def leakage_w(self) -> float:
        return self._scale(self.leakage_power, "W")


@dataclass(frozen=True)
class Template:
    name: str
    variables: tuple      # ("input_net_transition", "total_output_net_capacitance")
    sizes: tuple          # (7, 7)
    kind: str = "lu_table_template"      # or power_lut_template


@dataclass(frozen=True)
class DriverWaveform:
    """normalized_driver_waveform: time (in time units) to reach each
    normalised voltage, per input transition index."""
    name: str
    transitions: tuple    # index_1
    voltages: tuple       # index_2 (normalised)
    times: tuple          # rows per transition

    @lru_cache(maxsize=None)          # the same few transitions, asked for per deck
    def full_swing_time(self, transition: float) -> float:
        """Time the ramp takes from 0 to 1 normalised, for an input
        transition of `transition` (time units), interpolated in the table."""
        tr = np.asarray(self.transitions)
        tfull = np.asarray(self.times)[:, list(self.voltages).index(1.0)]
        if tr[0] <= transition <= tr[-1]:
            return float(np.interp(transition, tr, tfull))
        # outside the index: exact only for a waveform whose full-swing time
        # is proportional to the transition (a linear ramp, as every sky130
        # header's is: ratio 1.666667 at every index point, measured)
        ratio = tfull / tr
        if np.ptp(ratio) > 1e-5 * ratio.mean():
            raise KitError(f"driver waveform {self.name}: transition {transition} outside its index "
                           f"{tr[0]}..{tr[-1]} and the waveform is not a linear ramp")
        return float(transition * tfull[-1] / tr[-1])


@dataclass(frozen=True)
class Corner:
    name: str                 # operating_conditions name, e.g. tt_025C_1v80
    library_name: str
    header_path: str
    model_section: str        # section of sky130.lib.spice, e.g. tt
    process: float
    voltage: float
    temperature: float
    units: Units
    trip: TripPoints
    max_transition: float
    transition_grid: tuple    # 7-point input-transition grid (time units)
    templates: dict = field(hash=False)
    driver: DriverWaveform = None
    voltage_map: tuple = ()

    def template_for(self, variables: tuple, sizes: tuple | None) -> Template:
        """The header's template over `variables` (and `sizes`, if given;
        with sizes None the header must hold exactly one such template)."""
        found = [t for t in self.templates.values() if t.variables == tuple(variables)
                 and (sizes is None or t.sizes == tuple(sizes))]
        if len(found) == 1 or (found and sizes is not None):
            return found[0]
        raise KitError(f"header {self.header_path} has no template {variables} {sizes}")


def _header_text(path: Path) -> str:
    text = path.read_text()
    m = re.search(r"^\s*cell\s*\(", text, re.M)
    if not m:
        raise KitError(f"{path}: no cell group found after the header")
    return text[: m.start()] + "}\n"


def _progression(pts, lo: float, hi: float, size: int):
    ideal = lo * (hi / lo) ** (np.arange(size) / (size - 1))
    grid = []
    for v in ideal:
        near = pts[np.argmin(np.abs(np.log(pts / v)))]
        if abs(np.log(near / v)) > 0.01:
            return None
        grid.append(float(near))
    return tuple(grid)


def transition_grid_rule(driver_index, max_transition: float, size: int) -> tuple:
    """The header's input-transition grid, from the driver waveform's index:
    the `size` points on the geometric progression from its smallest value
    to default_max_transition, if the index holds them all (tt, ff: 0.01 ..
    1.5; the index carries extra points such as 0.5 off it); otherwise the
    progression to the largest index point that the index holds complete
    (ss: 0.01 .. 5.0, the index having no 0.0231)."""
    pts = np.asarray(driver_index, dtype=float)
    lo = pts.min()
    for hi in [max_transition] + sorted(set(pts[pts > lo]), reverse=True):
        grid = _progression(pts, lo, hi, size)
        if grid is not None:
            return grid
    raise KitError(f"driver waveform index {list(pts)} holds no geometric progression of {size} points")


def read_corner(corner: str = "tt_025C_1v80") -> Corner:
    """The corner read from the kit's header.  Kept in the simulation cache
    under the hash of the header's text and of this file, so a warm run
    neither imports nor runs the Liberty parser (~0.7 s)."""
    path = kit_liberty(corner)
    header = _header_text(path)
    key = hashlib.sha256(header.encode() + str(path).encode() + Path(__file__).read_bytes()).hexdigest()
    store = Path(os.environ.get("LUCOR_CACHE") or Path.home() / ".cache" / "lucor") / "corners" / f"{key}.pickle"
    try:
        found = pickle.loads(store.read_bytes())
        if isinstance(found, Corner) and found.header_path == str(path):
            return found
    except Exception:           # absent, unreadable or from another version: parse
        pass
    result = _parse_corner(path, header)
    tmp = None
    try:
        store.parent.mkdir(parents=True, exist_ok=True)
        fd, tmp = tempfile.mkstemp(dir=store.parent, suffix=".tmp")
        with os.fdopen(fd, "wb") as f:
            f.write(pickle.dumps(result))
        os.replace(tmp, store)
    except OSError:             # a read-only cache: parse every time
        pass
    finally:
        if tmp and os.path.exists(tmp):
            os.unlink(tmp)
    return result


def _units(lib, text) -> "Units":
    cap = lib["capacitive_load_unit"]
    return Units(time=text("time_unit"), voltage=text("voltage_unit"),
                 current=text("current_unit"), leakage_power=text("leakage_power_unit"),
                 resistance=text("pulling_resistance_unit"),
                 capacitance=(float(cap[0]), str(cap[1]).strip('"')))


def _trip_points(num) -> "TripPoints":
    return TripPoints(
        input_rise=num("input_threshold_pct_rise") / 100, input_fall=num("input_threshold_pct_fall") / 100,
        output_rise=num("output_threshold_pct_rise") / 100, output_fall=num("output_threshold_pct_fall") / 100,
        slew_low_rise=num("slew_lower_threshold_pct_rise") / 100,
        slew_high_rise=num("slew_upper_threshold_pct_rise") / 100,
        slew_low_fall=num("slew_lower_threshold_pct_fall") / 100,
        slew_high_fall=num("slew_upper_threshold_pct_fall") / 100,
        slew_derate=num("slew_derate_from_library"))


def _templates(lib) -> dict:
    """Every lu_table_template and power_lut_template: name -> Template."""
    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for g in lib.get_groups(kind):
            variables, sizes = [], []
            for k in (1, 2, 3):
                v = g.get(f"variable_{k}")          # None: the template has fewer variables
                if v is None:
                    break
                variables.append(str(v).strip('"'))
                sizes.append(g.get_array(f"index_{k}").size)
            name = str(g.args[0]).strip('"')
            templates[name] = Template(name, tuple(variables), tuple(sizes), kind)
    return templates


def _driver_waveform(lib) -> "DriverWaveform":
    wf = lib.get_groups("normalized_driver_waveform")[0]
    return DriverWaveform(
        name=str(wf["driver_waveform_name"]).strip('"'),
        transitions=tuple(wf.get_array("index_1").ravel().tolist()),
        voltages=tuple(wf.get_array("index_2").ravel().tolist()),
        times=tuple(tuple(r) for r in wf.get_array("values").tolist()))


def _parse_corner(path: Path, header: str) -> Corner:
    from liberty.parser import parse_liberty
    try:
        lib = parse_liberty(header)
    except Exception as e:  # liberty-parser raises lark errors
        raise KitError(f"cannot parse header of {path}: {e}") from e

    def num(name):
        return float(lib[name])

    def text(name):
        return str(lib[name]).strip('"')

    op_name = text("default_operating_conditions")
    ops = {str(g.args[0]).strip('"'): g for g in lib.get_groups("operating_conditions")}
    if op_name not in ops:
        raise KitError(f"{path}: default_operating_conditions {op_name!r} names no operating_conditions "
                       f"group (have {sorted(ops)})")
    op = ops[op_name]
    units, trip = _units(lib, text), _trip_points(num)
    templates = _templates(lib)
    driver = _driver_waveform(lib)
    max_tr = num("default_max_transition")
    delay_t = next(t for t in templates.values()
                   if t.variables == ("input_net_transition", "total_output_net_capacitance"))
    grid = transition_grid_rule(driver.transitions, max_tr, delay_t.sizes[0])
    vmap = []
    for a in lib.attributes:
        if a.name == "voltage_map":
            vmap.append((str(a.value[0]).strip('"'), float(a.value[1])))
    section = op_name.split("_")[0]
    return Corner(name=op_name, library_name=str(lib.args[0]).strip('"'), header_path=str(path),
                  model_section=section, process=float(op["process"]), voltage=float(op["voltage"]),
                  temperature=float(op["temperature"]), units=units, trip=trip,
                  max_transition=max_tr, transition_grid=grid, templates=templates,
                  driver=driver, voltage_map=tuple(vmap))
