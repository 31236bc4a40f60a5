import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from spectrum import SpectrumError, flicker_coefficient, white_floor  # noqa: E402

WHITE = 20e-9
FLICKER = 4e-12


def density(stop=10e6, white=WHITE, flicker=FLICKER):
    freq = np.logspace(2, np.log10(stop), 20 * int(round(np.log10(stop / 100))) + 1)
    return freq, np.sqrt(white ** 2 + flicker / freq)


def test_known_spectrum():
    freq, values = density()
    white = white_floor(freq, values)
    assert white == pytest.approx(WHITE, rel=0.01)
    assert flicker_coefficient(freq, values, white) == pytest.approx(FLICKER, rel=0.02)


def test_sweep_that_stops_short():
    freq, values = density(stop=100e3)
    with pytest.raises(SpectrumError, match="fewer than"):
        white_floor(freq, values)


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
