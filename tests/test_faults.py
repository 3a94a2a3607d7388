"""Four planted faults, each in a copy, each caught as a value outside its
tolerance on the arc it touches -- never as a simulator or tool error (the
checks run to completion and return their tables)."""
import numpy as np
import pytest

from tests._summary import record_fault


def _merged_copy(characterised, tmp_path, edit, name="faulty.lib"):
    _, _, _, merged = characterised
    out = tmp_path / name
    out.write_text(edit(merged.read_text()))
    return out


def test_nor2_rise_fall_swapped(characterised, executor, tmp_path):
    from lucor.correlate.faults import swap_rise_fall
    from lucor.correlate.gridcheck import GridMismatch
    from lucor.gates.offgrid import REL_TOL, grid_check, run_off_grid
    env, data, _, _ = characterised
    nor = data["lucor_nor2_1"]
    # the fault is visible: the A->Y rise and fall tables differ by more than the tolerance
    a = [x for x in nor.arcs if x.arc.pin == "A"][0]
    from lucor.characterise.combinational import rule_values      # both on the rule grid
    diff = np.abs(rule_values(a, "cell_rise") - rule_values(a, "cell_fall")) / rule_values(a, "cell_fall")
    assert np.median(diff) > REL_TOL
    faulty = _merged_copy(characterised, tmp_path, lambda t: swap_rise_fall(t, "lucor_nor2_1", "A"))
    # the grid check (off-grid's first step) names it at once ...
    with pytest.raises(GridMismatch, match="lucor_nor2_1 / pin Y / timing A->Y / cell_rise: values"):
        grid_check(env, {"lucor_nor2_1": nor}, [faulty])
    # ... and the sampled check, run past it, catches it on its own
    df = run_off_grid(env, {"lucor_nor2_1": nor}, [faulty], tmp_path / "og", executor,
                      check_grid=False)
    bad = df[~df.ok]
    assert set(bad.arc) == {a.arc.label}, sorted(set(bad.arc))
    worst = bad.err.abs().max()
    print(f"NOR2 A->Y swapped: {len(bad)} of {(df.arc == a.arc.label).sum()} values outside, worst {100 * worst:.0f}%")
    assert worst > 4 * REL_TOL
    record_fault("NOR2 A->Y rise/fall swapped", a.arc.label, f"{len(bad)} values out, worst {100 * worst:.0f}% (bound 5%)")
    assert df[df.arc != a.arc.label].ok.all()


def test_leakage_unit_off_by_1000(characterised, executor, tmp_path):
    from lucor.correlate.blockleak import LEAK_TOL, run_block_leakage
    from lucor.correlate.faults import scale_leakage_unit
    from tests.test_leakage import block_of
    env, data, _, _ = characterised
    faulty = _merged_copy(characterised, tmp_path, scale_leakage_unit)
    df = run_block_leakage(env, [faulty], tmp_path / "w", executor, block=block_of(characterised))
    ratio = df.sta_w / df.spice_w
    print(f"leakage unit x1000: STA/SPICE {ratio.min():.1f}..{ratio.max():.1f} over {len(df)} states")
    assert (df.err.abs() > LEAK_TOL).all() and ratio.between(990, 1010).all()
    record_fault("leakage unit off by 1000", "block leakage", f"STA/SPICE {ratio.median():.0f}x on {len(df)} states (bound 5%)")


def test_aoi21_positive_unate(characterised, executor, tmp_path):
    from lucor.correlate.faults import set_timing_sense
    from lucor.correlate.gridcheck import GridMismatch
    from lucor.gates.offgrid import grid_check, run_off_grid
    env, data, _, _ = characterised
    faulty = _merged_copy(characterised, tmp_path, lambda t: set_timing_sense(t, "lucor_aoi21_1", "positive_unate"))
    with pytest.raises(GridMismatch, match="timing_sense: written positive_unate, characterised negative_unate"):
        grid_check(env, {"lucor_aoi21_1": data["lucor_aoi21_1"]}, [faulty])
    df = run_off_grid(env, {"lucor_aoi21_1": data["lucor_aoi21_1"]}, [faulty], tmp_path / "og", executor,
                      check_grid=False)
    lev = df[df.table == "output_level"]
    print(lev[["arc", "sta", "spice", "err", "ok"]].to_string())
    assert len(lev) == len(data["lucor_aoi21_1"].arcs) and (~lev.ok).all()
    assert (lev.err.abs() == 1.0).all()          # a full VDD off on every arc
    assert df[df.table != "output_level"].ok.all()   # the delays alone cannot see it
    record_fault("AOI21 positive_unate", f"{len(lev)} AOI21 arcs", "output level off by 100% VDD (bound 10%)")


def test_inverter_nmos_length_doubled_in_characterisation(characterised, executor, tmp_path):
    """Characterise INV x1 with its NMOS length doubled; time the FO-2
    pipelines with that library while SPICE runs the true netlist."""
    from lucor.cells.table import CELLS
    from lucor.characterise.flow import characterise, make_env
    from lucor.liberty.cells import write_cell_libraries
    from lucor.correlate.paths import STAGE_TOL, run_paths
    from lucor.liberty.merge import merge
    env, _, paths, _ = characterised
    inv = CELLS["lucor_inv_1"]
    bad_setup = make_env(env.corner, overrides={inv.name: dict(ln=2 * inv.sizes["ln"])})
    bad = characterise(bad_setup, [inv], executor)
    (bad_lib,) = write_cell_libraries(bad_setup, bad, tmp_path / "cells")
    libs = [p for p in paths if p.name != f"{inv.name}.lib"] + [bad_lib]
    faulty = merge(libs, tmp_path / "faulty.lib", "lucor_faulty", env.corner)
    df = run_paths(env, [faulty], tmp_path / "paths", executor, ns=[2, 5, 10])
    d = df[df.kind == "stage_delay"]
    out = d[~d.ok]
    print(f"INV NMOS L x2: {len(out)} of {len(d)} stage delays outside, worst {100 * out.err.abs().max():.0f}%")
    assert len(out) >= len(d) // 3
    assert out.stage.str.startswith("u_s").all()          # inverter stages only, never the DFF
    assert out.err.abs().min() > STAGE_TOL and out.err.max() > 0.3   # STA slower: the planted NMOS is weak
    record_fault("INV NMOS L x2 (characterisation only)", "FO-2 pipeline inverter stages",
                 f"{len(out)}/{len(d)} stage delays out, worst +{100 * out.err.max():.0f}% (bound 5%)")
