import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
import loop_dc_post  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 1e-6
EDGE = 1e-9
A0_DB = 66.0
A0 = 10 ** (A0_DB / 20)


def pulse_train(breakpoints, grid):
    times, values = zip(*breakpoints)
    return np.interp(grid, times, values)


def clocked_bits(levels, vdd=1.8, seed=1):
    """clk high in the first half of each period, bit driven from 10% to 90% of it."""
    clk, bit = [(0.0, 0.0)], [(0.0, 0.0)]
    for k, level in enumerate(levels):
        start = k * PERIOD
        clk += [(start + EDGE, vdd), (start + PERIOD / 2, vdd),
                (start + PERIOD / 2 + EDGE, 0.0), (start + PERIOD, 0.0)]
        bit += [(start + 0.1 * PERIOD, 0.0), (start + 0.1 * PERIOD + EDGE, level),
                (start + 0.9 * PERIOD, level), (start + 0.9 * PERIOD + EDGE, 0.0)]
    end = len(levels) * PERIOD
    extra = np.random.default_rng(seed).uniform(0.0, end, 20 * len(levels))
    grid = np.unique(np.concatenate([[t for t, _ in clk], [t for t, _ in bit], extra, [end]]))
    return grid, pulse_train(clk, grid), pulse_train(bit, grid)


def tanh_ota(saturation_pos, saturation_neg, samples=161, noise=0.0, seed=3):
    """vout = -vs tanh(A vin / vs), with its own vs on each side."""
    vout = np.linspace(-0.98 * saturation_neg, 0.98 * saturation_pos, samples)
    saturation = np.where(vout > 0, saturation_pos, saturation_neg)
    vin = -saturation / A0 * np.arctanh(vout / saturation)
    vin += np.random.default_rng(seed).normal(0.0, noise, samples)
    return vout, vin


def tanh_swing(saturation, limit_db=54.0):
    return saturation * math.sqrt(1 - 10 ** ((limit_db - A0_DB) / 20))


def tanh_gain_db(saturation, span=0.5):
    return A0_DB + 20 * math.log10((span / saturation) / math.atanh(span / saturation))


# wrdata reader

def test_read_transient():
    time, (clk, current) = measure.read_wrdata(CASES / "tran.txt", ["v(clk)", "i(vsupply)"])
    assert time.tolist() == [0.0, 1e-9, 2.5e-9]
    assert clk.tolist() == [1.8, 0.9, 0.0]
    assert current.tolist() == [-1.2e-5, -2.5e-5, -1.1e-5]


def test_read_complex():
    freq, (loop_gain,) = measure.read_wrdata(CASES / "ac.txt", ["lg"])
    assert freq[1] == pytest.approx(3162.27766)
    assert np.iscomplexobj(loop_gain)
    assert loop_gain[0] == pytest.approx(0.999960523 - 0.00628293727j)


def test_read_skips_generated_note():
    _, (vout, vin) = measure.read_wrdata(CASES / "swing.txt", ["vout", "vin"])
    assert vout.size == vin.size == 79


