# Order statistics of the DUT population

import functools
import math

import numpy as np
from scipy import optimize, special, stats


class RankError(ValueError):
    pass


def ranks(leaves, delta, offset, sigma):
    """Ranks m and n of a pair of thresholds, eqs. 7-8 of the reference paper.

    delta is Delta-Vth and offset the pair's centre relative to the mean Vth, all in V.
    """
    if sigma <= 0 or delta <= 0:
        raise RankError(f"sigma {sigma} and delta {delta} must be positive")
    low = offset - delta / 2
    high = offset + delta / 2
    m = math.floor(leaves * stats.norm.cdf(low / sigma))
    n = math.floor(leaves * stats.norm.cdf(high / sigma))
    check_ranks(m, n, leaves, f" (Delta-Vth {1e3 * delta:.1f} mV, offset {1e3 * offset:.1f} mV)")
    return m, n


def check_ranks(m, n, leaves, context=""):
    if m < 1:
        raise RankError(f"rank m = {m} is below 1{context}")
    if n > leaves:
        raise RankError(f"rank n = {n} is above {leaves}{context}")
    if m >= n:
        raise RankError(f"rank m = {m} is not below rank n = {n}{context}")


def expected_shift(rank, leaves, sigma):
    """Mean threshold shift of the rank-th lowest of leaves normal devices."""
    if not 1 <= rank <= leaves:
        raise RankError(f"rank {rank} is outside 1 to {leaves}")
    return sigma * _mean_score(rank, leaves)


@functools.lru_cache(maxsize=4096)
def _mean_score(rank, leaves, points=4000):
    nodes, weights = _legendre(points)
    u = stats.beta.ppf(0.5 * (nodes + 1), rank, leaves - rank + 1)
    return float(0.5 * np.sum(weights * stats.norm.ppf(u)))


def rank_quantile(rank, leaves, sigma, probability):
    """Threshold shift below which the rank-th lowest device lies with this probability."""
    if not 1 <= rank <= leaves:
        raise RankError(f"rank {rank} is outside 1 to {leaves}")
    if not 0 < probability < 1:
        raise RankError(f"probability {probability} is outside (0, 1)")
    return sigma * float(stats.norm.ppf(stats.beta.ppf(probability, rank, leaves - rank + 1)))


def delta_cdf(delta, m, n, leaves, sigma, points=4000):
    """P(Vth(n) - Vth(m) <= delta) from the joint law of two order statistics.

    Given U(m) = u, the scaled excess (U(n) - u) / (1 - u) is Beta(n - m, leaves - n + 1),
    so one integral over the law of U(m) remains. It runs on Gauss-Legendre nodes in the
    probability of U(m), which keeps the nodes where the Beta density is.
    """
    check_ranks(m, n, leaves)
    u, z, weights = _lower_nodes(m, leaves, points)
    v = stats.norm.cdf(z + delta / sigma)
    scaled = np.clip((v - u) / (1 - u), 0.0, 1.0)
    conditional = special.betainc(n - m, leaves - n + 1, scaled)
    return float(0.5 * np.sum(weights * conditional))


@functools.lru_cache(maxsize=64)
def _lower_nodes(m, leaves, points):
    """Quadrature nodes in U(m), their normal scores and weights."""
    nodes, weights = _legendre(points)
    u = stats.beta.ppf(0.5 * (nodes + 1), m, leaves - m + 1)
    return u, stats.norm.ppf(u), weights


def delta_quantile(probability, m, n, leaves, sigma):
    """Delta-Vth below which the pair falls with the given probability."""
    if not 0 < probability < 1:
        raise RankError(f"probability {probability} is outside (0, 1)")
    high = sigma * 20
    return optimize.brentq(lambda d: delta_cdf(d, m, n, leaves, sigma) - probability,
                           0.0, high, xtol=1e-9)


def delta_density(delta, m, n, leaves, sigma, step=None):
    step = step or sigma * 1e-3
    return (delta_cdf(delta + step, m, n, leaves, sigma)
            - delta_cdf(delta - step, m, n, leaves, sigma)) / (2 * step)


@functools.lru_cache(maxsize=4)
def _legendre(points):
    """Gauss-Legendre nodes and weights, which take seconds to find at thousands of points."""
    return np.polynomial.legendre.leggauss(points)


def draw_pairs(m, n, leaves, populations, seed, chunk=10000):
    """Draw seeded populations and return the standard normal values at ranks m and n."""
    generator = np.random.default_rng(seed)
    low, high = [], []
    for start in range(0, populations, chunk):
        size = min(chunk, populations - start)
        sample = generator.standard_normal((size, leaves))
        sample.partition([m - 1, n - 1], axis=1)
        low.append(sample[:, m - 1].copy())
        high.append(sample[:, n - 1].copy())
    return np.concatenate(low), np.concatenate(high)


def selection_conversions(leaves, m, n, per_pass=10):
    """Conversions of a sort that fixes rank m from the minimum and rank n from the maximum.

    Every pass converts each DUT that is not yet fixed and fixes per_pass of them.
    """
    check_ranks(m, n, leaves)
    passes = math.ceil(m / per_pass) + math.ceil((leaves - n + 1) / per_pass)
    pool, conversions = leaves, 0
    for _ in range(passes):
        conversions += pool
        pool -= per_pass
    return conversions, passes


def selection_conversions_from_minimum(leaves, n, per_pass=10):
    """Conversions when both ranks are fixed from the minimum, for comparison."""
    passes = math.ceil(n / per_pass)
    return sum(leaves - per_pass * index for index in range(passes)), passes
