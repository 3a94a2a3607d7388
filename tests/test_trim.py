"""Trimmed model includes (lucor/sim/trim.py): a deck's model include line
points at a copy of the kit's models_fet.spice holding only the device
families its netlist uses; nothing else of the deck or the section moves,
and no echoed value moves (a few decks of different families, run with the
trimmed and the full models; the wide sample is scripts/trim_audit.py)."""
from __future__ import annotations

import dataclasses
import re
from pathlib import Path

import pytest

from lucor.cells.table import CELLS
from lucor.characterise.combinational import arc_deck
from lucor.characterise.common import SimEnv, combinational_arcs
from lucor.characterise.sequential import leakage_deck
from lucor.correlate.montecarlo import fo4_deck, sample_setup
from lucor.correlate.shipped import KitSetup
from lucor.kit import combined_models
from lucor.sim import trim
from lucor.sim.pool import DeckPool
from lucor.sim.runner import Deck, SimulationError, deck_digest, model_include, run_decks

INV = combinational_arcs(CELLS["lucor_inv_1"])[0]
POINTS = [(0.122, 0.005), (0.9, 0.05)]


@pytest.fixture(scope="module")
def env(tmp_path_factory):
    from lucor.characterise.flow import make_env
    return make_env(cache=tmp_path_factory.mktemp("trimcache"))


def _include(text: str) -> Path:
    (line,) = [x for x in text.splitlines() if x.startswith(".include") and "/models/" in x
               and "_cells." not in x]
    return Path(line.split()[1])


def _fet_blocks(inc: Path) -> list:
    (line,) = [x for x in inc.read_text().splitlines() if "models_fet" in x and x.startswith(".include")]
    return re.findall(r"(?m)^\.subckt\s+(\S+)", Path(line.split()[1]).read_text())


def test_kit_fet_file_is_only_subckt_blocks():
    """What makes trimming safe: nothing of models_fet.spice lies outside
    its .subckt blocks (trimmed_fet raises if this ever changes)."""
    p = trim.parse_spice((combined_models().parent / "continuous" / trim.TRIMMED).read_text())
    assert p.outside == () and len(p.blocks) >= 20
    assert {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"} <= {b[0] for b in p.blocks}


def test_only_the_include_line_changes_and_only_unused_blocks_go(env):
    deck = arc_deck(env, INV, POINTS, tag="trim")
    out = trim.trim_deck(deck)
    a, b = deck.text.splitlines(), out.text.splitlines()
    assert len(a) == len(b) and [i for i in range(len(a)) if a[i] != b[i]] == [a.index(f".include {env.models}")]
    full, cut = Path(env.models).read_text().splitlines(), _include(out.text).read_text().splitlines()
    changed = [(x, y) for x, y in zip(full, cut[1:]) if x != y]
    assert len(cut) == len(full) + 1 and len(changed) == 1 and changed[0][0].endswith("/" + trim.TRIMMED)
    assert _fet_blocks(_include(out.text)) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"]
    assert trim.trim_deck(out) == out                       # a trimmed deck stays as it is
    assert deck_digest(out) != deck_digest(deck)            # the key follows what ngspice reads


def test_kit_netlist_and_mismatch_sample_are_trimmed(env):
    kit = KitSetup(env.corner, env.models, {}, env.numerics, env.edge, env.check)
    shipped = trim.trim_deck(arc_deck(kit, INV, POINTS[:1], tag="trim kit"))
    assert _fet_blocks(_include(shipped.text)) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]
    seed = trim.trim_deck(fo4_deck(sample_setup(env, 7), "trim seed"))
    outer = _include(seed.text)
    assert "_mm_seed7.trim." in outer.name and ".option seed=7" in outer.read_text()
    (inner,) = [Path(x.split()[1]) for x in outer.read_text().splitlines() if x.startswith(".include")]
    assert inner.name.startswith(f"{env.corner.model_section}_mm.trim.")
    assert ".param MC_MM_SWITCH=1" in inner.read_text()
    assert _fet_blocks(inner) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"]


def test_a_device_no_model_defines_is_a_named_error(env, tmp_path):
    text = arc_deck(env, INV, POINTS[:1]).text.replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_01v9 ")
    deck = Deck("lucor_test unknown device", text, expect=(("p0", 12),))
    with pytest.raises(SimulationError) as e:
        with DeckPool(1) as ex:
            run_decks([deck], ex, tmp_path)
    assert "lucor_test unknown device" in str(e.value) and "sky130_fd_pr__nfet_01v9" in str(e.value)
    assert not list(tmp_path.glob("results/**/*.json"))


@pytest.mark.slow          # 8 decks: 2 s wall on a quiet machine, ~12 s on a busy one (not in test-fast)
def test_trimmed_and_full_models_echo_identical_values(env, tmp_path):
    """Arc transient (Lucor's cells), DFF leakage op, the kit's own netlist
    (pfet_01v8_hvt), a tt_mm Monte Carlo sample: every echoed value equal to
    the last printed digit."""
    kit = KitSetup(env.corner, env.models, {}, env.numerics, env.edge, env.check)
    decks = [arc_deck(env, INV, POINTS, tag="trim proof"), leakage_deck(env, tag="trim proof"),
             arc_deck(kit, INV, POINTS[:1], tag="trim proof kit"),
             fo4_deck(sample_setup(env, 11), "trim proof seed 11")]
    full = [dataclasses.replace(d, full_models=True) for d in decks]
    with DeckPool(2) as ex:
        res = run_decks(decks + full, ex, tmp_path)
    for d, cut, whole in zip(decks, res[:len(decks)], res[len(decks):]):
        assert not cut.cached and not whole.cached and cut.digest != whole.digest
        assert cut.values == whole.values, d.name
        assert cut.values and all(len(v) for v in cut.values.values())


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