@pytest.mark.parametrize("name, names, message", [
    ("missing.txt", ["v(clk)"], "cannot read"),
    ("tran.txt", ["v(clock)"], "no vector"),
    ("tran.txt", ["time"], "no vector"),
    ("bad_short_row.txt", ["v(clk)"], "fields"),
    ("bad_text.txt", ["v(clk)"], "not a number"),
    ("bad_nan.txt", ["v(clk)"], "nan"),
    ("bad_empty.txt", ["v(clk)"], "empty"),
])
def test_read_rejects(name, names, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(CASES / name, names)


# bit sampling and window

def test_window_weights():
    weights = measure.window_weights()
    assert weights.size == 224
    assert weights[:3].tolist() == [1, 2, 3]
    assert weights[110:114].tolist() == [111, 112, 112, 111]
    assert weights[-1] == 1
    assert weights.sum() == 112 * 113


def test_sample_bits_at_falling_edge():
    pattern = [1, 1, 1, 0] * 8
    time, clk, bit = clocked_bits([1.8 * b for b in pattern])
    bits = measure.sample_bits(time, clk, bit, 1.8)

    # the bit returns to zero around each rising edge, so a rising-edge sampler reads all -1
    assert bits.tolist() == [1 if b else -1 for b in pattern]
    assert bits.mean() == 0.5


def test_sample_bits_threshold_at_half_vdd():
    time, clk, bit = clocked_bits([1.6 * 0.81, 1.6 * 0.19, 1.6, 0.0], vdd=1.6)
    assert measure.sample_bits(time, clk, bit, 1.6).tolist() == [1, -1, 1, -1]


@pytest.mark.parametrize("fraction", [0.5, 0.21, 0.79])
def test_sample_bits_garbled(fraction):
    time, clk, bit = clocked_bits([1.8, 0.0, 1.8 * fraction, 1.8])
    with pytest.raises(MeasureError, match="garbled"):
        measure.sample_bits(time, clk, bit, 1.8)


def test_sample_bits_allows_undecided_start_only():
    levels = [0.9, 1.8, 0.0, 0.9, 1.8]
    time, clk, bit = clocked_bits(levels)
    assert measure.sample_bits(time, clk, bit, 1.8, settling=4).tolist() == [0, 1, -1, 0, 1]
    for settling in (1, 3):
        with pytest.raises(MeasureError, match="garbled"):
            measure.sample_bits(time, clk, bit, 1.8, settling=settling)


def decision_run(inputs_mv, bits, delay=3e-9):
    """Clock, comparator clock and input for one decision a period."""
    time, clk, strobe, difference = [], [], [], []
    for k, millivolts in enumerate(inputs_mv):
        start = k * 1e-6
        for moment, level, clock in ((start, 0.0, 0.0), (start + 1e-9, 0.0, 1.8),
                                     (start + delay, 0.0, 1.8), (start + delay + 1e-9, 1.8, 1.8),
                                     (start + 0.5e-6, 1.8, 1.8), (start + 0.5e-6 + 1e-9, 0.0, 0.0)):
            time.append(moment)
            strobe.append(level)
            clk.append(clock)
            difference.append(millivolts * 1e-3)
    time.append(len(inputs_mv) * 1e-6)
    clk.append(0.0)
    strobe.append(0.0)
    difference.append(difference[-1])
    return np.array(time), np.array(clk), np.array(strobe), np.array(difference), np.array(bits)


def threshold(inputs_mv, bits):
    return measure.decision_threshold(measure.decision_inputs(*decision_run(inputs_mv, bits), vdd=1.8))


def test_decision_threshold_at_zero():
    assert threshold([5.0, -5.0, 30.0, -0.5, 0.7], [1, -1, 1, -1, 1]) == pytest.approx(0.1)


@pytest.mark.parametrize("offset", [5.0, -5.0])
def test_decision_threshold_of_an_offset(offset):
    # decisions against a comparator whose threshold is offset, which the old zero check failed
    inputs = [offset + step for step in (-20.0, 0.4, -0.6, 12.0, -3.0, 0.6, -0.4)]
    bits = [1 if value > offset else -1 for value in inputs]
    assert threshold(inputs, bits) == pytest.approx(offset, abs=0.01)


def test_decision_threshold_either_order():
    inputs, bits = [-20.0, 4.0, 6.5, 30.0, 7.0, 3.0], [-1, -1, 1, 1, 1, -1]
    assert threshold(inputs, bits) == pytest.approx(5.25)
    assert threshold(inputs[::-1], bits[::-1]) == pytest.approx(5.25)


def test_decision_threshold_band_edge():
    # 4 mV between the highest low and the lowest high is the most one threshold explains
    assert threshold([-20.0, 7.0, 3.0, 20.0], [-1, -1, 1, 1]) == pytest.approx(5.0)
    with pytest.raises(MeasureError, match="clock 1 decided low at \\+7.10 mV and clock 2 high at \\+3.00"):
        threshold([-20.0, 7.1, 3.0, 20.0], [-1, -1, 1, 1])


@pytest.mark.parametrize("inputs, bits", [
    ([-20.0, 10.0, 5.0, 20.0], [-1, -1, 1, 1]),
    ([20.0, 5.0, 10.0, -20.0], [1, 1, -1, -1]),
])
def test_decision_threshold_two_thresholds_apart(inputs, bits):
    # low at +10 mV and high at +5 mV need thresholds 5 mV apart
    with pytest.raises(MeasureError, match="no one threshold"):
        threshold(inputs, bits)


def test_decision_threshold_skips_undecided_bits():
    assert threshold([-1.0, 50.0, 1.0], [-1, 0, 1]) == pytest.approx(0.0)


def test_decision_threshold_needs_both_signs():
    with pytest.raises(MeasureError, match="0 decisions low and 3 high"):
        threshold([5.0, 6.0, 7.0], [1, 1, 1])


def test_decision_inputs_read_at_the_comparator_clock():
    # the input moves after the decision, which must not count
    time, clk, strobe, difference, bits = decision_run([5.0, -5.0], [1, -1])
    difference[(time > 10e-9) & (time < 1e-6)] = -0.05
    assert measure.decision_inputs(time, clk, strobe, difference, bits, vdd=1.8) == [
        (0, pytest.approx(5.0), 1), (1, pytest.approx(-5.0), -1)]


def test_decision_inputs_rejects():
    time, clk, strobe, difference, bits = decision_run([5.0, 5.0], [1, 1])
    with pytest.raises(MeasureError, match="bits for"):
        measure.decision_inputs(time, clk, strobe, difference, bits[:1], vdd=1.8)
    with pytest.raises(MeasureError, match="equal vectors"):
        measure.decision_inputs(time, clk, strobe[:-1], difference, bits, vdd=1.8)
    difference[3] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        measure.decision_inputs(time, clk, strobe, difference, bits, vdd=1.8)


def test_windowed_mean_rejects_an_undecided_bit_in_the_window():
    with pytest.raises(MeasureError):
        measure.windowed_mean([0] * 32 + [1] * 223 + [0])


def test_windowed_mean_uses_last_224_with_triangle():
    start = [-1] * 32
    assert measure.windowed_mean(start + [1] * 224) == 1.0
    assert measure.windowed_mean(start + [-1] * 224) == -1.0
    assert measure.windowed_mean(start + [1, -1] * 112) == 0.0

    last_low = [1] * 255 + [-1]
    assert measure.windowed_mean(last_low) == pytest.approx(1 - 2 / 12656)
    centre_low = [1] * 256
    centre_low[-113] = -1
    assert measure.windowed_mean(centre_low) == pytest.approx(1 - 2 * 112 / 12656)


def test_windowed_mean_rejects():
    with pytest.raises(MeasureError, match="256"):
        measure.windowed_mean([1] * 255)
    with pytest.raises(MeasureError, match="[+]1 or -1"):
        measure.windowed_mean([1] * 255 + [0])


def test_dc_error_pct():
    assert measure.dc_error_pct(0.49, 0.5) == pytest.approx(1.0)
    assert measure.dc_error_pct(-0.5, 0.5) == pytest.approx(100.0)
    assert measure.dc_error_pct(0.0, -0.02) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        measure.dc_error_pct(float("nan"), 0.0)


# supply power

def test_supply_power_spike_on_uneven_points():
    time = np.array([0, 0.3, 1.0, 1.2, 1.25, 1.3, 2.0, 3.7, 4.0]) * 1e-6
    current = np.full(time.size, -100e-6)
    current[4] = -1.1e-3

    # 100 uA plus 50 pC over 3 us
    power = measure.supply_power_uw(time, current, 1.8, 0.5e-6, 3.5e-6)
    assert power == pytest.approx(1.8 * (100 + 50e-12 / 3e-6 * 1e6))


def test_supply_power_window_cuts_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 4.0, 5.0]) * 1e-6
    current = np.array([-100, -100, -100, -300, -300]) * 1e-6

    # 1 us at 100 uA, then 150 uA mean over the first half of the ramp
    power = measure.supply_power_uw(time, current, 2.0, 1.0e-6, 3.0e-6)
    assert power == pytest.approx(2.0 * 125.0)


