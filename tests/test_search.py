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


def test_bracket_minimum_walks_downhill_to_a_rise():
    """bracket_minimum on a parabola with its minimum at 7: from 0 (x1 = -1
    is uphill, so the walk goes up) it ends on three points around 7; from
    20 it walks down.  A monotone function within the limit gives None."""
    from lucor.characterise.sequential import bracket_minimum

    def f(x):
        return (x - 7.0) ** 2
    for x0 in (0.0, 20.0):
        (a, b, c), fb, seen = bracket_minimum(f, x0, f(x0), x0 - 1.0, f(x0 - 1.0), 1.0, 100.0)
        assert a < 7.0 < c and f(b) == fb and fb <= min(f(a), f(c))
        assert seen[:2] == ([x0 - 1.0, x0] if x0 == 0.0 else [x0, x0 - 1.0])
    assert bracket_minimum(lambda x: x, 0.0, 0.0, -1.0, -1.0, 1.0, 10.0) is None


def test_golden_min_finds_the_vertex_to_its_tolerance():
    from lucor.characterise.sequential import _golden_min
    calls = []

    def f(x):
        calls.append(x)
        return (x - 3.3) ** 2 + 1.0
    x, fx = _golden_min(f, 0.0, 2.0, 10.0, f(2.0), 0.01, "parabola")
    assert abs(x - 3.3) <= 0.01 and fx == pytest.approx(f(x))
    assert len(calls) < 25                   # ~ln(10 / 0.01) / ln(golden ratio) probes


def test_sign_bracket_walks_towards_the_sign_change():
    """sign_bracket: from a positive start it walks in `direction`, from a
    non-positive one the other way; it returns the negative side first."""
    from lucor.characterise.sequential import sign_bracket

    def f(x):
        return 5.0 - x          # positive below 5, negative above
    x_neg, f_neg, x_pos, f_pos = sign_bracket(f, 0.0, f(0.0), 1.0, +1, 100.0)
    assert f_neg < 0 < f_pos and x_pos < 5.0 < x_neg
    x_neg, f_neg, x_pos, f_pos = sign_bracket(f, 9.0, f(9.0), 1.0, +1, 100.0)
    assert f_neg < 0 < f_pos and x_pos < 5.0 < x_neg <= 9.0          # walked down from 9


def test_max_over_loads_walks_up_the_grid_then_refines_inside():
    """max_over_loads (the written recovery over Q's load grid): a function
    falling with load is evaluated at the two smallest loads only; one
    peaking inside the grid (a parabola in ln(load)) is found to within the
    ln(load) tolerance by golden section between the grid's neighbours of
    its largest value; one still rising at the grid's end takes the end."""
    import math
    from lucor.characterise.sequential import max_over_loads
    grid = [1.22 * 2.3 ** k for k in range(7)]
    best, seen = max_over_loads(lambda c: -c, grid, 0.2, "falling")
    assert best == grid[0] and sorted(seen) == grid[:2]
    peak = 8.5

    def hill(c):
        return 540.0 - 27.0 * math.log(c / peak) ** 2
    best, seen = max_over_loads(hill, grid, 0.2, "hill")
    assert abs(math.log(best / peak)) <= 0.1
    assert hill(best) == max(seen.values()) and hill(best) > max(hill(c) for c in grid)
    assert set(grid[:4]) <= set(seen) and grid[4] not in seen          # the walk stopped past the peak
    best, seen = max_over_loads(lambda c: c, grid, 0.2, "rising")
    assert best == grid[-1] and sorted(seen) == grid


def test_max_over_loads_scan_sees_a_dip_before_the_rise():
    """max_over_loads with `scan` (the written min_pulse_width): every grid
    load is evaluated, so a shallow dip before a rise (ss_100C_1v60, dfxtp
    clock high, falling data, 0.01 ns: 154.3 / 152.5 / 158.7 / ... / 312.9
    ps) does not stop it at the second load as the walk does; a peak inside
    is refined between the neighbours of the largest grid value."""
    import math
    from lucor.characterise.sequential import max_over_loads
    grid = [1.22 * 2.3 ** k for k in range(7)]
    widths = dict(zip(grid, (154.3, 152.5, 158.7, 184.0, 224.0, 292.2, 312.9)))
    best, seen = max_over_loads(widths.get, grid, 0.2, "walk")
    assert best == grid[0] and sorted(seen) == grid[:2]                  # the walk's miss
    best, seen = max_over_loads(widths.get, grid, 0.2, "scan", scan=True)
    assert best == grid[-1] and sorted(seen) == grid
    peak = 8.5

    def dip_then_hill(c):
        return 540.0 - 27.0 * math.log(c / peak) ** 2 + (8.0 if c < 2.0 else 0.0) - (5.0 if 2.0 < c < 4.0 else 0.0)
    best, seen = max_over_loads(dip_then_hill, grid, 0.2, "scan", scan=True)
    assert abs(math.log(best / peak)) <= 0.1 and set(grid) <= set(seen)
