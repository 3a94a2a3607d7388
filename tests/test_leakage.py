"""Block leakage (report_power vs one ngspice operating point per state),
the stack-effect order, and a planted leakage-unit fault."""
import re

from tests._summary import record

import pytest


@pytest.fixture(scope="module")
def block(characterised, executor, tmp_path_factory):
    from lucor.correlate.blockleak import run_block_leakage
    env, data, _, merged = characterised
    return run_block_leakage(env, [merged], tmp_path_factory.mktemp("leak"), executor, block=block_of(characterised))


def block_of(characterised):
    """The leakage block over the session library's combinational cells (the
    scope's, lucor/spec.py: CI's sample or every cell; those its gates write)."""
    from lucor.designs.block import build_block
    _, data, paths, _ = characterised
    written = {p.stem for p in paths}
    return build_block(cells={n for n, d in data.items() if not d.cell.is_sequential and n in written})


def test_block_leakage_within_tolerance(block):
    from lucor.correlate.blockleak import LEAK_TOL
    assert len(block) >= 52 and block.inputs.nunique() >= 50
    worst = block.assign(a=block.err.abs()).sort_values("a").iloc[-1]
    print(f"worst state {worst.state}: STA {worst.sta_w:.6g} W, SPICE {worst.spice_w:.6g} W, {100 * worst.err:+.5f}%")
    record("block leakage (52 states)", block.err, "5%")
    assert block.err.abs().max() <= LEAK_TOL


def test_stack_effect_order(characterised):
    from lucor.correlate.blockleak import stack_check
    _, data, _, merged = characterised
    checks = stack_check(merged.read_text())
    # the drives of NAND2 and NOR2 the session's library holds (the scope's,
    # lucor/spec.py, that its gates write: at tt NOR2 x1 and x4 are left out)
    written = {p.stem for p in characterised[2]}
    drives = {f: sorted(k for k in (1, 2, 4) if f"lucor_{f}_{k}" in data and f"lucor_{f}_{k}" in written)
              for f in ("nand2", "nor2")}
    assert all(drives.values()), drives
    assert {c for c, _, _ in checks} == {f"lucor_{f}_{k}" for f, ds in drives.items() for k in ds}
    for cell, seq, holds in checks:
        assert holds, f"{cell}: {seq}"
    # drive k = m copies of the x1 transistors: every state's leakage is
    # k / k0 x the smallest written drive k0's (measured within 0.1 %; 1 % stated)
    by = {c: dict(seq) for c, seq, _ in checks}
    for f in ("nand2", "nor2"):
        k0 = drives[f][0]
        for k in drives[f][1:]:
            for w, v in by[f"lucor_{f}_{k}"].items():
                assert v == pytest.approx(k / k0 * by[f"lucor_{f}_{k0}"][w], rel=0.01), (f, k, w)


def test_leakage_unit_fault_is_caught(characterised, executor, tmp_path):
    """The merged library with its leakage unit read 1000x too large: the
    same block check fails on every state by ~1000x, with no simulator error."""
    from lucor.correlate.blockleak import LEAK_TOL, run_block_leakage
    env, data, _, merged = characterised
    text = merged.read_text()
    unit = re.search(r'leakage_power_unit : "1(\w)W"', text)
    assert unit, "merged library has no 1xW leakage unit"
    bigger = {"p": "n", "n": "u", "u": "m"}[unit.group(1)]
    faulty = tmp_path / "faulty.lib"
    faulty.write_text(text.replace(unit.group(0), f'leakage_power_unit : "1{bigger}W"'))
    df = run_block_leakage(env, [faulty], tmp_path / "w", executor, block=block_of(characterised))
    ratio = (df.sta_w / df.spice_w)
    print(f"planted unit fault: STA/SPICE {ratio.min():.1f}..{ratio.max():.1f}")
    assert (df.err.abs() > LEAK_TOL).all()
    assert ratio.between(990, 1010).all()