@pytest.mark.parametrize("current, start, stop, message", [
    (+100e-6, 1e-6, 2e-6, "not positive"),
    (-100e-6, 2e-6, 2e-6, "empty"),
    (-100e-6, 2e-6, 1e-6, "empty"),
    (-100e-6, 1e-6, 6e-6, "outside"),
])
def test_supply_power_rejects(current, start, stop, message):
    time = np.linspace(0, 5e-6, 11)
    with pytest.raises(MeasureError, match=message):
        measure.supply_power_uw(time, np.full(11, current), 1.8, start, stop)


# loop gain

FREQ = np.logspace(1, 9, 321)


def poles(dc_gain, *frequencies):
    loop_gain = np.full(FREQ.size, dc_gain, dtype=complex)
    for pole in frequencies:
        loop_gain /= 1 + 1j * FREQ / pole
    return loop_gain


def test_phase_margin_single_pole():
    pm, unity = measure.phase_margin(FREQ, poles(1000.0, 1e3))
    expected_unity = 1e3 * math.sqrt(1000.0 ** 2 - 1)
    assert unity == pytest.approx(expected_unity, rel=1e-3)
    assert pm == pytest.approx(180 - math.degrees(math.atan(expected_unity / 1e3)), abs=0.05)


def test_phase_margin_two_poles():
    a0, p1, p2 = 1000.0, 1e3, 1e6
    # |T| = 1 is a quadratic in f squared
    b = 1 / p1 ** 2 + 1 / p2 ** 2
    square = (-b + math.sqrt(b * b - 4 * (1 - a0 ** 2) / (p1 * p2) ** 2)) / (2 / (p1 * p2) ** 2)
    expected_unity = math.sqrt(square)
    expected_pm = 180 - math.degrees(math.atan(expected_unity / p1)
                                     + math.atan(expected_unity / p2))
    assert 51 < expected_pm < 53

    pm, unity = measure.phase_margin(FREQ, poles(a0, p1, p2))
    assert unity == pytest.approx(expected_unity, rel=1e-3)
    assert pm == pytest.approx(expected_pm, abs=0.1)


