# Count loss against photon rate

import numpy as np


def _rates(photon_rate):
    rate = np.asarray(photon_rate, dtype=float)
    if not np.all(np.isfinite(rate)) or np.any(rate <= 0):
        raise ValueError("photon rate must be finite and above 0")
    return rate


def _intervals(**intervals):
    for name, value in intervals.items():
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"{name}: {value!r} must be finite and not negative")


def count_rate(photon_rate, blind, window=0.0, restart=0.0, from_photon=False):
    """Mean count rate of a pixel under Poisson photons, as a renewal process.

    A counted photon starts the cycle, and the pixel then passes through:

    - blind (onset to RCH rising): the SPAD is below breakdown and photons
      have no effect. This part is non-paralyzable.
    - window (RCH rising to OUT low): a photon is not counted and restarts
      the hold-off. This part is paralyzable.
    - armed: from OUT low the next photon is counted and starts its own
      cycle at once, also while RCH still runs, so the mean wait is 1/n.

    After a photon in the window the next window opens `restart` after RCH
    falls (this pixel, whose timer runs to its end), or `restart` after the
    photon with from_photon=True (the textbook paralyzable counter). With
    theta = 0 for from_photon, else 1:

        window part W = theta window exp(n window)
                        + (exp(n window) - 1) ((1 - theta) / n + restart)
        count rate  m = 1 / (1/n + blind + W)

    Limits: window = 0 gives n / (1 + n blind), and blind = restart = 0 with
    from_photon gives n exp(-n window).
    """
    n = _rates(photon_rate)
    _intervals(blind=blind, window=window, restart=restart)
    theta = 0.0 if from_photon else 1.0

    # window extended by restarts
    growth = np.expm1(n * window)
    window_part = theta * window * (1 + growth) + growth * ((1 - theta) / n + restart)

    return 1 / (1 / n + blind + window_part)


def pixel_count_rate(photon_rate, pixel):
    """Count rate of a model.Pixel at the given photon rates."""
    return count_rate(photon_rate, pixel.blind, pixel.window, pixel.restarted_holdoff)


def count_loss(photon_rate, pixel):
    """Share of the photons that are not counted."""
    n = _rates(photon_rate)
    return 1 - pixel_count_rate(n, pixel) / n


def non_paralyzable(photon_rate, dead_time):
    n = _rates(photon_rate)
    _intervals(dead_time=dead_time)
    return n / (1 + n * dead_time)


def paralyzable(photon_rate, dead_time):
    n = _rates(photon_rate)
    _intervals(dead_time=dead_time)
    return n * np.exp(-n * dead_time)


def clock_driven(detected_rate, readout_time):
    """Counts read from a one-bit pixel memory read every readout_time.

    Burri, Challenges and Solutions to Next-Generation Single-Photon Imagers,
    section 2.5.6, equation 2.7.
    """
    n = _rates(detected_rate)
    if not readout_time > 0:
        raise ValueError("readout time must be above 0")
    return -np.expm1(-n * readout_time) / readout_time


def event_driven(detected_rate, readout_time, pixels=1):
    """Counts of one of N pixels sharing an output line with a readout dead time.

    Burri, same thesis, section 2.5.6, equation 2.8.
    """
    n = _rates(detected_rate)
    if not readout_time > 0 or pixels < 1 or int(pixels) != pixels:
        raise ValueError("readout time must be above 0 and pixels a whole number from 1")
    return n / (1 + pixels * readout_time * n)
