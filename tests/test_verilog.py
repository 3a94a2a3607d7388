"""The generated Verilog models in the simulators: every module compiles in
Icarus and lints clean in Verilator (-Wall), each cell's model against its
Liberty function on every input state, the flip-flop (and a synthetic one
with an asynchronous clear) against its `ff` entry, and the facts of
Icarus's SDF annotation that lucor/verilog/sdf.py works around, measured.
No ngspice."""
from __future__ import annotations

import itertools
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lucor.cells.table import CELLS, evaluate
from lucor.verilog.models import library_text, module_text
from tests.test_verilog_pure import CLEAR_FF


def _icarus(tmp: Path, sources: dict, top_text: str, args=()) -> str:
    for name, text in sources.items():
        (tmp / name).write_text(text)
    (tmp / "tb.v").write_text(top_text)
    comp = subprocess.run(["iverilog", "-g2012", "-gspecify", *args, "-o", "sim.vvp", *sources, "tb.v"],
                          cwd=tmp, capture_output=True, text=True, timeout=120)
    noise = [ln for ln in (comp.stdout + comp.stderr).splitlines()
             if ln.strip() and "Timing checks are not supported" not in ln]
    assert comp.returncode == 0 and not noise, "\n".join(noise)
    run = subprocess.run(["vvp", "-n", "sim.vvp"], cwd=tmp, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def test_library_compiles_in_icarus(tmp_path):
    text = library_text(list(CELLS.values()) + [CLEAR_FF])
    tb = "`timescale 1ns/1fs\nmodule tb; initial $display(\"LUCOR_OK\"); endmodule\n"
    assert "LUCOR_OK" in _icarus(tmp_path, {"lib.v": text}, tb)


@pytest.mark.parametrize("cell", list(CELLS.values()) + [CLEAR_FF], ids=lambda c: c.name)
def test_verilator_lint_clean(tmp_path, cell):
    lib = tmp_path / "lib.v"
    lib.write_text(library_text(list(CELLS.values()) + [CLEAR_FF]))
    p = subprocess.run(["verilator", "--lint-only", "-Wall", "-Wno-DECLFILENAME", "--top-module", cell.name,
                        str(lib)], capture_output=True, text=True, timeout=120)
    assert p.returncode == 0 and "%Warning" not in p.stderr and "%Error" not in p.stderr, p.stderr


def _comb_tb(cell) -> str:
    ins, outs = cell.inputs, cell.outputs
    lines = ["`timescale 1ns/1fs", "module tb;"] + ([f"  reg {', '.join(ins)};"] if ins else []) + [
             f"  wire {', '.join(outs)};",
             f"  {cell.name} dut ({', '.join(f'.{p}({p})' for p in ins + outs)});", "  initial begin"]
    for bits in itertools.product((0, 1), repeat=len(ins)):
        lines += [f"    {p} = 1'b{b};" for p, b in zip(ins, bits)]
        lines.append(f'    #1 $display("S {"".join(map(str, bits))} {" ".join("%b" for _ in outs)}", '
                     f'{", ".join(outs)});')
    lines += ["  end", "endmodule", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("cell", [c for c in CELLS.values() if not c.is_sequential], ids=lambda c: c.name)
def test_combinational_model_exhaustive(tmp_path, cell):
    out = _icarus(tmp_path, {"m.v": library_text([cell])}, _comb_tb(cell))
    seen = re.findall(r"^S (\d*) (.+)$", out, re.M)       # a tie cell: no input bits
    assert len(seen) == 2 ** len(cell.inputs)
    for bits, vals in seen:
        state = dict(zip(cell.inputs, map(int, bits)))
        want = [str(int(evaluate(cell.pin(o).function, state))) for o in cell.outputs]
        assert vals.split() == want, (cell.name, state)


# (data, clear asserted, action) then the output is displayed: the flip-flop's
# next state on every (data, stored) pair, the clear asynchronous (no clock
# edge), the clear holding against a clock edge, and the release.
SEQ = [(1, 0, "clk"), (0, 0, "clk"), (0, 0, "clk"), (1, 0, "clk"), (1, 0, "clk"), (1, 1, "none"),
       (1, 1, "clk"), (1, 0, "none"), (1, 0, "clk"), (0, 0, "none")]


def _ff_tb(cell) -> tuple:
    """A testbench of a flip-flop read from its `ff` entry (data = next_state's
    one pin, the clock edge, an optional clear) and the expected outputs."""
    from lucor.verilog.models import async_controls, clock_edge
    from lucor.verilog import expr
    (d,) = expr.variables(expr.parse(cell.ff["next_state"]))
    clk, edge = clock_edge(cell)
    idle, active = (0, 1) if edge == "posedge" else (1, 0)
    clear = [(p, lv) for kind, p, lv in async_controls(cell) if kind == "clear"]
    (q,) = cell.outputs
    ins = [p for p in cell.inputs]
    lines = ["`timescale 1ns/1fs", "module tb;", f"  reg {', '.join(ins)};", f"  wire {q};",
             f"  {cell.name} dut ({', '.join(f'.{p}({p})' for p in ins + [q])});", "  initial begin",
             f"    {clk} = {idle};" + "".join(f" {p} = {1 - lv};" for p, lv in clear)]
    state, want = None, []
    for dv, asserted, act in SEQ:
        if asserted and not clear:
            continue
        lines.append(f"    {d} = {dv};" + "".join(f" {p} = {lv if asserted else 1 - lv};" for p, lv in clear) + " #1;")
        if act == "clk":
            lines.append(f"    {clk} = {active}; #1 {clk} = {idle}; #1;")
        lines.append(f'    $display("Q %b", {q});')
        state = 0 if asserted else (dv if act == "clk" else state)
        value = None if state is None else int(evaluate(cell.pin(q).function, {cell.ff["iq"]: state,
                                                                               cell.ff.get("iqn", "IQN"): 1 - state}))
        want.append("x" if value is None else str(value))
    lines += ["  end", "endmodule", ""]
    return "\n".join(lines), want


@pytest.mark.parametrize("cell", [c for c in CELLS.values() if c.ff is not None] + [CLEAR_FF], ids=lambda c: c.name)
def test_flip_flop_model(tmp_path, cell):
    tb, want = _ff_tb(cell)
    out = _icarus(tmp_path, {"m.v": "`timescale 1ns/1fs\n" + module_text(cell)}, tb)
    assert re.findall(r"^Q (\w)$", out, re.M) == want
    assert len(want) >= 8


# (GATE, D) then Q is displayed: transparent (Q follows D both ways), opaque
# (Q holds against D's changes), opened again (Q takes D), closed on a 0.
LATCH_SEQ = [(1, 1), (1, 0), (1, 1), (0, 1), (0, 0), (0, 1), (0, 0), (1, 0), (0, 0), (0, 1), (1, 1), (0, 0)]


@pytest.mark.parametrize("cell", [c for c in CELLS.values() if c.is_latch], ids=lambda c: c.name)
def test_latch_model(tmp_path, cell):
    """The latch's model against its `latch` entry: IQ = data_in while the
    enable is high, held while it is low (Q = the function of IQ)."""
    d, g = cell.data_pin, cell.clock_pin
    (q,) = cell.outputs
    lines = ["`timescale 1ns/1fs", "module tb;", f"  reg {d}, {g};", f"  wire {q};",
             f"  {cell.name} dut (.{d}({d}), .{g}({g}), .{q}({q}));", "  initial begin"]
    state, want = None, []
    for gv, dv in LATCH_SEQ:
        lines += [f"    {g} = {gv}; {d} = {dv}; #1;", f'    $display("Q %b", {q});']
        state = dv if gv else state
        want.append("x" if state is None else str(int(evaluate(cell.pin(q).function, {"IQ": state, "IQN": 1 - state}))))
    out = _icarus(tmp_path, {"m.v": "`timescale 1ns/1fs\n" + module_text(cell)}, "\n".join(lines + ["  end", "endmodule", ""]))
    assert re.findall(r"^Q (\w)$", out, re.M) == want
    assert want.count("1") >= 3 and want.count("0") >= 3


AOI_TB = """`timescale 1ns/1fs
module tb;
  reg A1 = 0, A2 = 0, B1 = 0; wire Y;
  lucor_aoi21_1 dut (.A1(A1), .A2(A2), .B1(B1), .Y(Y));
  DEFPARAMS
  initial begin
    $sdf_annotate("t.sdf", dut);
    #10 B1 = 1; #10 B1 = 0; #10 A2 = 1; #10 B1 = 1; #10 $finish;
  end
  always @(Y) $display("Y %0.3f %b", $realtime, Y);
endmodule
"""
SDF_HEAD = '(DELAYFILE (SDFVERSION "3.0") (DESIGN "tb") (DIVIDER /) (TIMESCALE 1ns) (CELL (CELLTYPE "lucor_aoi21_1") (INSTANCE) (DELAY (ABSOLUTE '


def _aoi(tmp, body: str, defparams: str = "") -> list:
    (tmp / "t.sdf").write_text(SDF_HEAD + body + "))))\n")
    out = _icarus(tmp, {"m.v": library_text([CELLS["lucor_aoi21_1"]])}, AOI_TB.replace("DEFPARAMS", defparams),
                  ("-Tmax",))
    return [(float(t), v) for t, v in re.findall(r"^Y ([0-9.]+) (\w)$", out, re.M)], out


def test_icarus_sdf_facts(tmp_path):
    """What lucor/verilog/sdf.py states of Icarus's $sdf_annotate, measured:
    an unconditional IOPATH of B1->Y sets every state's path (the last one
    wins); a COND with a bare name parses but its IOPATH is not annotated;
    OpenSTA's COND expression is refused; the defparams set the state's delay."""
    both, _ = _aoi(tmp_path, "(IOPATH B1 Y (1::2) (3::4)) (IOPATH B1 Y (5::6) (7::8))")
    assert both[1:] == [(18.0, "0"), (26.0, "1"), (48.0, "0")]      # (!A1&!A2) and (!A1&A2) both 6/8
    bare, _ = _aoi(tmp_path, "(COND A2 (IOPATH B1 Y (5::6) (7::8)))")
    assert bare[1:] == [(10.0, "0"), (20.0, "1"), (40.0, "0")]     # not annotated: zero delay
    _, out = _aoi(tmp_path, "(COND ~A1 & A2 (IOPATH B1 Y (5::6) (7::8)))")
    assert "Invalid/malformed COND" in out
    dp = ("defparam dut.tpd_B1_Y_A1_0_A2_0_rise = 1.5, dut.tpd_B1_Y_A1_0_A2_0_fall = 2.5, "
          "dut.tpd_B1_Y_A1_0_A2_1_rise = 3.5, dut.tpd_B1_Y_A1_0_A2_1_fall = 4.5;")
    cond, _ = _aoi(tmp_path, "(IOPATH A1 Y (1::1) (1::1))", dp)
    assert cond[1:] == [(12.5, "0"), (21.5, "1"), (44.5, "0")]


CLEAR_TB = """`timescale 1ns/1fs
module tb; reg D = 1, CLK = 0, RESET_B = 1; wire Q;
  lucor_test_dfrtp dut (.D(D), .CLK(CLK), .RESET_B(RESET_B), .Q(Q));
  initial begin $sdf_annotate("t.sdf", dut); #1 CLK = 1; #1 CLK = 0; #2 RESET_B = 0; #2 RESET_B = 1; #2 $finish; end
  always @(Q) $display("Q %0.3f %b", $realtime, Q);
endmodule
"""


@pytest.mark.parametrize("iopath", ["(IOPATH RESET_B Q (0.3::0.3) (0.4::0.4))",
                                    "(IOPATH (negedge RESET_B) Q (0.3::0.3) (0.4::0.4))"])
def test_clear_path_takes_the_sdf_with_or_without_its_edge(tmp_path, iopath):
    """The synthetic clear flip-flop's reset->Q edge path is annotated from
    either form of the IOPATH (a level path would refuse the edge form:
    "Unable to match ModPath negedge RESET_B -> Q")."""
    (tmp_path / "t.sdf").write_text('(DELAYFILE (SDFVERSION "3.0") (DESIGN "tb") (DIVIDER /) (TIMESCALE 1ns) '
                                    '(CELL (CELLTYPE "lucor_test_dfrtp") (INSTANCE) (DELAY (ABSOLUTE '
                                    '(IOPATH (posedge CLK) Q (0.1::0.1) (0.2::0.2)) ' + iopath + '))))\n')
    out = _icarus(tmp_path, {"m.v": library_text([CLEAR_FF])}, CLEAR_TB, ("-Tmax",))
    assert "SDF" not in out, out
    assert re.findall(r"^Q ([0-9.]+) (\w)$", out, re.M) == [("1.100", "1"), ("4.400", "0")]


TWO_TB = """`timescale 1ns/1fs
module top (a, y);
  input a; output y; wire w;
  lucor_inv_1 u1 (.A(a), .Y(w));
  lucor_inv_1 u2 (.A(w), .Y(y));
endmodule
module tb; reg a = 0; wire y;
  top dut (.a(a), .y(y));
  initial begin $sdf_annotate("t.sdf", dut); #10 a = 1; #10 a = 0; #10 $finish; end
  always @(y) $display("Y %0.3f %b", $realtime, y);
endmodule
"""


def _two(tmp, entries: str):
    (tmp / "t.sdf").write_text('(DELAYFILE (SDFVERSION "3.0") (DESIGN "top") (DIVIDER /) (TIMESCALE 1ns) '
                               '(CELL (CELLTYPE "top") (INSTANCE) (DELAY (ABSOLUTE ' + entries + '))) '
                               '(CELL (CELLTYPE "lucor_inv_1") (INSTANCE u1) (DELAY (ABSOLUTE '
                               '(IOPATH A Y (0.1::0.1) (0.2::0.2)))) '
                               '(TIMINGCHECK (SETUP (posedge A) (posedge Y) (0.1::0.1)))))\n')
    return _icarus(tmp, {"m.v": library_text([CELLS["lucor_inv_1"]])}, TWO_TB, ("-Tmax", "-ginterconnect"))


def test_icarus_interconnect_and_timingcheck_facts(tmp_path):
    """INTERCONNECT is annotated with -ginterconnect, between instance pins
    and from a port; to an output port only when the port is connected
    outside (the playback's testbench connects every port); TIMINGCHECK is
    read with a warning and not applied -- what sdf.py leaves out."""
    out = _two(tmp_path, "(INTERCONNECT u1/Y u2/A (0.5::0.5) (0.7::0.7))")
    assert "TIMINGCHECK not supported" in out
    # a rises: u1/Y falls after 0.2, the wire 0.7, u2 (no IOPATH) 0 -> y rises at 10.9
    assert re.findall(r"^Y ([0-9.]+) (\w)$", out, re.M)[-2:] == [("10.900", "1"), ("20.600", "0")]
    out = _two(tmp_path, "(INTERCONNECT a u1/A (0.5::0.5) (0.7::0.7))")    # from a port
    assert re.findall(r"^Y ([0-9.]+) (\w)$", out, re.M)[-2:] == [("10.700", "1"), ("20.800", "0")]
    out = _two(tmp_path, "(INTERCONNECT u2/Y y (0.5::0.5) (0.7::0.7))")
    assert "SDF ERROR" not in out                                   # the output port is connected in tb
    (tmp_path / "tb.v").write_text(TWO_TB.replace("top dut (.a(a), .y(y));", "top dut (.a(a), .y());"))
    run = subprocess.run(["iverilog", "-g2012", "-gspecify", "-Tmax", "-ginterconnect", "-o", "sim.vvp", "m.v",
                          "tb.v"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0
    out = subprocess.run(["vvp", "-n", "sim.vvp"], cwd=tmp_path, capture_output=True, text=True, timeout=120).stdout
    assert "Could not find intermodpath" in out                     # an unconnected one stops it


CLEAR_LEVEL_TB = """`timescale 1ns/1fs
module tb; reg D = 1, CLK = 0, RESET_B = 1; wire Q;
  lucor_dfrtp_1 u_l (.D(D), .CLK(CLK), .RESET_B(RESET_B), .Q(Q));
%s
  initial begin $sdf_annotate("t.sdf", tb);
    #1 CLK = 1; #1 RESET_B = 0; #1 RESET_B = 1; #1 CLK = 0; #1 CLK = 1; #1 CLK = 0; #1 RESET_B = 0; #2 $finish; end
  always @(Q) $display("Q %%0.3f %%b", $realtime, Q);
endmodule
"""
LATCH_TB = """`timescale 1ns/1fs
module tb; reg d = 1, g = 0; wire q;
  top dut (.d(d), .g(g), .q(q));
  initial begin $sdf_annotate("top.sdf", dut); #1 g = 1; #2 d = 0; #2 d = 1; #2 g = 0; #1 d = 0; #2 $finish; end
  always @(q) $display("Q %0.3f %b", $realtime, q);
endmodule
"""


def test_clear_delay_per_clock_level(tmp_path):
    """OpenSTA's SDF carries the clear arc per clock level (COND CLK / COND
    ~CLK, no rise delay); split for Icarus, each level's delay reaches the
    model's conditional clear path: the clear asserted with the clock high
    takes its 0.055 ns, with the clock low its 0.067 ns."""
    from lucor.verilog.sdf import defparam_lines, for_icarus
    from tests.test_verilog_pure import CLEAR_SDF
    sdf = for_icarus(CLEAR_SDF.replace('(DESIGN "t")', '(DESIGN "tb")'), "max")
    (tmp_path / "t.sdf").write_text(sdf.text)
    tb = CLEAR_LEVEL_TB % defparam_lines(sdf.defparams, scope="tb")
    out = _icarus(tmp_path, {"m.v": library_text([CELLS["lucor_dfrtp_1"]])}, tb, ("-Tmax",))
    assert "SDF" not in out, out
    assert re.findall(r"^Q ([0-9.]+) (\w)$", out, re.M) == [("1.110", "1"), ("2.055", "0"), ("5.110", "1"),
                                                            ("7.067", "0")], out


def test_latch_model_takes_openstas_sdf(tmp_path):
    """OpenSTA's SDF of one latch (the committed sample library) annotates
    the latch model in Icarus: Q rises at the enable's opening + IOPATH
    GATE Q (the edge path takes the edge-less IOPATH), follows D while
    transparent with IOPATH D Q, and holds once the enable is low."""
    from lucor.verilog.sdf import triple
    lib = Path(__file__).resolve().parent.parent / "samples" / "lucor_tt_025C_1v80.lib"
    (tmp_path / "top.v").write_text("module top (d, g, q);\n  input d; input g; output q;\n"
                                    "  lucor_dlxtp_1 u0 (.D(d), .GATE(g), .Q(q));\nendmodule\n")
    (tmp_path / "s.tcl").write_text(f"read_liberty {lib}\nread_verilog top.v\nlink_design top\n"
                                    "set_load 0.01 [get_ports q]\nset_input_transition 0.1 [all_inputs]\n"
                                    "write_sdf -no_timestamp top.sdf\n")
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "s.tcl"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=120)
    sdf = (tmp_path / "top.sdf").read_text()
    assert p.returncode == 0 and "(IOPATH GATE Q" in sdf, p.stdout + p.stderr
    iopath = {k: [triple(x, "max") for x in re.search(rf"\(IOPATH {k} Q \(([^)]*)\) \(([^)]*)\)\)", sdf).groups()]
              for k in ("D", "GATE")}
    out = _icarus(tmp_path, {"m.v": library_text([CELLS["lucor_dlxtp_1"]]), "top.v": (tmp_path / "top.v").read_text()},
                  LATCH_TB, ("-Tmax", "-ginterconnect"))
    got = [(float(t), v) for t, v in re.findall(r"^Q ([0-9.]+) (\w)$", out, re.M)]
    want = [(1 + iopath["GATE"][0], "1"), (3 + iopath["D"][1], "0"), (5 + iopath["D"][0], "1")]
    assert [v for _, v in got] == [v for _, v in want], out
    assert np.allclose([t for t, _ in got], [t for t, _ in want], atol=1e-3), (got, want)