def test_phase_margin_beyond_minus_180():
    loop_gain = poles(1000.0, 1e3, 3e5, 3e5)
    pm, unity = measure.phase_margin(FREQ, loop_gain)

    # reference from a fine grid around the crossing
    fine = np.linspace(unity * 0.9, unity * 1.1, 200001)
    magnitude = 1000.0 / np.abs((1 + 1j * fine / 1e3) * (1 + 1j * fine / 3e5) ** 2)
    crossing = fine[np.argmin(np.abs(magnitude - 1))]
    expected = 180 - math.degrees(math.atan(crossing / 1e3) + 2 * math.atan(crossing / 3e5))
    assert expected < -10
    assert unity == pytest.approx(crossing, rel=2e-3)
    assert pm == pytest.approx(expected, abs=0.2)


def test_phase_margin_rejects():
    with pytest.raises(MeasureError, match="positive"):
        measure.phase_margin(FREQ, -poles(1000.0, 1e3, 1e6))
    with pytest.raises(MeasureError, match="below 1"):
        measure.phase_margin(FREQ, poles(0.5, 1e3))
    with pytest.raises(MeasureError, match="never"):
        measure.phase_margin(FREQ[:100], poles(1000.0, 1e3)[:100])


def test_dc_gain_db():
    freq = np.logspace(0.05, 6.05, 61)
    gain = 1000.0 / (1 + 1j * freq / 1e3)
    assert measure.dc_gain_db(freq, gain) == pytest.approx(60 - 10 * math.log10(1.01), abs=0.01)
    assert measure.dc_gain_db(freq, gain, at=1e4) == pytest.approx(60 - 10 * math.log10(101),
                                                                    abs=0.05)
    with pytest.raises(MeasureError, match="outside"):
        measure.dc_gain_db(freq[30:], gain[30:])
    with pytest.raises(MeasureError, match="outside"):
        measure.dc_gain_db(freq, gain, at=2e6)


# worst case and settling

@pytest.mark.parametrize("figures", [{"tt": 1.5, "ss_cold": -2.0, "ff_hot": 3.0},
                                     {"ff_hot": 3.0, "ss_cold": -2.0, "tt": 1.5}])
def test_worst_either_order(figures):
    assert measure.worst(figures, "min") == ("ss_cold", -2.0)
    assert measure.worst(figures, "max") == ("ff_hot", 3.0)


@pytest.mark.parametrize("figures, kind", [({}, "min"), ({"tt": float("nan"), "ss": 1.0}, "max"),
                                           ({"tt": 1.0, "ss": float("inf")}, "min"),
                                           ({"tt": 1.0}, "mean")])
def test_worst_rejects(figures, kind):
    with pytest.raises(MeasureError):
        measure.worst(figures, kind)


