"""Trimmed model includes (lucor/sim/trim.py): a deck's model include line
points at a copy of its section holding, of the kit's models_fet.spice, only
the device families its netlist uses and of those only the bins its devices
can take, and of the section's other kit files only those that define
something it or a kept file uses; nothing else of the deck or the section
moves, and no echoed value moves (decks of several families at tt and ss,
run with the trimmed and the full models; the wide sample is
scripts/trim_audit.py)."""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import pytest

from lucor.cells.table import CELLS
from lucor.characterise.combinational import arc_deck
from lucor.characterise.common import SimEnv, combinational_arcs
from lucor.characterise.sequential import edge_deck, leakage_deck
from lucor.correlate.montecarlo import fo4_deck, sample_setup
from lucor.gates.shipped import KitSetup
from lucor.kit import combined_models, read_corner
from lucor.sim import trim
from lucor.sim.pool import DeckPool
from lucor.reference.deck import arc_decks
from lucor.sim.runner import Deck, SimulationError, deck_digest, model_include, run_decks

INV = combinational_arcs(CELLS["lucor_inv_1"])[0]
POINTS = [(0.122, 0.005), (0.9, 0.05)]
FET = combined_models().parent / "continuous" / trim.TRIMMED
KEPT_FILES = ["parameters_fet_tt.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
              "models_global.spice"]          # what a deck of Lucor's cells keeps of section tt


@pytest.fixture(scope="module")
def env(tmp_path_factory):
    from lucor.characterise.flow import make_env
    return make_env(cache=tmp_path_factory.mktemp("trimcache"))


def _include(text: str) -> Path:
    (line,) = [x for x in text.splitlines() if x.startswith(".include") and "/models/" in x
               and "_cells." not in x]
    return Path(line.split()[1])


def _fet_file(inc: Path) -> Path:
    (line,) = [x for x in inc.read_text().splitlines() if "models_fet" in x and x.startswith(".include")]
    return Path(line.split()[1])


def _fet_blocks(inc: Path) -> list:
    return re.findall(r"(?m)^\.subckt\s+(\S+)", _fet_file(inc).read_text())


def _bins(inc: Path) -> list:
    return re.findall(r"(?m)^\.model\s+(\S+)", _fet_file(inc).read_text())


def _kit_files(inc: Path) -> list:
    return [Path(x.split()[1]).name for x in inc.read_text().splitlines()
            if x.startswith(".include") and "/models/" not in x]


