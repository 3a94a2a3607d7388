"""The setup/hold searches' bracket walk (sequential.expand_bracket), on
functions whose roots are known: no SPICE."""
import pytest

from lucor.characterise.sequential import GOLDEN, MAX_EXPANSIONS, expand_bracket


def test_walk_up_to_a_sign_change():
    seen = []

    def f(x):
        seen.append(x)
        return x - 3.0
    xp, fp, x, fx = expand_bracket(f, 0.0, f(0.0), 1.0, +1, lambda v: v > 0, 100.0)
    assert fp < 0 < fx and xp < 3.0 < x
    assert seen[1:3] == pytest.approx([1.0, 1.0 + GOLDEN])         # steps grow by the golden ratio


def test_walk_down_and_the_limit():
    xp, fp, x, fx = expand_bracket(lambda x: x + 2.0, 0.0, 2.0, 0.5, -1, lambda v: v < 0, 100.0)
    assert fp > 0 > fx and x < -2.0 < xp
    # the limit clamps the last point, and the walk ends there
    xp, fp, x, fx = expand_bracket(lambda x: x + 50.0, 0.0, 50.0, 1.0, -1, lambda v: v < 0, 10.0)
    assert x == -10.0 and fx > 0             # no sign change inside the limit: the caller raises


def test_walk_out_of_steps_returns_one_point_twice():
    calls = []

    def f(x):
        calls.append(x)
        return -1.0
    xp, fp, x, fx = expand_bracket(f, 0.0, -1.0, 1e-9, +1, lambda v: v > 0, 1.0)
    assert len(calls) == MAX_EXPANSIONS and (xp, fp) == (x, fx)