def test_settling_error_pct():
    assert measure.settling_error_pct(0.2, 0.7, 0.8) == pytest.approx(100 * 0.1 / 0.6)
    assert measure.settling_error_pct(1.0, 0.0005, 0.0) == pytest.approx(0.05)
    assert measure.settling_error_pct(0.0, 1.001, 1.0) == pytest.approx(0.1)
    with pytest.raises(MeasureError, match="zero step"):
        measure.settling_error_pct(0.3, 0.31, 0.3)


# held states

CLOCKS_NS = {"p1": [(0, 500)], "p1d": [(0, 506)], "p2": [(516, 996)], "p2d": [(516, 1002)]}


def clock_levels(pulses_ns, vdd=1.8):
    """Clocks with 1 ns edges, high over each (rise, fall) pair in ns."""
    time = np.linspace(-100e-9, 1100e-9, 12001)
    levels = {}
    for name, pulses in pulses_ns.items():
        wave = np.zeros_like(time)
        for rise, fall in pulses:
            edges = np.array([rise - 1, rise, fall, fall + 1]) * 1e-9
            wave = np.maximum(wave, np.interp(time, edges, [0, vdd, vdd, 0]))
        levels[name] = wave
    return time, levels


@pytest.mark.parametrize("high, expected_ns", [((), 511.0), (("p1d",), 503.5),
                                               (("p2", "p2d"), 756.0)])
def test_state_middle(high, expected_ns):
    time, levels = clock_levels(CLOCKS_NS)
    middle = measure.state_middle(time, levels, high, 1.8, 490e-9, 1000e-9)
    assert middle == pytest.approx(expected_ns * 1e-9, abs=0.02e-9)


def test_state_middle_of_a_swapped_edge_fails():
    time, levels = clock_levels({**CLOCKS_NS, "p1d": [(0, 497)]})
    with pytest.raises(MeasureError, match="no stretch"):
        measure.state_middle(time, levels, ("p1d",), 1.8, 490e-9, 1000e-9)


@pytest.mark.parametrize("first, second", [(6, 12), (12, 6)])
def test_state_middle_takes_the_longest_stretch(first, second):
    # open gaps after the p1 and the p2 pulses, the longer one in either place
    pulses = {"p1": [(0, 500), (1000 + second, 1100)], "p2": [(500 + first, 1000)]}
    pulses.update({"p1d": pulses["p1"], "p2d": pulses["p2"]})
    time, levels = clock_levels(pulses)
    middle = measure.state_middle(time, levels, (), 1.8, 400e-9, 1090e-9)
    expected = 500 + first / 2 if first > second else 1000 + second / 2
    assert middle == pytest.approx(expected * 1e-9, abs=0.02e-9)


def test_state_middle_rejects():
    time, levels = clock_levels(CLOCKS_NS)
    with pytest.raises(MeasureError, match="no level"):
        measure.state_middle(time, levels, ("p3",), 1.8, 490e-9, 1000e-9)
    with pytest.raises(MeasureError, match="outside"):
        measure.state_middle(time, levels, (), 1.8, 490e-9, 2e-6)
    with pytest.raises(MeasureError, match="equal"):
        measure.state_middle(time, {**levels, "p2": levels["p2"][:-1]}, (), 1.8, 490e-9, 1000e-9)
    garbled = levels["p2"].copy()
    garbled[5000] = np.nan
    with pytest.raises(MeasureError, match="nan"):
        measure.state_middle(time, {**levels, "p2": garbled}, (), 1.8, 490e-9, 1000e-9)


# ota swing

def test_swing_tanh():
    gain_db, swing_v = measure.swing_figures(*tanh_ota(0.8, 0.8))
    assert gain_db == pytest.approx(tanh_gain_db(0.8), abs=0.02)
    assert swing_v == pytest.approx(tanh_swing(0.8), abs=0.003)


def test_swing_limit():
    _, swing_v = measure.swing_figures(*tanh_ota(0.8, 0.8), limit_db=60.0)
    assert swing_v == pytest.approx(tanh_swing(0.8, 60.0), abs=0.003)


@pytest.mark.parametrize("positive, negative", [(0.8, 0.65), (0.65, 0.8)])
def test_swing_takes_smaller_side(positive, negative):
    _, swing_v = measure.swing_figures(*tanh_ota(positive, negative))
    assert swing_v == pytest.approx(tanh_swing(0.65), abs=0.003)


