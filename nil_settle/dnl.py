import math
import numbers
from dataclasses import dataclass
from statistics import NormalDist

import numpy as np

SEED = 1
SCHEMES = {"conventional": 1, "dual": 2}

# Values per transition array in one block of samples
BLOCK_VALUES = 1 << 22


@dataclass(frozen=True)
class DnlResult:
    scheme: str
    samples: int
    seed: int
    sigma_lsb: float
    three_sigma_lsb: float
    upper_three_sigma_lsb: float
    three_sigma_cdac_lsb: float
    transition: str
    normalised: bool = False


# INPUT CHECKS
def whole(value):
    return isinstance(value, numbers.Integral) and not isinstance(value, bool)


def check(N, Nc, scheme, sigma_unit, samples):
    if not whole(N) or N < 1:
        raise ValueError(f"N must be a positive whole number, got {N!r}")
    if not whole(Nc) or Nc < 1:
        raise ValueError(f"Nc must be a positive whole number, got {Nc!r}")
    if Nc > N:
        raise ValueError(f"Nc = {Nc} exceeds N = {N}")
    if not isinstance(scheme, str) or scheme not in SCHEMES:
        raise ValueError(f"unknown scheme {scheme!r}, expected one of {', '.join(SCHEMES)}")
    real = isinstance(sigma_unit, numbers.Real) and not isinstance(sigma_unit, bool)
    if not real or not 0 < sigma_unit < 1:
        raise ValueError(f"sigma_unit must lie in (0, 1), got {sigma_unit!r}")
    if not whole(samples) or samples < 2:
        raise ValueError(f"samples must be a whole number of at least 2, got {samples!r}")


# TRANSITIONS
# A cross step inside a resistive segment is linear in its position r, so its
# variance, and the sample variance too, is a convex quadratic in r. Only the
# two ends of each segment can hold the worst, and only they are computed.
def segment_ends(M):
    return sorted({0, (1 << M) - 2})


def pairs(scheme):
    if scheme == "conventional":
        return [(0, 0)]
    return [(0, 0), (1, 1), (0, 1), (1, 0)]


def labels(scheme, Nc, M):
    codes = 1 << Nc
    found = []
    for low, high in pairs(scheme):
        low_dac = "" if scheme == "conventional" else f"DAC{low + 1} "
        high_dac = "" if scheme == "conventional" else f"DAC{high + 1} "
        found += [f"{scheme}, {low_dac}code {c} to {high_dac}code {c + 1}" for c in range(codes - 1)]
        if M and low == high:
            found.append(f"{scheme}, {low_dac}resistive step")
        elif M:
            found += [f"{scheme}, {low_dac}code {c} to {high_dac}code {c}, resistive step {r}"
                      for c in range(codes) for r in segment_ends(M)]
    return found


def block_dnl(units, scheme, Nc, M):
    """DNL of every transition that can be the worst, in converter LSBs, one row per sample."""
    scale = 1 << M

    # Unit 0 is the terminating unit, and bit k owns units 2^k to 2^(k+1) - 1
    starts = [0] + [1 << k for k in range(Nc)]
    parts = np.add.reduceat(units, starts, axis=2)
    term = parts[:, :, 0]
    code_bits = ((np.arange(1 << Nc)[:, None] >> np.arange(Nc)) & 1).astype(float)
    totals = parts[:, :, 1:] @ code_bits.T

    columns = []
    steps = np.array(segment_ends(M))
    for low, high in pairs(scheme):
        boundary = scale * (totals[:, high, 1:] - totals[:, low, :-1]) - (scale - 1) * term[:, low, None]
        columns.append(boundary - 1)
        if M and low == high:
            columns.append(term[:, low, None] - 1)
        elif M:
            capacitive = scale * (totals[:, high] - totals[:, low])
            resistive = (steps + 1) * term[:, high, None] - steps * term[:, low, None] - 1
            step = capacitive[:, :, None] + resistive[:, None, :]
            columns.append(step.reshape(len(units), -1))
    return np.concatenate(columns, axis=1)


# CONFIDENCE BOUND
def chi_square_quantile(probability, degrees):
    # Wilson-Hilferty approximation, used because scipy is not installed; at
    # 20,000 samples its error is far below the Monte Carlo error itself.
    z = NormalDist().inv_cdf(probability)
    h = 2 / (9 * degrees)
    return degrees * (1 - h + z * math.sqrt(h)) ** 3


# MONTE CARLO
def worst_case_dnl(N, Nc, scheme, sigma_unit, samples=20000, seed=SEED, normalised=False):
    """With normalised, each DAC's thresholds are taken against its own drawn total,
    as in a DAC that samples the input on the same array; the paper's model is not."""
    check(N, Nc, scheme, sigma_unit, samples)
    M = N - Nc
    names = labels(scheme, Nc, M)
    dacs = SCHEMES[scheme]
    block = max(1, min(samples, BLOCK_VALUES // len(names)))
    rng = np.random.default_rng(seed)

    # DNL is centred on zero, so plain sums of squares lose no precision
    total = np.zeros(len(names))
    square_total = np.zeros(len(names))
    for start in range(0, samples, block):
        count = min(block, samples - start)
        units = 1 + sigma_unit * rng.standard_normal((count, dacs, 1 << Nc))
        if normalised:
            units *= (1 << Nc) / units.sum(axis=2, keepdims=True)
        dnl = block_dnl(units, scheme, Nc, M)
        total += dnl.sum(axis=0)
        square_total += np.square(dnl).sum(axis=0)

    variance = np.maximum(square_total - total**2 / samples, 0) / (samples - 1)
    worst = int(np.argmax(variance))
    sigma = math.sqrt(variance[worst])
    upper = math.sqrt((samples - 1) / chi_square_quantile(0.05, samples - 1))
    return DnlResult(
        scheme=scheme,
        samples=samples,
        seed=seed,
        sigma_lsb=sigma,
        three_sigma_lsb=3 * sigma,
        upper_three_sigma_lsb=3 * sigma * upper,
        three_sigma_cdac_lsb=3 * sigma / (1 << M),
        transition=names[worst],
        normalised=normalised,
    )
