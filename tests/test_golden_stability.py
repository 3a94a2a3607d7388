"""Every golden holds only what the project decides.

Each golden file under tests/golden/ is recomputed from its inputs with every
numeric input changed by one part in 1e12, up and down (every number that is
Lucor's own or a tool's output; the kit header's decimal text is read as it
stands, tests/test_golden.py says why): it must come out
unchanged, so no value it compares moves with the last bits of a float (a
residual at machine precision, a repr, a rounding tie).  And a change that a
written digit carries (one part in 1e3, or one digit edited in the text)
must still fail the comparison.  No ngspice, no characterisation."""
from __future__ import annotations

import re

import pytest

from tests.test_golden import (_NUMBER, GOLDEN, arc_deck_texts, checks_text, dcalc_text, golden_diff,
                               liberty_text, perturb_text, power_text, vars_tcl_text)
from tests.test_lvf_pure import pocv_paths_text, pocv_ring_text

# Each golden with numeric inputs, and how it is made at a relative change rel.
PRODUCERS = {
    "arc_deck_inv_1": lambda env, tmp, rel: arc_deck_texts(env, rel)["arc_deck_inv_1"],
    "arc_deck_inv_1_refined": lambda env, tmp, rel: arc_deck_texts(env, rel)["arc_deck_inv_1_refined"],
    "liberty_inv_1_synthetic": lambda env, tmp, rel: liberty_text(env, rel),
    "vars_tcl": lambda env, tmp, rel: vars_tcl_text(tmp, rel),
    "parse_report_dcalc": lambda env, tmp, rel: dcalc_text(rel),
    "parse_report_power": lambda env, tmp, rel: power_text(rel),
    "parse_report_checks": lambda env, tmp, rel: checks_text(rel),
    "parse_pocv_paths": lambda env, tmp, rel: pocv_paths_text(rel),
    "parse_pocv_ring": lambda env, tmp, rel: pocv_ring_text(rel),
}
# The one golden without a numeric input: the Verilog models come from the
# cell table's names and functions alone (tests/test_verilog_pure.py).
NO_NUMBERS = {"verilog_models"}


@pytest.fixture(scope="module")
def env():
    from lucor.characterise.flow import make_env
    return make_env()


@pytest.fixture(autouse=True)
def _compare_only(monkeypatch):
    monkeypatch.delenv("LUCOR_GOLDEN_UPDATE", raising=False)      # these tests never write a golden


def test_every_golden_is_recomputed_here():
    assert {p.stem for p in GOLDEN.glob("*.ok")} == set(PRODUCERS) | NO_NUMBERS


def test_the_verilog_golden_holds_no_computed_number():
    text = (GOLDEN / "verilog_models.ok").read_text()
    numbers = set(re.findall(r"(?<![\w.])\d+\.\d+(?:[eE][-+]?\d+)?", text))
    assert numbers <= {"0.0"}, numbers


@pytest.mark.parametrize("rel", [1e-12, -1e-12], ids=["up", "down"])
@pytest.mark.parametrize("name", sorted(PRODUCERS))
def test_golden_unchanged_by_one_part_in_1e12(name, rel, env, tmp_path):
    assert PRODUCERS[name](env, tmp_path, 0.0) != PRODUCERS[name](env, tmp_path, 1e-3), "the inputs were not changed"
    diff = golden_diff(name, PRODUCERS[name](env, tmp_path, rel))
    assert not diff, f"{name} moves with one part in 1e12 of its inputs:\n{diff[:3000]}"


@pytest.mark.parametrize("name", sorted(PRODUCERS))
def test_golden_fails_when_an_input_moves_a_written_digit(name, env, tmp_path):
    assert not golden_diff(name, PRODUCERS[name](env, tmp_path, 0.0))
    assert golden_diff(name, PRODUCERS[name](env, tmp_path, 1e-3))


def _computed_number(name, env, tmp) -> tuple:
    """(offset, text) of the first decimal number of the golden that its
    inputs move (the text at rel = 0 and at rel = 1e-3 differ there): a
    computed value, not a constant of the writer."""
    a, b = PRODUCERS[name](env, tmp, 0.0), PRODUCERS[name](env, tmp, 1e-3)
    golden = (GOLDEN / f"{name}.ok").read_text()
    at = 0
    for la, lb, lg in zip(a.splitlines(), b.splitlines(), golden.splitlines(True)):
        if la != lb:
            moved = set(_NUMBER.findall(lb))
            m = next((m for m in _NUMBER.finditer(lg) if m.group(0) not in moved), None)
            assert m, f"{name}: the line that moves holds no decimal the golden writes: {lg!r}"
            return at + m.start(), m.group(0)
        at += len(lg)
    raise AssertionError(f"{name}: nothing moves with its inputs")


@pytest.mark.parametrize("name", sorted(PRODUCERS))
def test_golden_fails_when_one_computed_digit_is_edited(name, env, tmp_path):
    """The last digit of the first computed number of the golden (of its
    mantissa), one up (nine down to eight): the comparison (and its ignore
    pattern) sees it."""
    text = (GOLDEN / f"{name}.ok").read_text()
    at, num = _computed_number(name, env, tmp_path)
    mant, exp = re.fullmatch(r"([-+]?[\d.]+)((?:[eE][-+]?\d+)?)", num).groups()
    edited = mant[:-1] + ("8" if mant[-1] == "9" else str(int(mant[-1]) + 1)) + exp
    changed = text[:at] + edited + text[at + len(num):]
    assert changed != text and golden_diff(name, changed), (name, num, edited)


def test_verilog_golden_fails_when_one_delay_is_edited():
    text = (GOLDEN / "verilog_models.ok").read_text()
    assert "(A1 -=> Y) = (0, 0);" in text
    assert golden_diff("verilog_models", text.replace("(A1 -=> Y) = (0, 0);", "(A1 -=> Y) = (0, 1);"))


def test_perturb_text_moves_decimals_and_keeps_integers():
    out = perturb_text("LUCOR_POCV rise 0 2.65e-10\nu_s1 0.036710 x1 3\n", 1e-3)
    assert out.split()[:3] == ["LUCOR_POCV", "rise", "0"]
    assert float(out.split()[3]) == pytest.approx(2.65e-10 * 1.001, rel=1e-12) and "e" in out.split()[3]
    assert float(out.split()[5]) == pytest.approx(0.036710 * 1.001, rel=1e-12) and "e" not in out.split()[5]
    assert out.split()[6:] == ["x1", "3"]
    assert perturb_text("a 1.5\n", 0.0) == "a 1.5\n"


def test_tcl_numbers_are_written_at_ten_digits():
    """vars.tcl writes a float at TCL_DIGITS significant digits, keeping its
    point (Tcl's expr never divides it as an integer), and refuses what
    OpenSTA cannot read."""
    from lucor.sta.runner import TCL_DIGITS, StaError, tcl_quote
    assert TCL_DIGITS == 10
    assert tcl_quote(5.0) == "5.0" and tcl_quote(5.0 * (1 + 1e-12)) == "5.0"
    assert tcl_quote(0.122475 * (1 - 1e-12)) == "0.122475" and tcl_quote(2.649e-10) == "2.649e-10"
    assert tcl_quote(1.2345678901234) == "1.23456789" and tcl_quote(3) == "3" and tcl_quote([1.5, "a"]) == "[list 1.5 a]"
    for bad in (float("nan"), float("inf")):
        with pytest.raises(StaError, match="no number"):
            tcl_quote(bad)