def test_swing_any_order():
    vout, vin = tanh_ota(0.8, 0.7, samples=121)
    order = np.random.default_rng(5).permutation(vout.size)
    assert measure.swing_figures(vout[order], vin[order]) == measure.swing_figures(vout, vin)
    assert measure.swing_figures(vout[::-1], vin[::-1]) == measure.swing_figures(vout, vin)


@pytest.mark.parametrize("samples", [81, 321, 641])
def test_swing_with_noise(samples):
    for seed in range(5):
        vout, vin = tanh_ota(0.8, 0.8, samples, noise=5e-6, seed=seed)
        gain_db, swing_v = measure.swing_figures(vout, vin)
        assert gain_db == pytest.approx(tanh_gain_db(0.8), abs=0.25)
        assert swing_v == pytest.approx(tanh_swing(0.8), abs=0.02)


def test_swing_bound_of_a_whole_walk():
    vout, vin = tanh_ota(0.8, 0.7)
    gain_db, swing_v, span_v, bounded = measure.swing_bound(vout, vin)
    assert (gain_db, swing_v) == measure.swing_figures(vout, vin)
    assert span_v == 0.5 and not bounded


@pytest.mark.parametrize("positive, negative", [(0.8, 0.7), (0.7, 0.8)])
def test_swing_bound_of_a_short_walk(positive, negative):
    vout, vin = tanh_ota(positive, negative)
    short = (vout < 0.4) & (vout > -0.45)
    gain_db, swing_v, span_v, bounded = measure.swing_bound(vout[short], vin[short])
    assert bounded
    assert swing_v == span_v == pytest.approx(vout[short].max())
    step = (positive * math.atanh(span_v / positive) + negative * math.atanh(span_v / negative)) / A0
    assert gain_db == pytest.approx(20 * math.log10(2 * span_v / step), abs=0.05)


def test_swing_bound_of_a_walk_with_tiny_steps():
    # a millivolt walk whose input is mostly solver noise reads as low gain
    vout, vin = tanh_ota(0.8, 0.8)
    vout, vin = vout * 1e-3, vin * 1e-3 + np.random.default_rng(4).normal(0.0, 2e-6, vout.size)
    _, swing_v, span_v, bounded = measure.swing_bound(vout, vin)
    assert bounded
    assert swing_v == span_v == pytest.approx(0.98e-3 * 0.8)


def test_swing_bound_takes_a_measured_side_below_a_bound():
    vout, vin = tanh_ota(0.8, 0.6)
    short = vout < 0.7
    gain_db, swing_v, _, bounded = measure.swing_bound(vout[short], vin[short])
    assert not bounded
    assert swing_v == pytest.approx(tanh_swing(0.6), abs=0.003)


def test_swing_bound_rejects():
    vout, vin = tanh_ota(0.8, 0.8)
    with pytest.raises(MeasureError, match="zero output"):
        measure.swing_bound(vout[vout > 0.1], vin[vout > 0.1])
    vin[40] = np.nan
    with pytest.raises(MeasureError):
        measure.swing_bound(vout, vin)


def test_swing_rejects():
    vout, vin = tanh_ota(0.8, 0.8)
    inside = np.abs(vout) < 0.45
    with pytest.raises(MeasureError, match="cover"):
        measure.swing_figures(vout[inside], vin[inside])
    short = vout < 0.6
    with pytest.raises(MeasureError, match="positive end"):
        measure.swing_figures(vout[short], vin[short])
    vin[40] = np.nan
    with pytest.raises(MeasureError):
        measure.swing_figures(vout, vin)


# post scripts

