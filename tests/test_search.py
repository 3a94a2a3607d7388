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


def _counted(f):
    calls = []

    def g(x):
        calls.append(x)
        return f(x)
    return g, calls


def test_near_bracket_closes_on_a_predicted_root():
    """near_bracket (the warm-started searches' bracket): on a line with the
    slope known it ends with a pass and a fail within `width` after three
    points (two when the start is within width of the root); on a convex
    C->Q-like curve (1/(W - W0), the root at 142) from a start 12 ps off
    it brackets the root within width in at most 5 points with the slope
    at the root, and in at most 6 (the bracket then possibly left to
    brentq) with it guessed 3x too steep or too shallow."""
    from lucor.characterise.sequential import near_bracket
    g, calls = _counted(lambda x: -2.0 * (x - 3.0))
    xn, fn, xp, fp = near_bracket(g, 2.5, -2.0, 0.45, 10.0, 0.0, 100.0)
    assert fn < 0 < fp and xp < 3.0 < xn and abs(xn - xp) <= 0.45 and len(calls) == 3
    g, calls = _counted(lambda x: -2.0 * (x - 3.0))
    xn, fn, xp, fp = near_bracket(g, 2.9, -2.0, 0.45, 10.0, 0.0, 100.0)
    assert xp < 3.0 < xn and len(calls) == 2

    def cq(w):
        return 200.0 + 1500.0 / (w - 60.0)
    slope = -1500.0 / 82.0 ** 2
    for x0 in (130.0, 154.0):
        for guess in (slope, 3 * slope, slope / 3):
            g, calls = _counted(lambda w: cq(w) - cq(142.0))
            xn, fn, xp, fp = near_bracket(g, x0, guess, 0.45, 10.0, 0.0, 1000.0)
            assert fn < 0 < fp and xp < 142.0 < xn and len(calls) <= 6
            if guess == slope:
                assert abs(xn - xp) <= 0.45 and len(calls) <= 5


def test_near_bracket_at_a_cliff_hands_a_bracket_to_brentq():
    """A cliff (a pulse too narrow to store: C->Q through the recovery edge,
    ~9000 ps above the target, next to one that stores): the secant across
    it is no slope, so near_bracket bisects NEAR_CLOSING times and returns
    the bracket, wider than `width`, for brentq; no sign change within the
    limits gives None."""
    from lucor.characterise.sequential import NEAR_CLOSING, near_bracket

    def f(x):
        return 9000.0 if x < 100.0 else -0.5
    g, calls = _counted(f)
    xn, fn, xp, fp = near_bracket(g, 99.8, -0.5, 0.45, 10.0, 0.0, 1000.0)
    assert fn < 0 < fp and xp < 100.0 <= xn and len(calls) == 2 + NEAR_CLOSING
    assert near_bracket(lambda x: -1.0, 50.0, -0.5, 0.45, 1.0, 0.0, 60.0) is None


def test_warm_start_and_trace_slope():
    """warm_start: linear in ln(load) through the two nearest searched loads
    (the nearest alone if it is the only one); trace_slope: the secant from
    the root to the captured point nearest to `gap` away within `span` (an
    uncaptured one, or the wide pulse far away, is not taken)."""
    import math
    from lucor.characterise.sequential import trace_slope, warm_start
    runs = {1.0: 10.0, 2.0: 12.0, 8.0: 30.0}
    assert warm_start({1.0: 10.0}, 3.0, float) == 10.0
    assert warm_start(runs, 4.0, float) == pytest.approx(12.0 + 18.0 * math.log(2.0) / math.log(4.0))
    assert warm_start(runs, 1.5, float) == pytest.approx(10.0 + 2.0 * math.log(1.5) / math.log(2.0))
    trace = [(97.0, 9000.0, False), (99.0, 5.0, True), (100.0, 4.0, True), (100.25, 3.9, True),
             (101.5, 3.5, True), (3000.0, 3.0, True)]
    assert trace_slope(trace, 100.0, 1.0, 5.0) == pytest.approx(-1.0)     # 99.0: 1.0 away, nearer than 101.5
    assert trace_slope(trace[:1] + trace[2:4] + trace[5:], 100.0, 1.0, 5.0) == pytest.approx(-0.4)
    assert trace_slope([(100.0, 4.0, True), (3000.0, 3.0, True)], 100.0, 1.0, 5.0) is None


def test_peak_bound_and_which_values_need_refining():
    """peak_bound: |f''| / 2 x (the widest ln(load) step / 2)^2, |f''| the
    stated curvature or a grid's own larger second difference; a data value
    whose grid widths stay more than that below the other's is not refined
    between grid loads (its peak cannot reach the written width)."""
    import math
    from lucor.characterise.sequential import needs_refining, peak_bound
    grid = [1.22 * 2.3 ** k for k in range(7)]
    h = math.log(2.3)
    assert peak_bound(grid, [[1.0] * 7], 143.0) == pytest.approx(143.0 / 2 * (h / 2) ** 2)
    bent = [0.0, 0.0, 0.0, 300.0 * h * h, 0.0, 0.0, 0.0]         # second differences of 600 per ln(load)^2
    assert peak_bound(grid, [bent], 143.0) == pytest.approx(600.0 / 2 * (h / 2) ** 2)
    for curve in (lambda u: 225.0 - 143.0 / 2 * (u - 0.5 * h) ** 2, lambda u: 100.0 + 20.0 * math.sin(3 * u)):
        vals = [curve(k * h) for k in range(7)]
        fine = max(curve(u / 1000 * 6 * h) for u in range(1001))
        assert fine <= max(vals) + peak_bound(grid, [vals], 143.0) + 1e-9
    assert needs_refining({1: 77.7, 0: 219.9}, 13.4) == {1: False, 0: True}
    assert needs_refining({1: 73.4, 0: 81.5}, 13.4) == {1: True, 0: True}
