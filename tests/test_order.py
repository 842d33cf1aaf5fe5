# Order statistics and rank choice

import math

import numpy as np
import pytest
from scipy import stats

from bowtreesizer import order, ranks

LEAVES = 256
SIGMA = 0.0217


def boundary_offset(rank_fraction, delta, side):
    """Offset that puts one end of the pair exactly on a rank boundary."""
    z = stats.norm.ppf(rank_fraction)
    return SIGMA * z - side * delta / 2


@pytest.mark.parametrize("nudge, expected", [(1e-6, 1), (-1e-6, None)])
def test_rank_m_at_its_lower_end(nudge, expected):
    delta = 0.06
    offset = boundary_offset(1 / LEAVES, delta, -1) + nudge
    print(f"offset {1e3 * offset:.4f} mV puts F(x1) at 1/N {'+' if nudge > 0 else '-'} a little")
    if expected is None:
        with pytest.raises(order.RankError, match="below 1"):
            order.ranks(LEAVES, delta, offset, SIGMA)
    else:
        assert order.ranks(LEAVES, delta, offset, SIGMA)[0] == expected


def test_rank_n_at_its_upper_end():
    m, n = order.ranks(LEAVES, 0.2, 0.1, SIGMA)
    print(f"x2 far in the tail gives n = {n}")
    assert n == LEAVES
    order.check_ranks(1, LEAVES, LEAVES)
    with pytest.raises(order.RankError, match="above 256"):
        order.check_ranks(1, LEAVES + 1, LEAVES)


@pytest.mark.parametrize("m, n", [(5, 5), (6, 5)])
def test_rank_m_not_below_n(m, n):
    with pytest.raises(order.RankError, match="not below"):
        order.check_ranks(m, n, LEAVES)


def test_ranks_just_inside_a_boundary_of_n():
    delta = 0.05
    fraction = 200 / LEAVES
    for nudge, expected in ((1e-6, 200), (-1e-6, 199)):
        offset = boundary_offset(fraction, delta, 1) + nudge
        n = order.ranks(LEAVES, delta, offset, SIGMA)[1]
        print(f"F(x2) at 200/256 {'+' if nudge > 0 else '-'} a little: n = {n}")
        assert n == expected


@pytest.mark.parametrize("rank", [1, 2, 128, 224, 256])
def test_mean_of_f_at_an_order_statistic(rank):
    u, z, weights = order._lower_nodes(rank, LEAVES, 4000)
    mean = float(0.5 * np.sum(weights * u))
    print(f"rank {rank}: E[F] = {mean:.6f}, k / (N + 1) = {rank / (LEAVES + 1):.6f}")
    assert mean == pytest.approx(rank / (LEAVES + 1), rel=1e-6)


def test_expected_shift_of_the_median_is_zero_and_symmetric():
    assert order.expected_shift(128, 255, SIGMA) == pytest.approx(0, abs=1e-9)
    assert order.expected_shift(2, LEAVES, SIGMA) == pytest.approx(
        -order.expected_shift(LEAVES - 1, LEAVES, SIGMA), rel=1e-6)


def test_delta_law_is_a_distribution():
    assert order.delta_cdf(0.0, 2, 224, LEAVES, SIGMA) < 1e-6
    assert order.delta_cdf(0.3, 2, 224, LEAVES, SIGMA) > 1 - 1e-6
    low = order.delta_quantile(0.05, 2, 224, LEAVES, SIGMA)
    high = order.delta_quantile(0.95, 2, 224, LEAVES, SIGMA)
    print(f"ranks (2, 224): one-sided 95% bounds {1e3 * low:.2f} and {1e3 * high:.2f} mV")
    assert low < high


def test_brute_force_agrees_with_the_analytic_law():
    populations = 100_000
    checks = ranks.brute_force(2, 224, LEAVES, SIGMA, populations, seed=7001)
    for check in checks:
        print(f"{check['what']}: drawn {check['drawn']:.6g}, analytic {check['analytic']:.6g}, "
              f"standard error {check['standard_error']:.3g}, {check['deviations']:.2f} errors")
    assert all(check["deviations"] < 4 for check in checks)


