# Trigger skew across an array

import math

import numpy as np


def expected_range(pixels, points=4001):
    """Expected range of N standard normal samples, in sigma (d2 of N)."""
    if int(pixels) != pixels or pixels < 2:
        raise ValueError("the range needs at least 2 pixels")
    x = np.linspace(-9, 9, points)
    below = 0.5 * (1 + np.vectorize(math.erf)(x / math.sqrt(2)))
    outside = 1 - below ** pixels - (1 - below) ** pixels
    return float(np.trapezoid(outside, x))


def within_die(sigma, pixels):
    """Expected spread of the trigger delay over N pixels of one die."""
    if not math.isfinite(sigma) or sigma < 0:
        raise ValueError("sigma must be finite and not negative")
    return sigma * expected_range(pixels)


def die_to_die(delays):
    """Spread of the trigger delay between corners, {corner: delay}."""
    values = [float(value) for value in dict(delays).values()]
    if len(values) < 2 or not all(math.isfinite(value) and value >= 0 for value in values):
        raise ValueError("the corner spread needs at least two finite delays")
    slowest = max(delays, key=delays.get)
    fastest = min(delays, key=delays.get)
    return delays[slowest] - delays[fastest], slowest, fastest
