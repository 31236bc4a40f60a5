"""White floor and 1/f coefficient of a noise density, S(f) = white^2 + flicker_k / f."""

import numpy as np

WHITE_BAND = (0.5e6, 5e6)
# 1/f from 30 Hz, not a fitted exponent, so the model's parameters and their readers stay unchanged
FLICKER_BAND = (30.0, 2e3)
FLATNESS = 1.05
MIN_POINTS = 3


class SpectrumError(ValueError):
    pass


def _spectrum(freq, density):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise SpectrumError("freq and density must be equal vectors of two or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise SpectrumError("nan or inf in the spectrum")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise SpectrumError("frequencies must be positive and increasing")
    if np.any(density <= 0):
        raise SpectrumError("the density must be positive")
    return freq, density


def _band(freq, density, band):
    freq, density = _spectrum(freq, density)
    low, high = band
    if freq[0] > low or freq[-1] < high:
        raise SpectrumError(f"the sweep covers {freq[0]:.3g} to {freq[-1]:.3g} Hz, "
                            f"not the whole band from {low:.3g} to {high:.3g} Hz")
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < MIN_POINTS:
        raise SpectrumError(f"fewer than {MIN_POINTS} points from {low:.3g} to {high:.3g} Hz "
                            f"(the sweep covers {freq[0]:.3g} to {freq[-1]:.3g} Hz)")
    return freq[inside], density[inside]


def white_floor(freq, density, band=WHITE_BAND, flatness=FLATNESS):
    """Rms of the density over band, which must be flat within flatness (max/min)."""
    if band[0] < 100e3:
        raise SpectrumError(f"a white band from {band[0]:.3g} Hz reaches into the 1/f region")
    _, values = _band(freq, density, band)
    spread = values.max() / values.min()
    if spread > flatness:
        raise SpectrumError(f"the density changes {spread:.3f} times from {band[0]:.3g} to "
                            f"{band[1]:.3g} Hz, which is not a white floor")
    return float(np.sqrt(np.mean(values ** 2)))


def flicker_coefficient(freq, density, white, band=FLICKER_BAND):
    """flicker_k of S(f) = white^2 + flicker_k / f, in the square of the density's unit times Hz.

    flicker_k / f is given the power of the density's excess over the white
    floor across band, which makes flicker_k the mean of f (S - white^2) over
    log f.  The loop model uses the 1/f term for the band's noise power alone,
    and a fit to the shape of a spectrum that falls faster than 1/f leaves
    part of that power out.
    """
    _band(freq, density, band)
    freq, density = _spectrum(freq, density)
    if not (np.isfinite(white) and white >= 0):
        raise SpectrumError(f"white floor {white!r} is not a non-negative number")

    # the band's own ends are interpolated, so that the figure does not move with the sweep's grid
    log_freq = np.log(freq)
    ends = np.log(band)
    inside = (log_freq > ends[0]) & (log_freq < ends[1])
    grid = np.concatenate(([ends[0]], log_freq[inside], [ends[1]]))
    excess = np.interp(grid, log_freq, freq * (density ** 2 - white ** 2))
    flicker = float(np.sum(0.5 * (excess[1:] + excess[:-1]) * np.diff(grid)) / (ends[1] - ends[0]))
    if not flicker > 0:
        raise SpectrumError(f"no 1/f excess over the white floor from {band[0]:.3g} to "
                            f"{band[1]:.3g} Hz")
    return flicker


def integrated_power(freq, density, tail_limit=0.05):
    """Integral of density^2 from 0 Hz, for a density that falls at high frequency.

    Each interval is integrated as a power law between its end points.  Below
    the first point the density is taken as flat, and beyond the last as
    following the last interval's power law, whose share of the whole must
    stay below tail_limit.
    """
    freq, density = _spectrum(freq, density)

    power = density ** 2
    ratio = freq[1:] / freq[:-1]
    exponent = np.log(power[1:] / power[:-1]) / np.log(ratio)
    # an exponent of -1 is the logarithmic case of the power law
    flat = np.abs(exponent + 1) < 1e-9
    growth = np.where(flat, 1.0, exponent + 1)
    intervals = np.where(flat, power[:-1] * freq[:-1] * np.log(ratio),
                         power[:-1] * freq[:-1] * (ratio ** growth - 1) / growth)
    body = power[0] * freq[0] + intervals.sum()
    if not exponent[-1] < -1:
        raise SpectrumError(f"the density falls as f^{exponent[-1] / 2:.2f} at {freq[-1]:.3g} Hz, "
                            "the end of the sweep, so its power does not converge")
    tail = power[-1] * freq[-1] / (-1 - exponent[-1])
    if tail > tail_limit * (body + tail):
        raise SpectrumError(f"{tail / (body + tail):.1%} of the power lies beyond {freq[-1]:.3g} Hz, "
                            "the end of the sweep")
    return float(body + tail)
