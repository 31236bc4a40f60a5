import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from spectrum import SpectrumError, flicker_coefficient, integrated_power, white_floor  # noqa: E402

WHITE = 20e-9
FLICKER = 4e-12


def sweep(start=10.0, stop=10e6):
    return np.logspace(np.log10(start), np.log10(stop), 20 * int(round(np.log10(stop / start))) + 1)


def density(start=10.0, stop=10e6, white=WHITE, flicker=FLICKER, exponent=1.0):
    freq = sweep(start, stop)
    return freq, np.sqrt(white ** 2 + flicker / freq * (freq / 1e3) ** (1 - exponent))


def test_known_spectrum():
    freq, values = density()
    white = white_floor(freq, values)
    assert white == pytest.approx(WHITE, rel=0.01, abs=0)
    assert flicker_coefficient(freq, values, white) == pytest.approx(FLICKER, rel=0.02, abs=0)


@pytest.mark.parametrize("exponent", [1.16, 0.9])
def test_power_of_a_steeper_or_flatter_spectrum(exponent):
    # flicker_k / f must carry the band's excess power. for an excess of
    # FLICKER (f / 1 kHz)^(1 - a) / f that power from f1 to f2 is
    # FLICKER 1 kHz^(a - 1) (f1^(1 - a) - f2^(1 - a)) / (a - 1)
    freq, values = density(exponent=exponent)
    low, high = 30.0, 2e3
    power = FLICKER * 1e3 ** (exponent - 1) * (low ** (1 - exponent) - high ** (1 - exponent)) \
        / (exponent - 1)
    assert flicker_coefficient(freq, values, WHITE) == pytest.approx(power / np.log(high / low),
                                                                      rel=1e-4, abs=0)


def test_figure_does_not_move_with_the_grid():
    coarse = flicker_coefficient(*density(exponent=1.16), WHITE)
    fine = flicker_coefficient(*density(start=7.0, exponent=1.16), WHITE)
    assert fine == pytest.approx(coarse, rel=1e-4, abs=0)


def test_sweep_that_stops_short():
    freq, values = density(stop=100e3)
    with pytest.raises(SpectrumError, match="not the whole band"):
        white_floor(freq, values)


def test_sweep_that_starts_late():
    freq, values = density(start=100.0)
    assert white_floor(freq, values) == pytest.approx(WHITE, rel=0.01, abs=0)
    with pytest.raises(SpectrumError, match="covers 100 to 1e.07 Hz, not the whole band from 30"):
        flicker_coefficient(freq, values, WHITE)


def test_sparse_sweep():
    freq = np.array([10.0, 20.0, 100.0, 5e3, 1e6, 1e7])
    with pytest.raises(SpectrumError, match="fewer than 3 points from 30 to 2e.03"):
        flicker_coefficient(freq, np.sqrt(WHITE ** 2 + FLICKER / freq), WHITE)


def test_floor_that_is_not_flat():
    freq, values = density(flicker=1e-8)
    with pytest.raises(SpectrumError, match="not a white floor"):
        white_floor(freq, values)


@pytest.mark.parametrize("change, message", [
    (lambda f, v: (f, np.where(f > 2e6, np.nan, v)), "nan"),
    (lambda f, v: (f[::-1], v[::-1]), "increasing"),
    (lambda f, v: (f, -v), "positive"),
    (lambda f, v: (f, v[:-1]), "equal vectors"),
])
def test_garbled_input(change, message):
    freq, values = change(*density())
    with pytest.raises(SpectrumError, match=message):
        white_floor(freq, values)
    with pytest.raises(SpectrumError, match=message):
        flicker_coefficient(freq, values, WHITE)


# integrated power

def low_pass(poles, corner=10e6, stop=1e9):
    freq = np.logspace(2, np.log10(stop), 20 * int(round(np.log10(stop / 100))) + 1)
    return freq, 1.0 / np.sqrt(1 + (freq / corner) ** (2 * poles))


def test_power_of_one_pole():
    assert integrated_power(*low_pass(1)) == pytest.approx(np.pi / 2 * 10e6, rel=0.002)


def test_power_of_two_poles():
    # maximally flat, whose noise bandwidth is pi / (2 sqrt 2) times its corner
    assert integrated_power(*low_pass(2)) == pytest.approx(np.pi / (2 * np.sqrt(2)) * 10e6,
                                                           rel=0.002)


def test_power_scales_with_density():
    freq, values = low_pass(1)
    assert integrated_power(freq, 2 * values) == pytest.approx(4 * integrated_power(freq, values))


def test_power_of_a_sweep_that_stops_short():
    with pytest.raises(SpectrumError, match="end of the sweep"):
        integrated_power(*low_pass(1, stop=100e6))


def test_power_that_does_not_converge():
    freq, values = low_pass(1)
    with pytest.raises(SpectrumError, match="does not converge"):
        integrated_power(freq, values * np.sqrt(freq))


@pytest.mark.parametrize("change, message", [
    (lambda f, v: (f, np.where(f > 2e6, np.nan, v)), "nan"),
    (lambda f, v: (f[::-1], v[::-1]), "increasing"),
    (lambda f, v: (f, np.where(f > 2e6, 0.0, v)), "positive"),
    (lambda f, v: (f, v[:-1]), "equal vectors"),
])
def test_power_of_garbled_input(change, message):
    with pytest.raises(SpectrumError, match=message):
        integrated_power(*change(*low_pass(1)))
