"""The offset model's equations.

Ryan and Calhoun, Minimizing Offset for Latching Voltage-Mode Sense
Amplifiers for Sub-threshold Operation: the offset of a latch-type
amplifier is the threshold difference of its input pair (section 2.1), to
which the cross-coupled NMOS add their own difference (section 2.2),
attenuated by the input common mode below VDD (equation 6). Independent
pairs add as root sum of squares (section 3, equation 8).
"""
import math


def pelgrom(area_coefficient, width, length):
    """Spread of one device: A / sqrt(W L), W and L in um."""
    return area_coefficient / math.sqrt(width * length)


def current_factor_sigma(factor_coefficient, dw, dl, width, length):
    """Relative current-factor spread of one device, from mobility, width and length (W, L, dw, dl in um)."""
    return math.sqrt(pelgrom(factor_coefficient, width, length) ** 2 + (dw / width) ** 2 + (dl / length) ** 2)


def pair_sigma(device_sigma):
    """Spread of the difference of two matched devices."""
    return math.sqrt(2.0) * device_sigma


def latch_attenuation(vdd_minus_vindc, slope):
    """Equation 6: the cross-coupled NMOS share is scaled by 10^(-(VDD - VINDC)/2S), S in V a decade."""
    return 10.0 ** (-vdd_minus_vindc / (2.0 * slope))


def offset_term(sensitivity, device_sigma):
    """Input-referred offset spread of one pair: its sensitivity times its pair spread."""
    return abs(sensitivity) * pair_sigma(device_sigma)


def root_sum(terms):
    """Equation 8: independent terms add in power."""
    return math.sqrt(sum(term * term for term in terms))


def normal_tail(x):
    """Probability that a standard normal variable exceeds x."""
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def read_failure_untrimmed(split, offset_sigma, noise_sigma):
    """A read fails when offset and noise together oppose the split by more than the split."""
    return normal_tail(split / math.sqrt(offset_sigma ** 2 + noise_sigma ** 2))


def read_failure_trimmed(split, step, noise_sigma, points=200):
    """After trim the residual offset is spread evenly over one step; noise is added to it.

    The failure probability is the mean over that step of the noise tail
    beyond the split less the residual.
    """
    if noise_sigma <= 0:
        raise ValueError("noise sigma must be positive")
    total = 0.0
    for k in range(points):
        residual = step * ((k + 0.5) / points - 0.5)
        total += normal_tail((split - residual) / noise_sigma)
    return total / points