def test_kit_fet_file_is_only_subckt_blocks():
    """What makes trimming safe: nothing of models_fet.spice lies outside
    its .subckt blocks (trimmed_fet raises if this ever changes)."""
    p = trim.parse_spice((combined_models().parent / "continuous" / trim.TRIMMED).read_text())
    assert p.outside == () and len(p.blocks) >= 20
    assert {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"} <= {b[0] for b in p.blocks}


def test_only_the_include_line_changes_and_only_unused_blocks_bins_and_files_go(env):
    """The deck's include line alone changes; in the section's copy only the
    models_fet line changes and the lines of unused kit files become
    comments; the fet copy holds the two families, and of their 48 bins
    each only those that hold the inverter's devices (l 0.15, w 0.65 and
    1.0 um: w = 1.0 is the edge of two pfet bins, both kept)."""
    deck = arc_deck(env, INV, POINTS, tag="trim")
    out = trim.trim_deck(deck)
    a, b = deck.text.splitlines(), out.text.splitlines()
    assert len(a) == len(b) and [i for i in range(len(a)) if a[i] != b[i]] == [a.index(f".include {env.models}")]
    full, cut = Path(env.models).read_text().splitlines(), _include(out.text).read_text().splitlines()
    changed = [(x, y) for x, y in zip(full, cut[1:]) if x != y]
    assert len(cut) == len(full) + 1
    assert [x for x, y in changed if not y.startswith("* lucor: dropped")] == [x for x in full if x.endswith("/" + trim.TRIMMED)]
    assert all(y.endswith(x) for x, y in changed if y.startswith("* lucor: dropped"))
    assert _kit_files(_include(out.text)) == KEPT_FILES
    assert _fet_blocks(_include(out.text)) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"]
    assert _bins(_include(out.text)) == ["nshort_model.40", "pshort_model.32", "pshort_model.40"]
    fam = {n: trim.family(FET, f"sky130_fd_pr__{n}fet_01v8").bins for n in "np"}
    for n, w in (("n", 0.65e-6), ("p", 1.0e-6)):
        held = [b.name for b in fam[n] if b.bounds[0] - 1e-9 <= 0.15e-6 <= b.bounds[1] + 1e-9
                and b.bounds[2] - 1e-9 <= w <= b.bounds[3] + 1e-9]
        assert held and set(held) <= set(_bins(_include(out.text)))
    assert trim.trim_deck(out) == out                       # a trimmed deck stays as it is
    assert deck_digest(out) != deck_digest(deck)            # the key follows what ngspice reads


def test_the_first_stage_alone_keeps_every_bin_and_file(env):
    """trim_families: the families only (what the runner did before the
    second stage; scripts/trim_startup.py measures both)."""
    out = trim.trim_families(arc_deck(env, INV, POINTS, tag="trim"))
    inc = _include(out.text)
    assert len(_kit_files(inc)) == 12 and len(_bins(inc)) == 96         # 12 kit files and the fet copy
    assert _fet_blocks(inc) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"]


def test_kit_netlist_and_mismatch_sample_are_trimmed(env):
    kit = KitSetup(env.corner, env.models, {}, env.numerics, env.edge, env.check)
    shipped = trim.trim_deck(arc_deck(kit, INV, POINTS[:1], tag="trim kit"))
    assert _fet_blocks(_include(shipped.text)) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
    assert _kit_files(_include(shipped.text)) == KEPT_FILES   # of the kit's netlist only the cell it calls counts
    seed = trim.trim_deck(fo4_deck(sample_setup(env, 7), "trim seed"))
    outer = _include(seed.text)
    assert "_mm_seed7.trim." in outer.name and ".option seed=7" in outer.read_text()
    (inner,) = [Path(x.split()[1]) for x in outer.read_text().splitlines() if x.startswith(".include")]
    assert inner.name.startswith(f"{env.corner.model_section}_mm.trim.")
    assert ".param MC_MM_SWITCH=1" in inner.read_text()
    assert _fet_blocks(inner) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"]
    assert _kit_files(inner) == KEPT_FILES


def test_a_device_no_model_defines_is_a_named_error(env, tmp_path):
    text = arc_deck(env, INV, POINTS[:1]).text.replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_01v9 ")
    deck = Deck("lucor_test unknown device", text, expect=(("p0", 12),))
    with pytest.raises(SimulationError) as e:
        with DeckPool(1) as ex:
            run_decks([deck], ex, tmp_path)
    assert "lucor_test unknown device" in str(e.value) and "sky130_fd_pr__nfet_01v9" in str(e.value)
    assert not list(tmp_path.glob("results/**/*.json"))


def _proof_decks(env, tag: str) -> list:
    """A combinational arc (Lucor's inverter, transient), a flip-flop setup
    edge, a Monte Carlo sample (the `_mm` section under `.option seed`) and
    a reference-family arc deck (its Python measurement on wrdata)."""
    tg = env.corner.transition_grid
    (ref,) = arc_decks(env.corner, env.models, "lucor_nand2_1", "A", "Y", {"B": 1}, [(tg[1], 0.002)])
    return [arc_deck(env, INV, POINTS, tag=f"trim proof {tag}"),
            edge_deck(env, "setup", 1, tg[3], tg[3], 0.005, 0.06),
            fo4_deck(sample_setup(env, 11), f"trim proof seed 11 {tag}"),
            ref.deck]


@pytest.mark.slow          # 20 decks: ~30 s wall on 4 workers of a busy machine (not in test-fast)
def test_trimmed_and_full_models_echo_identical_values(env, tmp_path):
    """At tt and at ss: a combinational arc, a sequential setup edge, a
    Monte Carlo sample (tt_mm / ss_mm with its seed) and a reference-family
    deck; at tt also the flip-flop's leakage op and the kit's own netlist
    (pfet_01v8_hvt): every value returned equal to the last printed digit,
    the trimmed include holding fewer bins and kit files than the full."""
    from lucor.characterise.flow import make_env
    ss = make_env(read_corner("ss_100C_1v60"), cache=Path(env.models).parent.parent)
    kit = KitSetup(env.corner, env.models, {}, env.numerics, env.edge, env.check)
    decks = (_proof_decks(env, "tt") + _proof_decks(ss, "ss")
             + [leakage_deck(env, tag="trim proof"), arc_deck(kit, INV, POINTS[:1], tag="trim proof kit")])
    for d in decks:
        inc = [Path(p) for p in re.findall(r"(?m)^\.include (\S+/models/\S+)", trim.trim_deck(d).text)][0]
        inner = [Path(x.split()[1]) for x in inc.read_text().splitlines() if x.startswith(".include")
                 and "_mm." in x and "/models/" in x]
        section = inner[0] if inner else inc
        assert len(_bins(section)) < 96 and len(_kit_files(section)) < 12, d.name
    full = [dataclasses.replace(d, full_models=True) for d in decks]
    with DeckPool(4) as ex:
        res = run_decks(decks + full, ex, tmp_path)
    for d, cut, whole in zip(decks, res[:len(decks)], res[len(decks):]):
        assert not cut.cached and not whole.cached and cut.digest != whole.digest
        assert cut.values == whole.values, d.name
        assert cut.values and all(len(v) for v in cut.values.values())


@pytest.mark.slow          # 2 op decks (not in test-fast)
def test_devices_on_bin_edges_with_nf_and_parameters_echo_identical_values(env, tmp_path):
    """Devices whose l and w sit on bin edges (l 0.18, w 0.42, 0.55, 1.0,
    5.0 um), sized through a subcircuit's parameters, with nf (w / nf on an
    edge too), and an RF device of the kit's legacy files: the operating
    point's currents equal trimmed and full, at tt and ss.  (`ln` would
    not do as a parameter's name: ngspice reads it as the logarithm.)"""
    from lucor.characterise.flow import make_env
    cells = (".subckt sized a b vdd vss wn=0.42 wp=1.0 lch=0.15\n"
             "XN1 b a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lch}\n"
             "XN2 b a vss vss sky130_fd_pr__nfet_01v8 w={2*wn+0.16} l=0.18 nf=2\n"
             "XP1 b a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lch}\n"
             "XP2 b a vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.18 m=2\n"
             ".ends sized\n")
    probes = "$&i(vdd1) $&i(vdd2) $&i(vrf) $&v(b1) $&v(b2)"
    decks = []
    for e in (env, make_env(read_corner("ss_100C_1v60"), cache=Path(env.models).parent.parent)):
        text = (f"* bin edges\n.include {e.models}\n{cells}"
                "VDD1 vdd1 0 1.8\nVDD2 vdd2 0 1.8\nVA1 a1 0 0.7\nVA2 a2 0 1.1\nVRF drf 0 0.3\nVG grf 0 1.0\n"
                "XC1 a1 b1 vdd1 0 sized wn=0.55 lch=0.15\nXC2 a2 b2 vdd2 0 sized wp=0.42\n"
                "XRF drf grf 0 0 sky130_fd_pr__rf_nfet_01v8_lvt_aF02W0p84L0p15\n"
                f".control\nop\necho \"LUCOR op {probes}\"\n.endc\n.end\n")
        decks.append(Deck(f"lucor_test bin edges {e.corner.model_section}", text, expect=(("op", 5),)))
        inc = _include(trim.trim_deck(decks[-1]).text)
        assert "tt.spice" in _kit_files(inc) or "ss.spice" in _kit_files(inc)    # the RF device's file
        assert len(_bins(inc)) < 3 * 48
    full = [dataclasses.replace(d, full_models=True) for d in decks]
    with DeckPool(4) as ex:
        res = run_decks(decks + full, ex, tmp_path)
    for d, cut, whole in zip(decks, res[:2], res[2:]):
        assert cut.values == whole.values, d.name


def test_a_moved_cache_keeps_names_and_points_at_its_own_copies(tmp_path):
    """A trimmed include names the trimmed copy by path: after the cache is
    moved, the same names are served and the file is rewritten to point
    into the new folder (ngspice would not find the old one)."""
    import shutil
    from lucor.characterise.flow import make_env
    first = trim.trim_deck(arc_deck(make_env(cache=tmp_path / "a"), INV, POINTS[:1]))
    shutil.move(str(tmp_path / "a"), str(tmp_path / "b"))
    again = trim.trim_deck(arc_deck(make_env(cache=tmp_path / "b"), INV, POINTS[:1]))
    inc = _include(again.text)
    assert inc.name == _include(first.text).name and inc.parent == tmp_path / "b" / "models"
    (fet,) = [Path(x.split()[1]) for x in inc.read_text().splitlines() if "models_fet" in x and x[0] == "."]
    assert fet.parent == inc.parent and fet.is_file() and str(tmp_path / "a") not in inc.read_text()


def test_names_are_matched_in_any_case_and_closed_over_subckts(env):
    """ngspice matches names in any case; an RF device (a subckt of
    another model file) brings the family it instantiates."""
    text = (f"* case\n.include {env.models}\nXM1 d g 0 0 SKY130_FD_PR__PFET_01V8_LVT w=1 l=0.35\n"
            "XR1 d g 0 0 sky130_fd_pr__rf_nfet_01v8_lvt_aF02W0p84L0p15\n.end\n")
    out = trim.trim_deck(Deck("lucor_test case", text))
    assert _fet_blocks(_include(out.text)) == ["sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"]


def test_a_cell_library_in_the_cache_is_netlist_not_models(env):
    """A flow may write its cell library content-addressed into the cache
    (playback's cell_netlists): its devices count, it is not trimmed."""
    from lucor.cells.table import subckt_library
    from lucor.sim.runner import model_file
    cells = model_file("test_cells", subckt_library([CELLS["lucor_inv_1"]]), Path(env.models).parent.parent)
    text = f"* cells\n.include {env.models}\n.include \"{cells}\"\nX1 a y vpwr 0 lucor_inv_1\n.end\n"
    out = trim.trim_deck(Deck("lucor_test cells in cache", text))
    assert f'.include "{cells}"' in out.text
    assert _fet_blocks(_include(out.text)) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"]


# --- the second stage's pure parts (no simulator) --------------------------------------

FAMILY = """* a family as the kit writes one
.subckt fam d g s b mult=1
.param l = 1 w = 1 nf = 1
+ k = {w*2}
M1 d g s b nm l = {l} w = {w} nf = {nf}
.model nm.1 nmos
+ lmin = 1.5E-7 lmax = 1.8E-7 wmin = 4.2E-7 wmax = 5.5E-7
.model nm.2 nmos
+ lmin = 1.5E-7 lmax = 1.8E-7 wmin = 5.5E-7 wmax = 1E-6
.model nm.3 nmos
+ lmin = 1.8E-7 lmax = 2.5E-7 wmin = 4.2E-7 wmax = 1E-6
.ends fam
"""


def _kept_bins(tmp_path, netlist: str, scales=frozenset({1e-6})):
    src = tmp_path / "fam.spice"
    src.write_text(FAMILY)
    own = [trim.structure(trim.parse_spice(netlist))]
    sizes = trim.device_sizes(own, [src], {"fam"}, netlist)
    keep = trim.bins_to_keep(src, {"fam"}, sizes, scales, "lucor_test bins")["fam"]
    return sorted(keep) if keep is not None else None


def test_spice_numbers_and_parameter_expressions():
    assert trim.number("420000u") == pytest.approx(0.42) and trim.number("1.0u") == 1e-6
    assert trim.number("1meg") == 1e6 and trim.number("0.15") == 0.15 and trim.number("w") is None
    assert trim.evaluate("{(2)*(0.84)}", {}) == pytest.approx(1.68)
    assert trim.evaluate("{2*wn+0.16}", {"wn": 0.42}) == pytest.approx(1.0)
    assert trim.evaluate("'wn/2'", {"wn": 1.0}) == 0.5 and trim.evaluate("w", {"w": 0.65}) == 0.65
    assert trim.evaluate("{sqrt(2)}", {}) is None and trim.evaluate("{wx}", {"w": 1.0}) is None


@pytest.mark.parametrize("line, bins", [
    ("X1 d g s b fam w=0.5 l=0.15", ["nm.1"]),                      # inside one bin
    ("X1 d g s b fam w=0.55 l=0.15", ["nm.1", "nm.2"]),             # on a w edge: both neighbours
    ("X1 d g s b fam w=0.555 l=0.15", ["nm.2"]),                    # 5 nm past it: one
    ("X1 d g s b fam w=0.5 l=0.18", ["nm.1", "nm.3"]),              # on an l edge
    ("X1 d g s b fam w=1.2 l=0.15 nf=2", ["nm.2"]),                 # w / nf = 0.6 (and w 1.2: none)
    ("X1 d g s b fam w=1.1 l=0.15 nf=2", ["nm.1", "nm.2"]),         # w / nf = 0.55, an edge
    ("X1 d g s b fam w={2*0.25} l=0.15 m=4", ["nm.1"]),             # an expression; m does not bin
    ("X1 d g s b fam w=wq l=0.15", None),                           # a size not known: every bin
    ("X1 d g s b fam l=0.15", None),                                # w not given (the family's default): every bin
])
def test_a_bin_is_kept_when_it_holds_a_device_size_within_its_edges(tmp_path, line, bins):
    assert _kept_bins(tmp_path, f"* deck\n{line}\n.end\n") == bins


def test_sizes_come_through_subcircuit_parameters_and_only_called_blocks_count(tmp_path):
    netlist = ("* deck\n.param wtop=0.3\n.subckt cell a b wn=0.5 lc=0.15\nXA a b 0 0 fam w={wn} l={lc}\n.ends\n"
               ".subckt unused a b\nXB a b 0 0 fam w=0.9 l=0.2\n.ends\n"
               "XC1 a b cell wn={wtop*2}\nXC2 a b cell\n.end\n")
    assert _kept_bins(tmp_path, netlist) == ["nm.1", "nm.2"]           # w 0.6 and 0.5; not 0.9 l 0.2
    assert _kept_bins(tmp_path, netlist, frozenset({1e-6, 1.0})) == ["nm.1", "nm.2"]
    # a parameter the control block alters (then `reset`), or a size it alters: every bin
    control = ".control\nalterparam wtop=0.45\nreset\nop\n.endc\n"
    assert _kept_bins(tmp_path, netlist.replace(".end\n", control + ".end\n")) is None
    control = ".control\nalter @m.xc1.xa.m1[w]=0.4\nop\n.endc\n"
    assert _kept_bins(tmp_path, netlist.replace(".end\n", control + ".end\n")) is None


def test_a_device_size_no_bin_holds_is_a_named_error(tmp_path):
    with pytest.raises(SimulationError) as e:
        _kept_bins(tmp_path, "* deck\nX1 d g s b fam w=2.0 l=0.15\n.end\n")
    assert "lucor_test bins" in str(e.value) and "l=0.15 w=2" in str(e.value) and "none of the 3 bins" in str(e.value)


def _unit_files(tmp_path) -> dict:
    texts = {"a": ".param pa = {pb*2}\n.subckt sa x\nR1 x 0 {pc}\n.ends\n",
             "b": ".param pb = 1\n",
             "c": ".param pc = 2\n",
             "d": ".option scale=1.0u\n.param pd = 3\n",
             "f": ".param pf = {agauss(0, 1, 1)}\n",
             "g": ".model mg nmos level=54\n.model mh.1 nmos level=54\n"}
    out = {}
    for k, v in texts.items():
        (tmp_path / f"{k}.spice").write_text(v)
        out[k] = trim.unit(tmp_path / f"{k}.spice")
    return out


@pytest.mark.parametrize("used, kept", [
    ({"pa"}, "abf"),              # a for pa, b for a's pb; c only in the body of a block nobody calls
    ({"pa", "sa"}, "abcf"),       # a's block called: its pc too
    ({"mh"}, "fg"),               # a bin's model name without its .N
    (set(), "f"),                 # f draws a random number at load: always kept
])
def test_a_kit_file_is_kept_for_a_name_it_defines_an_option_or_a_random_draw(tmp_path, used, kept):
    units = _unit_files(tmp_path)
    got = trim.files_to_keep(units, used, {("scale", "1.0u"), ("parser", "")})
    assert "".join(sorted(k for k in units if k in got)) == kept       # d: its option set as it is by kept lines
    assert "d" in trim.files_to_keep(units, used, set())               # no kept line sets its scale
    (tmp_path / "e.spice").write_text(".option scale=2u\n.param pe = 3\n")
    units["e"] = trim.unit(tmp_path / "e.spice")                       # another scale: e kept, and then d
    assert {"d", "e"} <= trim.files_to_keep(units, used, {("scale", "1.0u"), ("parser", "")})


def test_the_kits_section_files_as_the_second_stage_reads_them():
    """Of section tt: the parameter files draw at load (kept always); the
    legacy discrete models' option lines are models_global's own."""
    lib = combined_models().parent
    params, legacy, glob = (trim.unit(lib / p) for p in ("continuous/parameters_fet_tt.spice", "corners/tt.spice",
                                                         "continuous/models_global.spice"))
    assert "random" in params.pinned and not legacy.pinned and not glob.pinned
    assert legacy.options == glob.options == {("scale", "1.0u"), ("parser", "")}
    assert "sky130_fd_pr__special_nfet_01v8" in legacy.defines and "sw_func_tox_lv_ratio" in glob.defines


def test_option_scale_is_read_from_every_text_and_file_the_deck_reads(tmp_path):
    (tmp_path / "k.spice").write_text(".options parser scale=1.0u\n")
    assert trim._scales(["* deck\n.option scale=2u\n"], [tmp_path / "k.spice"]) == {2e-6, 1e-6}
    assert trim._scales(["* deck\n"], []) == {1.0}
    with pytest.raises(SimulationError):
        trim._scales(["* deck\n.option scale={s}\n"], [])


def test_a_name_the_deck_uses_that_no_kept_file_defines_is_a_named_error(env):
    """The kit's special_nfet_01v8 lives in the legacy discrete models
    (corners/tt.spice): the plan keeps that file; a plan without it is a
    named error before ngspice runs, never a silent default."""
    text = (f"* special\n.include {env.models}\nXM1 d g 0 0 sky130_fd_pr__special_nfet_01v8 w=0.42 l=0.15\n"
            "XM2 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.end\n")
    deck = Deck("lucor_test special device", text)
    models, own = trim._deck_netlist(deck)
    plan = trim.plan(deck, models, own)
    legacy = [f for f in plan.files if f.name == "tt.spice"]
    assert legacy and "tt.spice" in _kit_files(_include(trim.trim_deck(deck).text))
    kit = trim._kit_lines(models)[0]
    units = {k: trim.unit(k) for k in kit if k.name != trim.TRIMMED}
    fets = [k for k in kit if k.name == trim.TRIMMED]
    cards = trim.structure(own[0]).top
    trim._check_defined(deck, cards, own, plan, units, fets)               # as planned: no error
    with pytest.raises(SimulationError) as e:
        trim._check_defined(deck, cards, own, dataclasses.replace(plan, files=plan.files - set(legacy)), units, fets)
    assert "lucor_test special device" in str(e.value) and "sky130_fd_pr__special_nfet_01v8" in str(e.value)


def test_file_versions_are_read_once_only_for_files_that_cannot_change(tmp_path, monkeypatch):
    """A kit file's (under $PDK_ROOT) and a content-addressed model file's
    version is read once per process; any other file's on every call, so
    an edited file is parsed anew."""
    kit = tmp_path / "kit"
    (kit / "lib").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(kit))
    monkeypatch.setattr(trim, "_versions", {})
    fixed, free = kit / "lib" / "a.spice", tmp_path / "b.spice"
    named = tmp_path / "models" / f"tt.{'0' * 32}.inc"
    named.parent.mkdir()
    for f in (fixed, free, named):
        f.write_text("* one\n")
    first = {f: trim._version(f) for f in (fixed, free, named)}
    for f in (fixed, free, named):
        f.write_text("* two, longer\n")
    assert trim._version(fixed) == first[fixed] and trim._version(named) == first[named]
    assert trim._version(free) != first[free]
    assert set(trim._versions) == {str(fixed), str(named)}
    assert not trim._fixed(tmp_path / "kitten" / "c.spice")      # a sibling folder is not the kit
