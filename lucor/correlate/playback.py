"""Verilog/SDF playback against ngspice.

A design (the pipelines of lucor/designs/design.py, the real-logic designs
of lucor/designs/realdesign.py) is simulated twice with one stimulus
(tests/cases/playback/*.stim):

* gate level in Icarus Verilog: Lucor's generated cell models
  (lucor/verilog/models.py), OpenSTA's SDF of the design and its SPEF
  (lucor/sta/templates/playback_sdf.tcl) annotated as lucor/verilog/sdf.py
  states (IOPATH and INTERCONNECT by $sdf_annotate, COND by defparam),
  every net dumped to a VCD;
* transistor level in ngspice: every instance as Lucor's cell netlist, every
  net as the SPEF's RC, the inputs as PWL ramps of the header's driver
  waveform at OpenSTA's input transition (50 % at the testbench's event
  times), the check family's numerical settings (lucor/sim/numerics.py).

Every transition of every net a cell drives is compared (lucor/verilog/
events.py): Icarus's event time against ngspice's 50 % crossing at the
driver pin, each measured from its launching event (the clock edge or the
input change before it) and matched edge by edge within that event's
window.  Compared from the first launching event after which Icarus holds
no x or z on any net (the warm-up that fills the flip-flops).
"""
from __future__ import annotations

import json
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..cells.table import CELLS, instance_line, subckt_library
from ..characterise.common import fmt
from ..designs.design import Pipeline
from ..designs.realdesign import CLOCK, synthesise
from ..sim.numerics import MOVE_TIMING, REFINEMENTS
from ..sim.runner import Deck, model_file, render_template, run_decks
from ..sta.runner import run_sta
from ..verilog import events as ev
from .paths import ABS_FLOOR_PS
from ..verilog.measure import META_TAG
from ..verilog.models import write_library
from ..verilog.sdf import defparam_lines, for_icarus

ROOT = Path(__file__).resolve().parents[2]
STIMULI = ROOT / "tests" / "cases" / "playback"
TB_TEMPLATE = Path(__file__).resolve().parents[1] / "verilog" / "templates" / "playback_tb.v"
REL_TOL = 0.10               # per transition, from its launching event (the playback check's mark)
# Floor: under FLOOR_PS of absolute error a transition passes whatever its
# relative error: the paths' floor (lucor/correlate/paths.py), over the two
# simulations' own resolution, measured: ngspice's crossing times move by at
# most PLAYBACK_STEP_MOVE_PS under any refinement of its settings (the study
# below), and the SDF's 6 digits and Icarus's time precision are 1 fs.
FLOOR_PS = ABS_FLOOR_PS
# ngspice's largest internal step (tran's tmax), times env.check.step_scale.
# Refinement study (`python3 -m lucor.cli playback --study`, STUDY_DESIGNS:
# pipe2 and counter4, every crossing after the warm-up, reports/verilog.md):
#   5 ps: worst 0.83 ps, 0.26 % of the time from launch (over MOVE_TIMING, 0.2 %)
#   3 ps: worst 0.36 ps, 0.14 %   <- chosen (step/4 costs x1.3 .. x4.1)
#   2 ps: worst 0.18 ps, 0.066 %
# The check settings' other refinements at 3 ps: reltol/10 0.28 ps (0.131 %),
# the other method (trap) 0.28 ps (0.10 %), gmin 1e-20 and 0, gmin stepping
# off, abstol and vntol / 10: no crossing moved (0.0000 ps).
PLAYBACK_STEP_S = 3e-12
PLAYBACK_STEP_MOVE_PS = 0.36
T_EDGE_NS = 1.0              # first clock edge's 50 % point (ns); within the warm-up, never compared
# Data inputs change while the clock is low and settled, one port at a time.
# Low and settled: every flip-flop's D pin then has the load OpenSTA's max
# view gives it (master transparent, 3.07 fF at tt); with the inputs changing
# on the falling clock edge, counter4's clr -> n24 fall (a D pin's load
# changing under the edge) came 20 ps faster in SPICE than the max view
# (+55 %; +15.5 % once the clock had settled).  One at a time: two inputs of
# one gate switching together is not a timing arc (NLDM, SDF and the
# models time one input at a time); with lfsr8's load and seed_3 falling
# together, NAND2 u47's rise took 45.5 ps in SPICE against its single-input
# arc's 67.6 ps (+48.7 %).  A row's changing ports take INPUT_SLOT_NS slots in
# port order from INPUT_START_NS after the falling edge; the last slot must
# leave INPUT_MARGIN_NS before the capturing edge (input cones: 0.28 ns and
# under, measured, plus setup).  A slot is long enough for the previous
# port's cone to settle: with 0.4 ns slots lfsr8's en arrived while n24
# (NOR2 of load and en, fan-out 8) was still rising from load's change, and
# its fall came 45 ps (64 %) before the arc's, which starts from the rail.
INPUT_START_NS = 0.4
INPUT_SLOT_NS = 0.8
INPUT_MARGIN_NS = 0.6
PICK = "max"                 # which value of OpenSTA's (min::max) triples Icarus takes (-Tmax)
OTHER = "min"                # also run, reported beside each miss (the capacitance ranges' low end)
VIEWS = (PICK, OTHER)
PIPELINES = tuple(range(2, 11))
REAL_DESIGNS = ("counter4", "lfsr8", "alu4")
LATCH_PIPELINES = ("lpipe5_5",)   # lucor/designs/latchpipe.py: the latch opens at the falling edge
LATCH_DESIGNS = ("lacc4",)         # real logic with a latch stage (tests/cases/realpaths/lacc4.v)
STUDY_DESIGNS = ("pipe2", "counter4")   # the time-step refinement study's sample


