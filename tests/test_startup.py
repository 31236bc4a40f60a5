import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

from startup_post import start_time  # noqa: E402

VDD = 1.8


def waves(settle_first=12e-6, settle_second=20e-6, toggle_from=5e-6, stop=50e-6):
    time = np.linspace(0.0, stop, 50001)
    supply = np.minimum(time / 10e-6, 1.0) * VDD
    first = np.where(time < settle_first, 0.3, 0.9)
    second = np.where(time < settle_second, 1.3, 0.92)
    bit = np.where((time >= toggle_from) & (np.floor(time / 1e-6) % 2 == 1), VDD, 0.0)
    clk = np.where(np.floor(time / 0.5e-6) % 2 == 0, VDD, 0.0)
    # a glitch at every clock edge, which the end-of-phase reading must ignore
    glitch = np.where(np.abs(time / 0.5e-6 - np.round(time / 0.5e-6)) < 0.002, 0.2, 0.0)
    return time, supply, clk, bit, [first + glitch, second - glitch]


def test_later_common_mode_sets_the_time():
    time, supply, clk, bit, modes = waves()
    assert start_time(time, supply, clk, bit, modes, VDD) == pytest.approx(11.495e-6, abs=5e-9)


def test_order_of_common_modes_does_not_matter():
    time, supply, clk, bit, modes = waves(settle_first=25e-6, settle_second=14e-6)
    assert start_time(time, supply, clk, bit, modes[::-1], VDD) == pytest.approx(16.495e-6, abs=5e-9)
    assert start_time(time, supply, clk, bit, modes, VDD) == pytest.approx(16.495e-6, abs=5e-9)


def test_late_toggling_sets_the_time():
    time, supply, clk, bit, modes = waves(settle_first=10e-6, settle_second=10e-6, toggle_from=30e-6)
    assert start_time(time, supply, clk, bit, modes, VDD) == pytest.approx(22e-6, abs=2e-9)


def test_common_mode_outside_at_the_end_fails():
    time, supply, clk, bit, modes = waves(settle_second=49.999e-6)
    with pytest.raises(ValueError):
        start_time(time, supply, clk, bit, modes, VDD)


def test_stuck_bit_fails():
    time, supply, clk, _, modes = waves()
    with pytest.raises(ValueError):
        start_time(time, supply, clk, np.zeros_like(time), modes, VDD)


def test_supply_short_of_ninety_percent_fails():
    time, supply, clk, bit, modes = waves()
    with pytest.raises(ValueError):
        start_time(time, supply * 0.85, clk, bit, modes, VDD)
