# Afterpulsing against the hold-off

import numpy as np

# Published point for a cascoded pixel with active recharge: 0.08% at 8 ns of
# dead time and 4.4 V of excess bias. Lindner, Time-resolved Single-photon
# Detector Arrays for High Resolution Near-infrared Optical Tomography,
# section 2.5.3 (Figure 2.12).
REFERENCE_PROBABILITY = 0.08e-2
REFERENCE_DEAD_TIME = 8e-9
REFERENCE_EXCESS_BIAS = 4.4

# Trap lifetimes to bracket the estimate. The references give no lifetime for
# this SPAD, so the tables carry one column for each.
LIFETIMES = (5e-9, 10e-9, 20e-9)


def _positive(name, value):
    value = np.asarray(value, dtype=float)
    if not np.all(np.isfinite(value)) or np.any(value <= 0):
        raise ValueError(f"{name} must be finite and above 0")
    return value


def probability(dead_time, lifetime, excess_bias,
                reference_probability=REFERENCE_PROBABILITY,
                reference_dead_time=REFERENCE_DEAD_TIME,
                reference_excess_bias=REFERENCE_EXCESS_BIAS):
    """Afterpulsing probability of one trap level, an estimate.

    Carriers trapped during the avalanche are released at the rate 1/lifetime.
    A carrier released while the SPAD is held below breakdown is lost, and
    one released after the re-arm fires it with a probability that grows
    about in proportion to the excess bias at these low biases. The share
    released after the dead time T is exp(-T / lifetime), so

        P(T, V) = P_ref (V / V_ref) exp(-(T - T_ref) / lifetime)

    anchored at the published point. The trapped charge is taken equal to
    the reference pixel's, which the anode's smaller swing makes pessimistic.
    """
    dead_time = _positive("dead time", dead_time)
    lifetime = _positive("lifetime", lifetime)
    excess_bias = _positive("excess bias", excess_bias)
    reference = _positive("reference probability", reference_probability)
    if np.any(reference >= 1):
        raise ValueError("reference probability must lie below 1")
    scale = excess_bias / _positive("reference excess bias", reference_excess_bias)
    decay = np.exp(-(dead_time - _positive("reference dead time", reference_dead_time)) / lifetime)
    return np.minimum(reference * scale * decay, 1.0)


def count_excess(probability_value):
    """Counts per photon count added by afterpulses that start their own cycles.

    Each count can trigger an afterpulse, which can trigger another, so the
    counts grow by 1 / (1 - P) - 1 = P / (1 - P).
    """
    value = np.asarray(probability_value, dtype=float)
    if not np.all(np.isfinite(value)) or np.any(value < 0) or np.any(value >= 1):
        raise ValueError("afterpulsing probability must lie in [0, 1)")
    return value / (1 - value)