class PlaybackError(RuntimeError):
    """A playback step failed; names the design and the step."""


@dataclass(frozen=True)
class GateDesign:
    top: str
    inputs: tuple
    outputs: tuple
    instances: tuple          # ((cell, inst, ((pin, net), ...)), ...)
    verilog: str
    spef: str

    def drivers(self) -> dict:
        """net -> (inst, pin) of every net a cell output drives."""
        out = {}
        for cell, inst, conns in self.instances:
            for pin, net in conns:
                if CELLS[cell].pin(pin).direction == "output":
                    out[net] = (inst, pin)
        return out


def pipeline_design(n: int) -> GateDesign:
    p = Pipeline(n)
    insts = tuple((c, i, tuple(conns.items())) for c, i, conns in p.instances())
    return GateDesign(p.top, ("clk", "d_in"), ("q_out",), insts, p.verilog(), p.spef())


def latch_pipeline_design(before: int, after: int) -> GateDesign:
    from ..designs.latchpipe import LatchPipeline
    p = LatchPipeline(before, after)
    insts = tuple((c, i, tuple(conns.items())) for c, i, conns in p.instances())
    return GateDesign(p.top, ("clk", "d_in"), ("q_out",), insts, p.verilog(), p.spef())


def named_design(name: str, liberty: Path, work: Path) -> GateDesign:
    """pipe<N>, lpipe<B>_<A> (latch pipelines) or a real design synthesised onto `liberty`."""
    m = re.fullmatch(r"lpipe(\d+)_(\d+)", name)
    if m:
        return latch_pipeline_design(int(m.group(1)), int(m.group(2)))
    if re.fullmatch(r"pipe\d+", name):
        return pipeline_design(int(name[4:]))
    return real_design(name, liberty, work)


def real_design(top: str, liberty: Path, work: Path) -> GateDesign:
    nl = synthesise(top, liberty, work)
    return GateDesign(nl.top, nl.inputs, nl.outputs, nl.instances, nl.verilog(), nl.spef())


@dataclass(frozen=True)
class Stimulus:
    name: str
    period_ns: float
    ports: tuple
    rows: tuple               # one tuple of 0/1 per clock cycle
    # the clock's high phase (None: half the period); a design with a latch
    # whose enable is the inverted clock opens it at the falling edge, which
    # is then a launching event too (`falling_launch`)
    high_ns: float | None = None
    falling_launch: bool = False

    @property
    def high(self) -> float:
        return self.period_ns / 2 if self.high_ns is None else self.high_ns

    def edge_ns(self, k: int) -> float:
        return T_EDGE_NS + k * self.period_ns

    def slots(self, k: int) -> list:
        """Ports that change at row k, in port order (their slot order)."""
        return [p for i, p in enumerate(self.ports) if self.rows[k][i] != self.rows[k - 1][i]]

    def changes(self, port: str) -> list:
        """[(time ns, value)] of one data port after its initial value."""
        i = self.ports.index(port)
        out = []
        for k in range(1, len(self.rows)):
            slots = self.slots(k)
            if port in slots:
                out.append((self.edge_ns(k) - self.period_ns / 2 + INPUT_START_NS
                            + slots.index(port) * INPUT_SLOT_NS, self.rows[k][i]))
        return out

    def clock(self) -> list:
        """[(time ns, value)] of the clock after it starts low."""
        out = []
        for k in range(len(self.rows)):
            out += [(self.edge_ns(k), 1), (self.edge_ns(k) + self.high, 0)]
        return out

    def launches(self) -> list:
        """[(time s, 'clock'|'input'|'falling clock')]: rising clock edges,
        input changes (and falling clock edges with `falling_launch`)."""
        out = [(self.edge_ns(k) * 1e-9, "clock") for k in range(len(self.rows))]
        if self.falling_launch:
            out += [((self.edge_ns(k) + self.high) * 1e-9, "falling clock") for k in range(len(self.rows))]
        out += [(t * 1e-9, "input") for t in sorted({t for p in self.ports for t, _ in self.changes(p)})]
        return sorted(out)

    @property
    def stop_ns(self) -> float:
        return self.edge_ns(len(self.rows) - 1) + self.period_ns / 2


