import numpy as np
import pytest

from ovmargin.timing.interp import bilinear, midpoints, refine_index, split_intervals

INDEX_1 = [0.0, 1.0, 3.0]
INDEX_2 = [0.0, 0.5, 2.0, 4.0]


def surface(x, y):
    return 1 + 2 * x + 3 * y + 5 * x * y + 0.7 * x**2


VALUES = [[surface(x, y) for y in INDEX_2] for x in INDEX_1]


def lookup(x, y):
    return bilinear(INDEX_1, INDEX_2, VALUES, x, y)


def test_exact_at_grid_points():
    for x in INDEX_1:
        for y in INDEX_2:
            assert lookup(x, y) == pytest.approx(surface(x, y), abs=1e-12)


def test_inside_both_axes_by_hand():
    # corners around (2, 1) are x in [1, 3] and y in [0.5, 2]
    #   f(1, 0.5) = 1 + 2 + 1.5 + 2.5 + 0.7 = 7.7
    #   f(1, 2)   = 1 + 2 + 6 + 10 + 0.7 = 19.7
    #   f(3, 0.5) = 1 + 6 + 1.5 + 7.5 + 6.3 = 22.3
    #   f(3, 2)   = 1 + 6 + 6 + 30 + 6.3 = 49.3
    # y = 1 sits a third of the way up, x = 2 halfway across
    #   at x = 1: 7.7 + (19.7 - 7.7) / 3 = 11.7
    #   at x = 3: 22.3 + (49.3 - 22.3) / 3 = 31.3
    #   at x = 2: (11.7 + 31.3) / 2 = 21.5
    assert lookup(2.0, 1.0) == pytest.approx(21.5, abs=1e-12)

    # the x squared term bends between grid lines, 0.7 * (5 - 4) off
    assert surface(2.0, 1.0) == pytest.approx(20.8)


def test_last_interval_of_each_axis():
    # x = 2.5 is 3/4 across [1, 3], y = 3 is halfway up [2, 4]
    #   at x = 1: (19.7 + 35.7) / 2 = 27.7
    #   at x = 3: (49.3 + 85.3) / 2 = 67.3
    #   27.7 + 0.75 * (67.3 - 27.7) = 57.4
    assert lookup(2.5, 3.0) == pytest.approx(57.4, abs=1e-12)


def chord(x, low, high):
    # bilinear is exact on 1, x, y and xy, so only the x squared term needs its chord
    return low**2 + (x - low) * (high + low)


@pytest.mark.parametrize("x, y, low, high", [
    (-1.0, 5.0, 0.0, 1.0),
    (4.0, -0.5, 1.0, 3.0),
    (-0.5, -2.0, 0.0, 1.0),
    (3.5, 6.0, 1.0, 3.0),
])
def test_extrapolation_past_both_ends(x, y, low, high):
    expected = 1 + 2 * x + 3 * y + 5 * x * y + 0.7 * chord(x, low, high)
    assert lookup(x, y) == pytest.approx(expected, abs=1e-12)


def test_extrapolation_by_hand():
    # x = -1 is one step below [0, 1], y = 5 is 1.5 steps up [2, 4]
    #   at x = 0: 7 + 1.5 * (13 - 7) = 16
    #   at x = 1: 19.7 + 1.5 * (35.7 - 19.7) = 43.7
    #   16 - (43.7 - 16) = -11.7
    assert lookup(-1.0, 5.0) == pytest.approx(-11.7, abs=1e-12)


def test_unequal_spacing_uses_each_interval_length():
    index_1 = [0.0, 1.0, 4.0]
    values = [[0.0], [1.0], [16.0]]

    # 2.5 is halfway along [1, 4] and 0.25 a quarter along [0, 1]
    assert bilinear(index_1, [1.0], values, 2.5, 1.0) == pytest.approx(8.5)
    assert bilinear(index_1, [1.0], values, 0.25, 1.0) == pytest.approx(0.25)


def test_one_point_axis_is_constant():
    values = [[2.0, 4.0, 8.0]]
    for x in (-3.0, 0.1, 7.0):
        assert bilinear([0.1], [0.0, 1.0, 2.0], values, x, 1.5) == pytest.approx(6.0)
    assert bilinear([0.1], [0.5], [[3.0]], 9.0, -9.0) == 3.0