def run_post(script, folder, *arguments, **variables):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(folder), **variables)
    return subprocess.run([sys.executable, f"scripts/{script}", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def printed(result):
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, line
        figures[match[1]] = float(match[2])
    return figures


def with_case(tmp_path, case, name):
    shutil.copy(CASES / case, tmp_path / name)
    return tmp_path


def test_loop_dc_post(tmp_path):
    result = run_post("loop_dc_post.py", with_case(tmp_path, "loop.txt", "loop.txt"),
                      SIGNOFF_VDD="1.8", SIGNOFF_XIN="0.4")
    assert result.returncode == 0, result.stderr
    figures = printed(result)

    # the pattern's mean is 3/7, and the supply draws 105 uA from period 33 on
    assert figures["mean"] == pytest.approx(3 / 7, abs=1e-5)
    assert figures["error_pct"] == pytest.approx(100 * (3 / 7 - 0.4), abs=1e-4)
    assert figures["power_uw"] == pytest.approx(1.8 * 105, abs=0.01)
    # every decision has 20 mV of its own sign
    assert figures["decision_threshold_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("case, threshold_mv", [
    ("loop_offset.txt", 5.0),
    # one decision low at +10 mV among inputs of +-20 mV is explained by a threshold of 15 mV
    ("loop_wrong.txt", 15.0),
])
def test_loop_dc_post_threshold(tmp_path, case, threshold_mv):
    result = run_post("loop_dc_post.py", with_case(tmp_path, case, "loop.txt"),
                      SIGNOFF_VDD="1.8", SIGNOFF_XIN="0.4")
    assert result.returncode == 0, result.stderr
    assert printed(result)["decision_threshold_mv"] == pytest.approx(threshold_mv, abs=1e-3)


@pytest.mark.parametrize("case, variables, message", [
    ("loop.txt", {"SIGNOFF_VDD": "1.8"}, "SIGNOFF_XIN"),
    ("loop.txt", {"SIGNOFF_VDD": "1.8", "SIGNOFF_XIN": "half"}, "SIGNOFF_XIN"),
    ("loop.txt", {"SIGNOFF_XIN": "0"}, "SIGNOFF_VDD"),
    (None, {"SIGNOFF_VDD": "1.8", "SIGNOFF_XIN": "0"}, "cannot read"),
    ("loop_short.txt", {"SIGNOFF_VDD": "1.8", "SIGNOFF_XIN": "0"}, "256"),
    ("loop_garbled.txt", {"SIGNOFF_VDD": "1.8", "SIGNOFF_XIN": "0"}, "garbled"),
    ("loop_split.txt", {"SIGNOFF_VDD": "1.8", "SIGNOFF_XIN": "0"},
     "clock 150 decided low at +10.00 mV and clock 151 high at +5.00 mV"),
])
def test_loop_dc_post_fails(tmp_path, case, variables, message):
    if case:
        with_case(tmp_path, case, "loop.txt")
    result = run_post("loop_dc_post.py", tmp_path, **variables)
    assert result.returncode != 0
    assert message in result.stderr
    assert "error_pct" not in result.stdout


def test_loop_dc_post_unparsed_line(tmp_path):
    text = (CASES / "loop.txt").read_text()
    (tmp_path / "loop.txt").write_text(text + "2.6e-04 0 ** -1e-4 0 0\n")
    result = run_post("loop_dc_post.py", tmp_path, SIGNOFF_VDD="1.8", SIGNOFF_XIN="0")
    assert result.returncode != 0
    assert "not a number" in result.stderr


RUN_DECK = """* run at tt, 1.8 V, 27 C
.param mismatch_factor=1
.include /kit/models_fet.spice
.option seed=1 reltol=1e-3
.temp 27
.param vdd=1.8
.include cells.spice
.param chop=1
.end
"""


def test_loop_dc_post_run_header(tmp_path):
    (tmp_path / "run.sp").write_text(RUN_DECK)
    header = loop_dc_post.run_header(tmp_path)
    assert header.read_text().splitlines() == [
        ".param mismatch_factor=1", ".include /kit/models_fet.spice",
        ".option seed=1 reltol=1e-3", ".temp 27", ".param vdd=1.8"]


@pytest.mark.parametrize("deck, message", [
    (None, "cannot read"),
    (RUN_DECK.replace(".include cells.spice\n", ""), "no .include cells.spice"),
    (RUN_DECK.replace(".temp 27\n", ""), "no .temp"),
])
def test_loop_dc_post_run_header_fails(tmp_path, deck, message):
    if deck:
        (tmp_path / "run.sp").write_text(deck)
    with pytest.raises(measure.MeasureError, match=message):
        loop_dc_post.run_header(tmp_path)


def test_loop_dc_post_agreement_elsewhere(tmp_path):
    # the model runs at its own input alone
    result = run_post("loop_dc_post.py", with_case(tmp_path, "loop.txt", "loop.txt"),
                      "--agreement-at", "0.5", SIGNOFF_VDD="1.8", SIGNOFF_XIN="0.4")
    assert result.returncode == 0, result.stderr
    assert "difference_pct" not in printed(result)


def test_loop_dc_post_agreement_without_deck_fails(tmp_path):
    result = run_post("loop_dc_post.py", with_case(tmp_path, "loop.txt", "loop.txt"),
                      "--agreement-at", "0.4", SIGNOFF_VDD="1.8", SIGNOFF_XIN="0.4",
                      SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    assert result.returncode != 0
    assert "run.sp" in result.stderr
    assert "difference_pct" not in result.stdout


def test_ota_swing_post(tmp_path):
    result = run_post("ota_swing_post.py", with_case(tmp_path, "swing.txt", "swing.txt"))
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert figures["gain_db"] == pytest.approx(tanh_gain_db(0.8), abs=0.1)
    assert figures["swing_v"] == pytest.approx(tanh_swing(0.8), abs=0.01)
    # the case has no offset, only 2 uV of noise on vin
    assert figures["offset_mv"] == pytest.approx(0.0, abs=0.005)


def test_ota_swing_post_narrow_fails_after_printing(tmp_path):
    result = run_post("ota_swing_post.py", with_case(tmp_path, "swing_narrow.txt", "swing.txt"))
    assert result.returncode != 0
    figures = printed(result)
    assert figures["swing_v"] == pytest.approx(tanh_swing(0.6), abs=0.01)
    assert "below 0.55" in result.stderr


def test_ota_swing_post_missing_file(tmp_path):
    result = run_post("ota_swing_post.py", tmp_path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert result.stdout == ""


def injections(gain, source, load):
    """Voltage and current return ratios of a loop broken between a source
    impedance and a load, with the true loop gain."""
    voltage = gain + source / load
    current = (gain + 1) * load / source
    return voltage, current, gain * load / (source + load)


def test_double_injection_recovers_a_loaded_loop():
    freq = np.logspace(2, 9, 50)
    s = 2j * np.pi * freq
    gain = 2000.0 / (1 + s / (2 * np.pi * 3e4))
    source = 1 / (s * 6e-12)
    load = 1 / (s * 2e-12)
    voltage, current, true = injections(gain, source, load)
    assert np.allclose(measure.double_injection(voltage, current), true, rtol=1e-9)
    # the voltage injection alone levels off at source/load = 1/3 up high
    assert abs(voltage[-1]) == pytest.approx(1 / 3, rel=0.05)
    assert abs(true[-1]) < 0.05


def test_double_injection_with_an_ideal_break_is_the_voltage_ratio():
    voltage = np.array([100.0 + 0j, 3.0 - 2.0j])
    assert np.allclose(measure.double_injection(voltage, np.full(2, 1e12)), voltage, rtol=1e-9)


def test_double_injection_catches_a_current_of_the_wrong_sign():
    voltage, current, true = injections(np.array([50.0 + 0j]), np.array([1.0 + 0j]),
                                        np.array([1.0 + 0j]))
    assert not np.allclose(measure.double_injection(voltage, -current), true, rtol=0.1)


def test_double_injection_rejects_unequal_sweeps():
    with pytest.raises(MeasureError):
        measure.double_injection(np.ones(3), np.ones(2))
    with pytest.raises(MeasureError):
        measure.double_injection(np.array([np.nan]), np.array([1.0]))


@pytest.mark.parametrize("offset", [1.5e-3, -0.7e-3])
def test_input_offset(offset):
    vout = np.linspace(-0.8, 0.8, 41)
    vin = -vout / 10 ** (66 / 20) + offset
    assert measure.input_offset(vout, vin) == pytest.approx(offset, abs=1e-6)
    assert measure.input_offset(vout[::-1], vin[::-1]) == pytest.approx(offset, abs=1e-6)


def test_input_offset_rejects():
    with pytest.raises(MeasureError, match="not zero"):
        measure.input_offset(np.linspace(0.1, 0.8, 9), np.zeros(9))
    with pytest.raises(MeasureError, match="nan"):
        measure.input_offset(np.array([-1, -0.5, np.nan, 0.5, 1.0]), np.zeros(5))
