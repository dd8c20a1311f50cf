# Pile-up of the first-photon histogram

import numpy as np


def _profile(times, profile):
    times = np.asarray(times, dtype=float)
    profile = np.asarray(profile, dtype=float)
    if times.ndim != 1 or times.shape != profile.shape or len(times) < 3:
        raise ValueError("times and profile must be equal 1-D arrays of at least 3 points")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(profile)):
        raise ValueError("times and profile must be finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError("times must rise")
    if np.any(profile < 0) or not np.any(profile > 0):
        raise ValueError("profile must not be negative and must hold some light")
    return times, profile / np.trapezoid(profile, times)


def _cumulative(times, density):
    steps = 0.5 * (density[1:] + density[:-1]) * np.diff(times)
    return np.concatenate(([0.0], np.cumsum(steps)))


def recorded(times, profile, mean_photons):
    """Density of the first detected photon of a pulse, per pulse.

    With a profile p(t) of unit area and a mean of mu detected photons per
    pulse, the first photon lands at t with mu p(t) exp(-mu P(t)), where
    P is the integral of p. The pixel must be armed at each pulse and must
    stay blind for the rest of it, so the dead time lies between the
    profile's width and the pulse period.
    """
    times, density = _profile(times, profile)
    if not np.isfinite(mean_photons) or mean_photons <= 0:
        raise ValueError("mean photons per pulse must be above 0")
    return mean_photons * density * np.exp(-mean_photons * _cumulative(times, density))


def mean_photons(detected_share):
    """Mean photons per pulse that give the share of pulses with a count."""
    share = float(detected_share)
    if not 0 < share < 1:
        raise ValueError("the share of pulses with a count must lie between 0 and 1")
    return -np.log1p(-share)


def mean_shift(times, profile, mu):
    """Recorded mean arrival time less the true one, negative towards early."""
    times, density = _profile(times, profile)
    first = recorded(times, density, mu)
    true_mean = np.trapezoid(times * density, times)
    return np.trapezoid(times * first, times) / np.trapezoid(first, times) - true_mean


def peak_error(times, profile, mu):
    """Relative error of the area-normalized histogram at the true peak."""
    times, density = _profile(times, profile)
    first = recorded(times, density, mu)
    first = first / np.trapezoid(first, times)
    peak = int(np.argmax(density))
    return first[peak] / density[peak] - 1


def diffuse_profile(times, width, decay):
    """Gaussian instrument response (sigma = width) convolved with an exponential decay."""
    times = np.asarray(times, dtype=float)
    if not width > 0 or not decay > 0:
        raise ValueError("width and decay must be above 0")
    step = times[1] - times[0]
    if not np.allclose(np.diff(times), step):
        raise ValueError("the profile needs evenly spaced times")
    offset = times - times[0]
    response = np.exp(-0.5 * ((offset - 4 * width) / width) ** 2)
    tail = np.exp(-offset / decay)
    return np.convolve(response, tail)[:len(times)] * step