def read_stimulus(path: Path) -> Stimulus:
    period, ports, rows, high, falling = None, None, [], None, False
    for n, line in enumerate(Path(path).read_text().splitlines(), start=1):
        s = line.split("#")[0].split()
        if not s:
            continue
        if s[0] == "period_ns":
            period = float(s[1])
        elif s[0] == "ports":
            ports = tuple(s[1:])
        elif s[0] == "high_ns":
            high = float(s[1])
        elif s[0] == "falling_launch":
            falling = s[1:] == ["1"]
        else:
            if ports is None or len(s) != len(ports) or any(x not in "01" for x in s):
                raise PlaybackError(f"{path}:{n}: a row of {len(ports or ())} bits (0/1) expected, got {line!r}")
            rows.append(tuple(int(x) for x in s))
    if period is None or not ports or len(rows) < 2:
        raise PlaybackError(f"{path}: needs period_ns, ports and at least two rows")
    st = Stimulus(Path(path).stem, period, ports, tuple(rows), high, falling)
    if high is not None and not 0 < high <= period / 2:
        raise PlaybackError(f"{path}: high_ns {high:g} outside (0, {period / 2:g}]: the data inputs change while "
                            f"the clock is low, from {INPUT_START_NS:g} ns after half the period")
    room = int((period / 2 - INPUT_START_NS - INPUT_MARGIN_NS) // INPUT_SLOT_NS) + 1
    for k in range(1, len(rows)):
        if len(st.slots(k)) > room:
            raise PlaybackError(f"{path}: row {k} changes {len(st.slots(k))} ports; a period of {period:g} ns "
                                f"has {room} slots of {INPUT_SLOT_NS:g} ns")
    return st


def stimulus_for(design: GateDesign) -> Stimulus:
    st = read_stimulus(STIMULI / ("pipe.stim" if design.top.startswith("pipe") else f"{design.top}.stim"))
    data = set(design.inputs) - {CLOCK}
    if set(st.ports) != data:
        raise PlaybackError(f"{design.top}: stimulus {st.name} drives {sorted(st.ports)}, "
                            f"the design's data inputs are {sorted(data)}")
    return st


# --- Icarus side -------------------------------------------------------------

def sta_sdf(env, libs, design: GateDesign, st: Stimulus, work: Path, slew: float) -> Path:
    (work / f"{design.top}.v").write_text(design.verilog)
    (work / f"{design.top}.spef").write_text(design.spef)
    sdf = work / f"{design.top}.sdf"
    out = run_sta("playback_sdf.tcl", dict(
        libs=[str(Path(x).resolve()) for x in libs], verilog=str(work / f"{design.top}.v"), top=design.top,
        spef=str(work / f"{design.top}.spef"), clock=CLOCK, period=st.period_ns * 1e-9 / env.t, slew=slew,
        data_inputs=list(st.ports), sdf=str(sdf)), work / "sta")
    if "LUCOR_DONE" not in out:
        raise PlaybackError(f"{design.top}: playback_sdf.tcl did not finish")
    return sdf


def testbench(design: GateDesign, st: Stimulus, sdf_name: str, defparams: str, vcd: str) -> str:
    ports = list(design.inputs)
    init = [f"    {CLOCK} = 1'b0;"] + [f"    {p} = 1'b{st.rows[0][st.ports.index(p)]};" for p in st.ports]
    evs = sorted([(t, CLOCK, v) for t, v in st.clock()] +
                 [(t, p, v) for p in st.ports for t, v in st.changes(p)])
    lines, now = [], 0.0
    for t, p, v in evs:
        lines.append(f"    #{t - now:.6f} {p} = 1'b{v};" if t > now else f"    {p} = 1'b{v};")
        now = t
    conns = ", ".join(f".{p}({p})" for p in design.inputs + design.outputs)
    return render_template(str(TB_TEMPLATE), title=f"{design.top} / {st.name}", regs=", ".join(ports),
                           wires=", ".join(design.outputs),
                           top=design.top, connections=conns, defparams=defparams, sdf=sdf_name, vcd=vcd,
                           initial="\n".join(init), events="\n".join(lines),
                           tail=f"{st.stop_ns - now:.6f}" if st.stop_ns > now else "0")


def run_icarus(models: Path, design_v: Path, tb_text: str, work: Path, pick: str = PICK) -> str:
    """Compile and run with -T<pick>; returns the VCD text.  Any SDF error or
    warning fails."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise PlaybackError(f"the playback needs Icarus Verilog ({tool}) on PATH")
    tb = work / f"tb_{pick}.v"
    tb.write_text(tb_text)
    comp = subprocess.run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", f"-T{pick}", "-o", "tb.vvp",
                           str(models), str(design_v), str(tb)], cwd=work, capture_output=True, text=True,
                          timeout=300)
    noise = [ln for ln in (comp.stdout + comp.stderr).splitlines()
             if ln.strip() and "Timing checks are not supported" not in ln]
    if comp.returncode or noise:
        raise PlaybackError(f"iverilog in {work} (rc {comp.returncode}):\n" + "\n".join(noise[-20:]))
    run = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=work, capture_output=True, text=True, timeout=600)
    bad = [ln for ln in (run.stdout + run.stderr).splitlines() if re.search(r"SDF (ERROR|WARNING)|ERROR", ln)]
    if run.returncode or bad:
        raise PlaybackError(f"vvp in {work} (rc {run.returncode}):\n" + "\n".join(bad[-20:] or
                                                                                  run.stdout.splitlines()[-20:]))
    return (work / f"tb_{pick}.vcd").read_text()


# --- ngspice side ------------------------------------------------------------

def spice_node(name: str) -> str:
    """A SPEF node ('u_s1:A', 'n3:1') or net as an ngspice node name."""
    return re.sub(r"[:/\[\]]", "__", name).lower()


def spef_rc(text: str) -> tuple:
    """(elements [(kind 'R'|'C', node a, node b or '0', value in ohm/F)],
    the set of pin nodes 'inst:pin') of a SPEF with *CAP and *RES sections."""
    unit = {}
    for key in ("C_UNIT", "R_UNIT"):
        m = re.search(rf"^\*{key}\s+([0-9.eE+-]+)\s+(\w+)", text, re.M)
        if not m:
            raise PlaybackError(f"SPEF without *{key}")
        unit[key] = float(m.group(1)) * {"FF": 1e-15, "PF": 1e-12, "OHM": 1.0, "KOHM": 1e3}[m.group(2).upper()]
    elems, pins, section = [], set(), None
    for line in text.splitlines():
        s = line.split()
        if not s:
            continue
        if s[0] in ("*CONN", "*CAP", "*RES", "*END", "*D_NET"):
            section = s[0]
            continue
        if section == "*CONN" and s[0] == "*I":
            pins.add(s[1])
        elif section == "*CAP" and len(s) == 3:
            elems.append(("C", s[1], "0", float(s[2]) * unit["C_UNIT"]))
        elif section == "*CAP" and len(s) == 4:
            elems.append(("C", s[1], s[2], float(s[3]) * unit["C_UNIT"]))
        elif section == "*RES" and len(s) == 4:
            elems.append(("R", s[1], s[2], float(s[3]) * unit["R_UNIT"]))
    return elems, pins


def _pwl(env, name: str, node: str, initial: int, changes: list, slew: float) -> str:
    """PWL of the header's driver waveform (linear ramp of `slew`), its
    input trip point at each change's time."""
    c = env.corner
    vdd, tr = c.voltage, c.driver.full_swing_time(slew) * env.t
    pts, v = [(0.0, initial * vdd)], initial * vdd
    for t_ns, val in changes:
        th = c.trip.input_rise if val else 1 - c.trip.input_fall
        start = t_ns * 1e-9 - th * tr
        pts += [(start, v), (start + tr, val * vdd)]
        v = val * vdd
    return f"V{name} {node} 0 pwl(" + " ".join(f"{fmt(t)} {fmt(x)}" for t, x in pts) + ")"


def playback_deck(env, design: GateDesign, st: Stimulus, slew: float, cells_file: Path) -> tuple:
    """(Deck, [net in measured order])."""
    elems, pins = spef_rc(design.spef)
    lines = []
    for cell, inst, conns in design.instances:
        nodes = {p: spice_node(f"{inst}:{p}" if f"{inst}:{p}" in pins else n) for p, n in conns}
        lines.append(instance_line(cell, inst, nodes))
    par = [f"{k}{i} {spice_node(a)} {spice_node(b) if b != '0' else '0'} {fmt(v)}"
           for i, (k, a, b, v) in enumerate(elems, start=1)]
    srcs = [_pwl(env, CLOCK, spice_node(CLOCK), 0, st.clock(), slew)]
    srcs += [_pwl(env, p, spice_node(p), st.rows[0][st.ports.index(p)], st.changes(p), slew) for p in st.ports]
    drivers = design.drivers()
    nets = sorted(drivers, key=lambda n: [int(x) if x.isdigit() else x for x in re.split(r"(\d+)", n)])
    nodes = [spice_node(f"{drivers[n][0]}:{drivers[n][1]}" if f"{drivers[n][0]}:{drivers[n][1]}" in pins else n)
             for n in nets]
    trip = env.corner.trip
    if trip.output_rise != trip.output_fall:
        raise PlaybackError(f"{env.corner.name}: output trip points differ (rise {trip.output_rise}, "
                            f"fall {trip.output_fall}); the playback measures one level")
    title = f"{design.top} / {st.name}, slew {slew:g}, step x{env.check.step_scale:g}"
    meta = dict(deck=title, wavefile="playback.dat", level=trip.output_rise * env.corner.voltage, nodes=nodes)
    text = render_template(
        "playback.sp", title=title, meta=META_TAG + json.dumps(meta), models=env.models, cells=str(cells_file),
        temp=fmt(env.corner.temperature), options=env.check.options(), vdd=fmt(env.corner.voltage),
        sources="\n".join(srcs), instances="\n".join(lines), parasitics="\n".join(par),
        tstep=fmt(PLAYBACK_STEP_S * env.check.step_scale), tstop=fmt(st.stop_ns * 1e-9),
        tmax=fmt(PLAYBACK_STEP_S * env.check.step_scale), wavefile=meta["wavefile"],
        vectors=" ".join(f"v({n})" for n in nodes))
    deck = Deck(name=f"playback {title}", text=text, expect=(("count", 1),), timeout=3600.0,
                measure="lucor.verilog.measure:measure_playback")
    return deck, nets


def spice_events(result, nets: list) -> dict:
    if int(result["count"][0]) != len(nets):
        raise PlaybackError(f"{result.name}: {int(result['count'][0])} nodes measured, {len(nets)} expected")
    return {n: [(abs(x), "rise" if x > 0 else "fall") for x in result.values.get(f"x{i}", [])]
            for i, n in enumerate(nets)}


# --- the comparison ----------------------------------------------------------

@dataclass(frozen=True)
class DesignPlayback:
    top: str
    cells: int
    transitions: tuple          # events.Transition
    mismatches: tuple           # events.Mismatch
    start_s: float              # compared from this launching event on
    sim_time: float             # ngspice analysis time of its deck (s)
    cached: bool
    other_view: tuple = ()      # the same transitions with OTHER's delays (reported, not gated)


@dataclass(frozen=True)
class Prepared:
    design: GateDesign
    stimulus: Stimulus
    deck: Deck
    nets: tuple
    verilog: dict               # view -> net -> [(t, edge)]
    start_s: float


def prepare(env, libs, design: GateDesign, work: Path, slew: float, models: Path, cells_file: Path) -> Prepared:
    """OpenSTA's SDF, the Icarus run and the ngspice deck of one design."""
    work = Path(work).resolve() / design.top
    work.mkdir(parents=True, exist_ok=True)
    st = stimulus_for(design)
    sdf = sta_sdf(env, libs, design, st, work, slew)
    views = {}
    for pick in VIEWS:
        split = for_icarus(sdf.read_text(), pick, str(sdf))
        (work / "icarus.sdf").write_text(split.text)
        tb = testbench(design, st, "icarus.sdf", defparam_lines(split.defparams), f"tb_{pick}.vcd")
        views[pick] = ev.vcd_events(run_icarus(models, work / f"{design.top}.v", tb, work, pick), scope="dut")
    allev = views[PICK]
    drivers = design.drivers()
    missing = sorted(set(drivers) - set(allev))
    if missing:
        raise PlaybackError(f"{design.top}: nets not in Icarus's VCD: {missing[:8]}")
    t_x = max(ev.known_from(allev[n]) for n in drivers)
    later = [t for t, _ in st.launches() if t > t_x]
    if not later:
        raise PlaybackError(f"{design.top}: Icarus holds x or z until the end ({t_x:.6g} s); "
                            f"the stimulus {st.name} never fills every flip-flop")
    deck, nets = playback_deck(env, design, st, slew, cells_file)
    verilog = {v: {n: ev.transitions(views[v][n]) for n in nets} for v in VIEWS}
    return Prepared(design, st, deck, tuple(nets), verilog, later[0])


def compare(p: Prepared, result) -> DesignPlayback:
    spice = spice_events(result, list(p.nets))
    pairs, bad = ev.match(p.verilog[PICK], spice, p.stimulus.launches(), p.start_s)
    other = ev.match(p.verilog[OTHER], spice, p.stimulus.launches(), p.start_s)[0]
    return DesignPlayback(p.design.top, len(p.design.instances), pairs, bad, p.start_s, result.sim_time,
                          result.cached, other)


def cell_netlists() -> Path:
    """Every cell's netlist in one content-addressed file of the cache
    (runner.model_file), so a deck's text -- and its cache key -- does not
    depend on the folder a run works in (make verilog and the tests share
    their results)."""
    return model_file("playback_cells", subckt_library() + "\n")


def default_slew(env) -> float:
    """OpenSTA's input transition and the stimulus ramps': the grid's centre."""
    return env.corner.transition_grid[len(env.corner.transition_grid) // 2]


def prepare_all(env, libs, designs, work: Path, slew: float | None = None) -> list:
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    models = write_library(work / "lucor_models.v", corner=env.corner.name)
    return [prepare(env, libs, d, work, slew or default_slew(env), models, cell_netlists()) for d in designs]


def run_playback(env, libs, designs, work: Path, executor, slew: float | None = None) -> list:
    """Prepare every design, run the decks together, compare; one
    DesignPlayback per design, in order."""
    prepared = prepare_all(env, libs, designs, work, slew)
    results = run_decks([p.deck for p in prepared], executor)
    return [compare(p, r) for p, r in zip(prepared, results)]


def passes(t: ev.Transition) -> bool:
    return abs(t.relative) <= REL_TOL or abs(t.error) <= FLOOR_PS * 1e-12


@dataclass(frozen=True)
class DesignFigures:
    """One design's figures for the report and tests/unmet.toml."""
    top: str
    transitions: int
    failing: int
    worst: float                # relative, signed (over every transition)
    worst_failing: str          # the worst transition, described
    bracketed: int              # failing transitions SPICE lies between the two views of
    other_range: tuple          # (lowest, highest) relative error of the failing ones in OTHER's view
    pulses: int
    icarus_only_ps: tuple       # (narrowest, widest) pulse only Icarus makes
    spice_only_ps: tuple        # the same, only SPICE


def _span_ps(widths) -> tuple:
    w = [x * 1e12 for x in widths]
    return (min(w), max(w)) if w else ()


def figures(r: DesignPlayback) -> DesignFigures:
    bad = [t for t in r.transitions if not passes(t)]
    worst = max(r.transitions, key=lambda t: abs(t.relative))
    wb = max(bad, key=lambda t: abs(t.relative)) if bad else worst
    others = [(t, _other(r, t)) for t in bad]
    rel = [o.relative for _, o in others if o]
    return DesignFigures(
        r.top, len(r.transitions), len(bad), worst.relative,
        f"{wb.net} {wb.edge} from the {wb.launch_kind} event at {wb.launch * 1e9:.3f} ns, "
        f"{wb.since_verilog * 1e12:.2f} vs {wb.since_spice * 1e12:.2f} ps",
        sum(1 for t, o in others if o and (t.relative > 0) != (o.relative > 0)),
        (min(rel), max(rel)) if rel else (), len(r.mismatches),
        _span_ps([w for m in r.mismatches if not m.spice for w in m.widths[0]]),
        _span_ps([w for m in r.mismatches if not m.verilog for w in m.widths[1]]))


def summary(runs) -> dict:
    rel = np.array([t.relative for r in runs for t in r.transitions])
    return dict(n=int(rel.size), worst=float(rel[np.argmax(np.abs(rel))]) if rel.size else float("nan"),
                median=float(np.median(np.abs(rel))) if rel.size else float("nan"),
                failing=sum(not passes(t) for r in runs for t in r.transitions),
                mismatches=sum(len(r.mismatches) for r in runs))


@dataclass(frozen=True)
class Refinement:
    design: str
    refinement: str             # one of lucor.sim.numerics.REFINEMENTS
    crossings: int
    worst_move_ps: float        # largest |t(chosen) - t(refined)| over every crossing
    worst_move_rel: float       # largest of the same / the crossing's time from its launching event
    sim_time: float             # ngspice time with the chosen settings
    sim_time_refined: float     # with the refined one


def _movement(st: Stimulus, nets, a: dict, b: dict, what: str, start: float = 0.0) -> tuple:
    """(crossings, worst |move| s, worst |move| / time from launch) of two
    runs, over the crossings after `start` (the playback's warm-up: the
    flip-flops' DC state before it is arbitrary)."""
    moves, rel = [], []
    launch = [t for t, _ in st.launches()]
    a = {n: [x for x in a[n] if x[0] > start] for n in nets}
    b = {n: [x for x in b[n] if x[0] > start] for n in nets}
    for n in nets:
        if [e for _, e in a[n]] != [e for _, e in b[n]]:
            raise PlaybackError(f"{st.name}: net {n} crosses {len(a[n])} times with the chosen settings and "
                                f"{len(b[n])} times with {what}")
        for (x, _), (y, _) in zip(a[n], b[n]):
            moves.append(abs(x - y))
            before = [t for t in launch if t < y]
            if before:
                rel.append(abs(x - y) / (y - before[-1]))
    return len(moves), max(moves), max(rel)


def refinement_study(env, prepared, executor, refinements=REFINEMENTS, slew: float | None = None) -> list:
    """The refinement study of the playback decks: each prepared design's
    deck (the check settings, PLAYBACK_STEP_S) and the same with each setting
    refined on its own (env.check.refined: step/4, gmin, gmin stepping,
    reltol/10, abstol and vntol/10, the other integration method); every
    crossing of every measured node after the warm-up compared (the same
    count required)."""
    from dataclasses import replace
    cells_file = cell_netlists()
    out = []
    for p in prepared:
        fine = [playback_deck(replace(env, check=env.check.refined(w)), p.design, p.stimulus,
                              slew or default_slew(env), cells_file)[0] for w in refinements]
        results = run_decks([p.deck] + fine, executor)
        a = spice_events(results[0], list(p.nets))
        for w, r in zip(refinements, results[1:]):
            n, worst, rel = _movement(p.stimulus, p.nets, a, spice_events(r, list(p.nets)), w, p.start_s)
            out.append(Refinement(p.design.top, w, n, worst * 1e12, rel, results[0].sim_time, r.sim_time))
    return out


def _other(run: DesignPlayback, t: ev.Transition):
    """The same transition in the other view (None if it is not there)."""
    for o in run.other_view:
        if (o.net, o.launch, o.edge, o.t_spice) == (t.net, t.launch, t.edge, t.t_spice):
            return o
    return None


def _edges(run_events: tuple) -> str:
    return ", ".join(e for e in run_events) or "-"


def write_report(runs, study, path: Path, cost: dict) -> None:
    """reports/verilog.md and its histogram (report writer: long by nature)."""
    from .plots import error_histograms
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    png = path.with_suffix(".png")
    groups = {}
    for r in runs:
        key = "pipelines" if r.top.startswith("pipe") else r.top
        groups.setdefault(key, []).extend(t.relative for t in r.transitions)
    error_histograms(groups, png, "Icarus (SDF) - ngspice, per transition from its launching event", REL_TOL)
    s = summary(runs)
    lines = ["# Verilog cell models played back against the transistor netlists", "",
             "Generated by `make verilog` (`python3 -m lucor.cli playback`); lucor/correlate/playback.py.",
             "Icarus Verilog with Lucor's generated models (`build/<corner>/lucor_<corner>.v`) and OpenSTA's SDF "
             f"({PICK} view: `iverilog -T{PICK}`) against one ngspice transient of the whole netlist (cell netlists, "
             "the SPEF's RC, the check settings), same stimulus (`tests/cases/playback/*.stim`). Every transition "
             "of every net a cell drives, from its launching event (clock edge or input change), matched edge "
             f"by edge. Bound: {100 * REL_TOL:g} % per transition, or {FLOOR_PS:g} ps.", "",
             f"**{s['n']} transitions: worst {100 * s['worst']:+.2f} %, median |error| {100 * s['median']:.2f} %; "
             f"{s['failing']} outside the bound; {s['mismatches']} windows where the two disagree on the "
             f"transitions (pulses).**", "", f"![histogram]({png.name})", "",
             "| design | cells | transitions | worst % | median abs % | outside | pulse mismatches | ngspice s |",
             "|---|---|---|---|---|---|---|---|"]
    for r in runs:
        rel = np.array([t.relative for t in r.transitions])
        w = rel[np.argmax(np.abs(rel))] if rel.size else float("nan")
        lines.append(f"| {r.top} | {r.cells} | {len(r.transitions)} | {100 * w:+.2f} | "
                     f"{100 * np.median(np.abs(rel)):.2f} | {sum(not passes(t) for t in r.transitions)} | "
                     f"{len(r.mismatches)} | {r.sim_time:.1f} |")
    lines += ["", "## Transitions outside the bound", "",
              f"With the {OTHER} view's delay of the same transition beside it (OpenSTA's capacitance-range low "
              "end: receivers whose output holds).", "",
              "| design | net | edge | launch | launched at ns | Icarus ps | ngspice ps | error % | "
              f"{OTHER} view % |", "|---|---|---|---|---|---|---|---|---|"]
    for r in runs:
        for t in sorted((t for t in r.transitions if not passes(t)), key=lambda t: -abs(t.relative)):
            o = _other(r, t)
            lines.append(f"| {r.top} | {t.net} | {t.edge} | {t.launch_kind} | {t.launch * 1e9:.3f} | "
                         f"{t.since_verilog * 1e12:.2f} | {t.since_spice * 1e12:.2f} | {100 * t.relative:+.2f} | "
                         + (f"{100 * o.relative:+.2f} |" if o else "- |"))
    lines += ["", "## Windows where the simulations disagree on the transitions", "",
              "Pulses (s) one simulation makes and the other does not: edges, and the pulse width in ps.", "",
              "| design | net | launched at ns | Icarus | width ps | ngspice | width ps |", "|---|---|---|---|---|---|---|"]
    for r in runs:
        for m in r.mismatches:
            wv, ws = (", ".join(f"{x * 1e12:.1f}" for x in w) or "-" for w in m.widths)
            lines.append(f"| {r.top} | {m.net} | {m.launch * 1e9:.3f} | {_edges(m.verilog)} | {wv} | "
                         f"{_edges(m.spice)} | {ws} |")
    lines += ["", "## Per design", "",
              f"Failing transitions that SPICE lies between OpenSTA's {PICK} and {OTHER} views of, and the "
              f"{OTHER} view's error range over the failing ones.", "",
              f"| design | outside | worst outside | between the views | {OTHER} view % | Icarus-only pulses ps | "
              "SPICE-only pulses ps |", "|---|---|---|---|---|---|---|"]
    for r in runs:
        f = figures(r)
        if f.failing or f.pulses:
            rng = "{:+.2f} .. {:+.2f}".format(*[100 * x for x in f.other_range]) if f.other_range else "-"
            pv, ps = ("{:.1f} .. {:.1f}".format(*x) if x else "-" for x in (f.icarus_only_ps, f.spice_only_ps))
            lines.append(f"| {r.top} | {f.failing} of {f.transitions} | {100 * f.worst:+.2f} % ({f.worst_failing}) | "
                         f"{f.bracketed} | {rng} | {pv} | {ps} |")
    lines += ["", "## What Icarus annotates (Icarus 13.0, OpenSTA 3.1's SDF; lucor/verilog/sdf.py)", "",
              "- IOPATH: annotated (edge paths of the flip-flop too); `-Tmax`/`-Tmin` picks from (min::max).",
              "- COND: not annotated (OpenSTA's `A1 & ~A2` is a syntax error to its parser; a bare name parses but "
              "its IOPATH is dropped, and an unconditional IOPATH sets every state-dependent path of the two pins). "
              "Icarus does honour the models' `if (...)` paths, so each COND delay is set by `defparam` on the "
              "model's conditional-path parameter.",
              "- INTERCONNECT: annotated with `-ginterconnect`, from or to a port too when the port is connected "
              "outside the design (the testbench connects every port; an unconnected output stops the "
              "annotation).",
              "- TIMINGCHECK: not supported (Icarus implements no timing check); left out of its SDF.", ""]
    if study:
        lines += ["## Numerical settings (refinement study)", "",
                  f"The check settings and ngspice's largest step {PLAYBACK_STEP_S * 1e12:g} ps, each refined on its "
                  "own; every crossing of every measured node. Budget (lucor/sim/numerics.py MOVE_TIMING): "
                  f"{100 * MOVE_TIMING:g} % of the time from launch.", "",
                  "| design | refinement | crossings | worst movement ps | % of the time from launch | "
                  "ngspice s (chosen) | ngspice s (refined) |", "|---|---|---|---|---|---|---|"]
        lines += [f"| {x.design} | {x.refinement} | {x.crossings} | {x.worst_move_ps:.4f} | "
                  f"{100 * x.worst_move_rel:.3f} | {x.sim_time:.1f} | "
                  f"{x.sim_time_refined:.1f} |" for x in study]
        lines.append("")
    lines += ["## Cost", "", f"ngspice analysis {cost.get('sim_time', 0):.1f} s over {len(runs)} decks "
              f"({sum(r.cached for r in runs)} of them served from the cache in this run, at their recorded "
              f"time); wall {cost.get('wall', 0):.1f} s (OpenSTA, Icarus twice per design, ngspice).", ""]
    path.write_text("\n".join(lines))