@pytest.mark.parametrize("index_1, index_2, values", [
    ([0.0, 3.0, 1.0], INDEX_2, VALUES),
    ([0.0, 1.0, 1.0], INDEX_2, VALUES),
    (INDEX_1, [4.0, 2.0, 0.5, 0.0], VALUES),
    ([], INDEX_2, VALUES),
    ([0.0, np.nan, 3.0], INDEX_2, VALUES),
    (INDEX_1, INDEX_2, [row[:3] for row in VALUES]),
    (INDEX_1, INDEX_2, VALUES[:2]),
    (INDEX_1, INDEX_2, np.array(VALUES).T),
    (INDEX_1, INDEX_2, np.ravel(VALUES)),
    (INDEX_1, INDEX_2, [VALUES[0], [1.0, np.nan, 2.0, 3.0], VALUES[2]]),
])
def test_bad_tables_fail(index_1, index_2, values):
    with pytest.raises(ValueError):
        bilinear(index_1, index_2, values, 1.0, 1.0)


def test_nan_lookup_point_fails():
    with pytest.raises(ValueError):
        lookup(np.nan, 1.0)


def test_midpoints():
    assert midpoints(INDEX_1) == [0.5, 2.0]
    assert midpoints(INDEX_2) == [0.25, 1.25, 3.0]
    assert midpoints([0.2]) == []
    with pytest.raises(ValueError):
        midpoints([])
    with pytest.raises(ValueError):
        midpoints([1.0, 0.5])


# probe at (2, 1) reads 21.5 from the table against 20.8 direct, an error of 0.7
EXACT_PROBE = [(2.0, 1.0, surface(2.0, 1.0))]


def split(probes, rel_tol, abs_tol):
    return split_intervals(INDEX_1, INDEX_2, VALUES, probes, rel_tol, abs_tol)


def test_absolute_tolerance():
    assert split(EXACT_PROBE, 0.0, 0.7 - 1e-6) == ({1}, {1})
    assert split(EXACT_PROBE, 0.0, 0.7 + 1e-6) == (set(), set())


def test_relative_tolerance():
    ratio = 0.7 / 20.8
    assert split(EXACT_PROBE, ratio - 1e-6, 0.0) == ({1}, {1})
    assert split(EXACT_PROBE, ratio + 1e-6, 0.0) == (set(), set())


def test_looser_tolerance_wins():
    assert split(EXACT_PROBE, 0.0, 1.0) == (set(), set())
    assert split(EXACT_PROBE, 1.0, 0.0) == (set(), set())
    assert split(EXACT_PROBE, 0.01, 0.5) == ({1}, {1})


def test_probes_in_both_axes():
    probes = [
        # on the y = 2 grid line, so only axis 1 can split, error 0.7 * 0.25
        (0.5, 2.0, surface(0.5, 2.0)),
        # on the x = 1 grid line, direct run bends away in y
        (1.0, 3.0, surface(1.0, 3.0) + 0.5),
        # inside both, error 0.7
        (2.0, 0.25, surface(2.0, 0.25)),
        # on grid lines of both axes and close enough anyway
        (1.0, 0.5, surface(1.0, 0.5)),
    ]
    assert split(probes, 0.0, 0.1) == ({0, 1}, {0, 2})
    assert split(probes, 0.0, 0.2) == ({1}, {0, 2})
    assert split(probes, 0.0, 0.6) == ({1}, {0})
    assert split(probes, 0.0, 1.0) == (set(), set())


def test_bad_probes_fail():
    with pytest.raises(ValueError, match="outside"):
        split([(3.5, 1.0, 10.0)], 0.0, 0.1)
    with pytest.raises(ValueError, match="outside"):
        split([(1.0, -0.1, 10.0)], 0.0, 0.1)
    with pytest.raises(ValueError, match="NaN"):
        split([(2.0, 1.0, np.nan)], 0.0, 0.1)
    with pytest.raises(ValueError, match="abs_tol"):
        split(EXACT_PROBE, 0.0, -0.1)
    with pytest.raises(ValueError, match="rel_tol"):
        split(EXACT_PROBE, np.nan, 0.1)


def test_refine_index():
    assert refine_index(INDEX_1, {1}) == [0.0, 1.0, 2.0, 3.0]
    assert refine_index(INDEX_1, {0, 1}) == [0.0, 0.5, 1.0, 2.0, 3.0]
    assert refine_index(INDEX_2, {2, 0}) == [0.0, 0.25, 0.5, 2.0, 3.0, 4.0]
    assert refine_index(INDEX_2, set()) == INDEX_2
    with pytest.raises(ValueError):
        refine_index(INDEX_1, {2})
    with pytest.raises(ValueError):
        refine_index(INDEX_1, {-1})
    with pytest.raises(ValueError):
        refine_index([3.0, 1.0], {0})