def test_brute_force_sees_a_wrong_rank():
    checks = ranks.brute_force(2, 224, LEAVES, SIGMA, 100_000, seed=7001)
    low, high = order.draw_pairs(3, 224, LEAVES, 100_000, seed=7001)
    drawn = float(stats.norm.cdf(low).mean())
    error = checks[0]["standard_error"]
    print(f"rank 3 drawn {drawn:.6f} against rank 2 analytic {checks[0]['analytic']:.6f}")
    assert abs(drawn - checks[0]["analytic"]) / error > 4


@pytest.mark.parametrize("delta", [0.5 * SIGMA, SIGMA, 3 * SIGMA])
def test_density_of_a_pair_of_two_by_hand(delta):
    # Ranks 1 and 2 of two leaves differ by sigma |Z1 - Z2|, a half-normal of scale sigma sqrt(2)
    expected = math.exp(-delta ** 2 / (4 * SIGMA ** 2)) / (SIGMA * math.sqrt(math.pi))
    density = order.delta_density(delta, 1, 2, 2, SIGMA)
    print(f"density at {1e3 * delta:.2f} mV: {density:.6g} per V, by hand {expected:.6g} per V")
    assert density == pytest.approx(expected, rel=1e-3)


def test_brute_force_sees_a_wrong_quantile():
    checks = ranks.brute_force(2, 224, LEAVES, SIGMA, 100_000, seed=7001)
    low, high = order.draw_pairs(2, 200, LEAVES, 100_000, seed=7001)
    drawn = float(np.quantile(SIGMA * (high - low), 0.5))
    median = next(check for check in checks if check["what"] == "Delta-Vth quantile 0.5")
    deviations = abs(drawn - median["analytic"]) / median["standard_error"]
    print(f"median Delta-Vth of ranks (2, 200) {1e3 * drawn:.3f} mV against (2, 224) analytic "
          f"{1e3 * median['analytic']:.3f} mV, {deviations:.1f} standard errors")
    assert deviations > 4


def test_selection_count_by_hand():
    # rank 2 takes one pass from the minimum, rank 224 four passes from the maximum
    assert order.selection_conversions(LEAVES, 2, 224) == (256 + 246 + 236 + 226 + 216, 5)
    assert order.selection_conversions_from_minimum(LEAVES, 224) == (23 * 256 - 10 * 253, 23)


def test_trimmed_residual_by_hand():
    temps = list(range(0, 101, 5))
    assert ranks.trimmed_residual(temps, [1 + 0.01 * t for t in temps]) == pytest.approx(0, abs=1e-12)
    # a ratio of T squared reads T squared over 100, which misses by 25 degC at 50 degC
    assert ranks.trimmed_residual(temps, [t * t for t in temps]) == pytest.approx(25)


def test_trimmed_residual_needs_both_trim_points():
    with pytest.raises(ranks.RankStudyError, match="not simulated"):
        ranks.trimmed_residual([5, 50, 100], [1, 2, 3])


@pytest.mark.parametrize("swap", [False, True])
def test_least_residual_in_both_orders(swap):
    first = {"delta": 0.08, "offset": -0.01, "residual": 0.4}
    second = {"delta": 0.07, "offset": -0.02, "residual": 0.3}
    candidates = [second, first] if swap else [first, second]
    assert ranks.least_residual(candidates) is second


@pytest.mark.parametrize("swap", [False, True])
def test_least_residual_tie_goes_to_the_smaller_delta(swap):
    first = {"delta": 0.08, "offset": -0.01, "residual": 0.3}
    second = {"delta": 0.07, "offset": -0.02, "residual": 0.3}
    candidates = [second, first] if swap else [first, second]
    assert ranks.least_residual(candidates) is second


def test_least_residual_of_nothing_fails():
    with pytest.raises(ranks.RankStudyError):
        ranks.least_residual([])


def test_junction_interpolation_is_exact_at_a_known_point():
    junction = {0: (1e-16, 1e-17), 100: (1e-12, 1e-13)}
    value = ranks.junction_current(junction, [100], 2.0, 20.0)[0]
    assert value == pytest.approx(2e-12 + 2e-12)
    middle = ranks.junction_current(junction, [50], 1.0, 0.0)[0]
    assert 1e-16 < middle < 1e-12
    with pytest.raises(ranks.RankStudyError, match="outside"):
        ranks.junction_current(junction, [125], 1.0, 1.0)
