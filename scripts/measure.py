"""Figures of the vesdm2 benches, computed from ngspice wrdata files."""

import math
from pathlib import Path

import numpy as np

WINDOW_HALF = 112
WINDOW = 2 * WINDOW_HALF
MIN_BITS = 256


class MeasureError(ValueError):
    pass


def read_wrdata(path, names):
    """Return (scale, columns) from a file written with wr_singlescale and wr_vecnames.

    columns follows the order of names; a name written twice is a complex vector.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error

    # generated test inputs carry a '#' line above the names
    lines = text.rstrip().splitlines()
    while lines and lines[0].lstrip().startswith("#"):
        lines.pop(0)
    if not lines or not lines[0].strip():
        raise MeasureError(f"{path}: no header line")
    header = lines[0].split()
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"{path}: empty table")

    table = np.empty((len(rows), len(header)))
    for number, line in enumerate(rows, start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            table[number - 2] = [float(field) for field in fields]
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: not a number ({error})") from error
    if not np.all(np.isfinite(table)):
        bad = int(np.argwhere(~np.isfinite(table))[0][0]) + 2
        raise MeasureError(f"{path}:{bad}: nan or inf")

    lowered = [name.lower() for name in header]
    columns = []
    for name in names:
        found = [index for index, label in enumerate(lowered) if label == name.lower()]
        if not found or found[0] == 0:
            raise MeasureError(f"{path}: no vector {name!r} in header {header}")
        if len(found) == 1:
            columns.append(table[:, found[0]])
        elif len(found) == 2 and found[1] == found[0] + 1:
            columns.append(table[:, found[0]] + 1j * table[:, found[1]])
        else:
            raise MeasureError(f"{path}: vector {name!r} appears in columns {found}")
    return table[:, 0], columns


def _finite(*arrays):
    for array in arrays:
        if not np.all(np.isfinite(np.asarray(array))):
            raise MeasureError("nan or inf in the input")


def crossings(time, wave, level, falling):
    """Times where wave passes level, found by linear interpolation."""
    above = wave > level
    if falling:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def state_middle(time, levels, high, vdd, start, stop, step=10e-12):
    """Middle of the longest stretch within [start, stop] where the nets named in high
    lie above vdd/2 and every other net of levels below it."""
    time = np.asarray(time, dtype=float)
    waves = {name: np.asarray(wave, dtype=float) for name, wave in levels.items()}
    _finite(time, *waves.values())
    if not waves or any(wave.shape != time.shape for wave in waves.values()) or time.size < 2:
        raise MeasureError("time and every level must be equal vectors of two or more points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time must not decrease")
    if set(high) - set(waves):
        raise MeasureError(f"no level for {', '.join(sorted(set(high) - set(waves)))}")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the record "
                           f"({time[0]:.4g} to {time[-1]:.4g} s)")

    grid = np.arange(start, stop, step)
    inside = np.ones(grid.size, dtype=bool)
    for name, wave in waves.items():
        above = np.interp(grid, time, wave) > vdd / 2
        inside &= above if name in high else ~above
    edges = np.flatnonzero(np.diff(np.concatenate([[0], inside.astype(int), [0]])))
    if edges.size == 0:
        raise MeasureError(f"no stretch with {', '.join(sorted(high)) or 'none'} high "
                           f"between {start:.4g} and {stop:.4g} s")
    first, last = edges[0::2], edges[1::2] - 1
    longest = int(np.argmax(last - first))
    return float((grid[first[longest]] + grid[last[longest]]) / 2)


def window_weights():
    rising = np.arange(1, WINDOW_HALF + 1, dtype=float)
    return np.concatenate([rising, rising[::-1]])


def sample_bits(time, clk, bit, vdd, settling=0):
    """Bit at each falling edge of clk (end of phi1), as +1 or -1.

    The first `settling` samples lie before any window and may be undecided
    (0), as at a start from a perfectly balanced state; any later one raises.
    """
    time, clk, bit = (np.asarray(array, dtype=float) for array in (time, clk, bit))
    _finite(time, clk, bit, vdd)
    if not (time.shape == clk.shape == bit.shape) or time.size < 2:
        raise MeasureError("time, clk and bit must be equal vectors of two or more points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")

    edges = crossings(time, clk, vdd / 2, falling=True)
    levels = np.interp(edges, time, bit)
    undecided = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    garbled = np.flatnonzero(undecided[settling:]) + settling
    if garbled.size:
        first = garbled[0]
        raise MeasureError(f"garbled bit {levels[first]:.3f} V at {edges[first]:.4e} s "
                           f"({garbled.size} of {levels.size} samples)")
    return np.where(undecided, 0, np.where(levels > vdd / 2, 1, -1))


DECISION_MV = 2.0


def decision_inputs(time, clk, strobe, difference, bits, vdd):
    """(index, mV, bit) of every decided bit, with the comparator's input at its decision.

    bits[k] is the bit sampled at the k-th falling edge of clk; its decision
    was taken at the last rise of the comparator clock (strobe) before that
    edge, where difference is the comparator's differential input.  Undecided
    bits (0) and a bit with no strobe before it are left out.
    """
    arrays = [np.asarray(array, dtype=float) for array in (time, clk, strobe, difference)]
    time, clk, strobe, difference = arrays
    bits = np.asarray(bits)
    _finite(time, clk, strobe, difference, vdd)
    if not (time.shape == clk.shape == strobe.shape == difference.shape) or time.size < 2:
        raise MeasureError("time, clk, strobe and difference must be equal vectors of two or more points")
    edges = crossings(time, clk, vdd / 2, falling=True)
    if edges.size != bits.size:
        raise MeasureError(f"{bits.size} bits for {edges.size} falling clock edges")
    rises = crossings(time, strobe, vdd / 2, falling=False)
    decided = []
    for index, (edge, bit) in enumerate(zip(edges, bits)):
        before = rises[rises < edge]
        if before.size and bit != 0:
            decided.append((index, 1e3 * float(np.interp(before[-1], time, difference)), int(bit)))
    return decided


def decision_threshold(decided, band_mv=DECISION_MV):
    """The comparator threshold in mV that every decision of a run agrees with.

    decided holds (index, mV, bit) as decision_inputs gives them.  The
    threshold lies midway between the highest input decided low and the
    lowest decided high, and every decision must agree with it to within
    band_mv, so that a mismatch sample's own offset passes while decisions
    that need two thresholds more than 2 band_mv apart raise.
    """
    _finite(band_mv)
    low = [(millivolts, index) for index, millivolts, bit in decided if bit < 0]
    high = [(millivolts, index) for index, millivolts, bit in decided if bit > 0]
    if not low or not high:
        raise MeasureError(f"{len(low)} decisions low and {len(high)} high, "
                           "so no threshold can be found")
    highest_low, low_index = max(low)
    lowest_high, high_index = min(high)
    if highest_low - lowest_high > 2 * band_mv:
        raise MeasureError(f"no one threshold explains the decisions within {band_mv:g} mV: "
                           f"clock {low_index} decided low at {highest_low:+.2f} mV and "
                           f"clock {high_index} high at {lowest_high:+.2f} mV")
    return (highest_low + lowest_high) / 2


def windowed_mean(bits):
    bits = np.asarray(bits, dtype=float)
    if bits.size < MIN_BITS:
        raise MeasureError(f"{bits.size} bits, the window needs {MIN_BITS}")
    if not np.all(np.abs(bits[-WINDOW:]) == 1):
        raise MeasureError("bits in the window must be +1 or -1")
    weights = window_weights()
    return float(np.sum(weights * bits[-WINDOW:]) / np.sum(weights))


def dc_error_pct(mean, xin):
    _finite(mean, xin)
    return 100.0 * abs(mean - xin)


def supply_power_uw(time, current, vdd, t_start, t_stop):
    """Power delivered by a supply whose ngspice current is negative when it delivers."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    _finite(time, current, vdd, t_start, t_stop)
    if time.shape != current.shape or time.size < 2:
        raise MeasureError("time and current must be equal vectors of two or more points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if not (time[0] <= t_start < t_stop <= time[-1]):
        raise MeasureError(f"window {t_start:.4e} to {t_stop:.4e} s is empty or "
                           f"outside the data ({time[0]:.4e} to {time[-1]:.4e} s)")

    inside = (time > t_start) & (time < t_stop)
    points = np.concatenate([[t_start], time[inside], [t_stop]])
    values = np.interp(points, time, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points))
    power = -vdd * charge / (t_stop - t_start) * 1e6
    if not power > 0:
        raise MeasureError(f"supply power {power:.4g} uW is not positive "
                           "(check the sign of the current)")
    return float(power)


def phase_margin(freq, loop_gain):
    """(pm_deg, f_unity) of a return ratio T that is positive at low frequency."""
    freq, loop_gain = np.asarray(freq, dtype=float), np.asarray(loop_gain, dtype=complex)
    _finite(freq, loop_gain.real, loop_gain.imag)
    if freq.shape != loop_gain.shape or freq.size < 2:
        raise MeasureError("freq and loop gain must be equal vectors of two or more points")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and increasing")

    magnitude = np.abs(loop_gain)
    if magnitude[0] < 1:
        raise MeasureError(f"|T| = {magnitude[0]:.3g} below 1 at the first frequency")
    # a return ratio of the wrong sign would read 180 degrees too high
    if loop_gain[0].real <= 0:
        raise MeasureError(f"T = {loop_gain[0]:.3g} is not positive at {freq[0]:.3g} Hz "
                           "(check the sign of the return ratio)")

    falling = np.flatnonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))
    if falling.size == 0:
        raise MeasureError(f"|T| never falls through 1 up to {freq[-1]:.3g} Hz")
    i = falling[0]
    log_freq = np.log10(freq)
    log_magnitude = np.log10(magnitude)
    fraction = log_magnitude[i] / (log_magnitude[i] - log_magnitude[i + 1])
    log_unity = log_freq[i] + fraction * (log_freq[i + 1] - log_freq[i])

    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase_unity = phase[i] + fraction * (phase[i + 1] - phase[i])
    return float(180.0 + phase_unity), float(10 ** log_unity)


def double_injection(voltage_ratio, current_ratio):
    """Loop gain from a voltage and a current injection at one break point.

    voltage_ratio is -v(return side)/v(load side) with a series source;
    current_ratio is -i(from the return side)/i(into the load) with a shunt
    source.  Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2).
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    if tv.shape != ti.shape or tv.size == 0:
        raise MeasureError("the two injections must have the same non-empty sweep")
    _finite(tv.real, tv.imag, ti.real, ti.imag)
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def dc_gain_db(freq, gain, at=100.0):
    freq = np.asarray(freq, dtype=float)
    gain = np.abs(np.asarray(gain, dtype=complex))
    _finite(freq, gain, at)
    if freq.shape != gain.shape or freq.size < 1:
        raise MeasureError("freq and gain must be equal, non-empty vectors")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must be positive and increasing")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"{at} Hz is outside the data ({freq[0]:.3g} to {freq[-1]:.3g} Hz)")
    if np.any(gain <= 0):
        raise MeasureError("zero gain in the data")
    return float(np.interp(np.log10(at), np.log10(freq), 20 * np.log10(gain)))


def worst(figures, kind):
    if kind not in ("min", "max"):
        raise MeasureError(f"kind must be 'min' or 'max', not {kind!r}")
    if not figures:
        raise MeasureError("no figures to choose from")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is {value}")
    pick = min if kind == "min" else max
    name = pick(figures, key=figures.get)
    return name, figures[name]


def settling_error_pct(y_before, y_end, y_long):
    _finite(y_before, y_end, y_long)
    step = y_long - y_before
    if step == 0:
        raise MeasureError("zero step")
    return 100.0 * abs(y_end - y_long) / abs(step)


def _incremental_gain_db(vout, vin, neighbours=2, reach=0.03):
    """Gain from a straight line of vin on vout through each sample and its neighbours.

    The line takes at least two samples on each side, and every sample within
    reach volts, so that dense sweeps average the simulator's noise in vin.
    """
    gains = np.empty(vout.size)
    for i in range(vout.size):
        near = np.abs(vout - vout[i]) <= reach
        near[max(0, i - neighbours):i + neighbours + 1] = True
        x = vout[near] - vout[near].mean()
        y = vin[near] - vin[near].mean()
        sxx, sxy = np.sum(x * x), abs(np.sum(x * y))
        if sxx == 0:
            gains[i] = -np.inf
        elif sxy == 0:
            gains[i] = np.inf
        else:
            gains[i] = 20 * np.log10(sxx / sxy)
    return gains


def _vin_at(vout, vin, target, neighbours=2, reach=0.03):
    """vin at vout = target from a parabola through the samples near it."""
    nearest = np.argsort(np.abs(vout - target), kind="stable")[:2 * neighbours]
    near = np.abs(vout - target) <= reach
    near[nearest] = True
    return np.polyval(np.polyfit(vout[near] - target, vin[near], 2), 0.0)


def _outward_crossing(vout, gain_db, start_db, limit_db):
    """|vout| where gain first drops below limit walking away from vout = 0, or None."""
    previous_v, previous_g = 0.0, start_db
    if previous_g < limit_db:
        return 0.0
    for v, g in zip(vout, gain_db):
        if g < limit_db:
            fraction = 1.0
            if np.isfinite(previous_g):
                fraction = (previous_g - limit_db) / (previous_g - g)
            return float(abs(previous_v + fraction * (v - previous_v)))
        previous_v, previous_g = v, g
    return None


def _swing(vout, vin, limit_db, span):
    """Sorted samples, the gain over +-span (or the span covered) and each side's swing or None."""
    if np.iscomplexobj(vout) or np.iscomplexobj(vin):
        raise MeasureError("vout and vin must be real")
    vout, vin = np.asarray(vout, dtype=float), np.asarray(vin, dtype=float)
    _finite(vout, vin)
    if vout.shape != vin.shape or vout.size < 5:
        raise MeasureError("vout and vin must be equal vectors of five or more samples")
    order = np.argsort(vout, kind="stable")
    vout, vin = vout[order], vin[order]
    covered = min(-vout[0], vout[-1])
    if covered <= 0:
        raise MeasureError(f"samples cover {vout[0]:.4g} to {vout[-1]:.4g} V, which does not "
                           "hold zero output")
    gain_span = min(span, covered)

    vin_low, vin_high = (_vin_at(vout, vin, target) for target in (-gain_span, gain_span))
    if vin_high == vin_low:
        raise MeasureError("vin does not change across the output span")
    gain_db = 20 * math.log10(2 * gain_span / abs(vin_high - vin_low))

    incremental = _incremental_gain_db(vout, vin)
    finite_cap = np.where(np.isfinite(incremental), incremental, 1e3)
    start_db = float(np.interp(0.0, vout, finite_cap))
    positive = vout > 0
    negative = vout < 0
    sides = {}
    for side, v, g in (("positive", vout[positive], incremental[positive]),
                       ("negative", vout[negative][::-1], incremental[negative][::-1])):
        sides[side] = (_outward_crossing(v, g, start_db, limit_db), float(abs(v[-1])))
    return vout, float(gain_db), float(gain_span), sides


def swing_figures(vout, vin, limit_db=54.0, span=0.5):
    """(gain_db, swing_v) of an OTA from its differential output and input at phi2 ends."""
    vout, gain_db, gain_span, sides = _swing(vout, vin, limit_db, span)
    if gain_span < span:
        raise MeasureError(f"samples cover {vout[0]:.3f} to {vout[-1]:.3f} V, "
                           f"not +-{span} V")
    for side, (swing, end) in sides.items():
        if swing is None:
            raise MeasureError(f"incremental gain stays above {limit_db} dB to the "
                               f"{side} end of the sweep ({end:.3f} V)")
    return gain_db, min(swing for swing, _ in sides.values())


def swing_bound(vout, vin, limit_db=54.0, span=0.5):
    """(gain_db, swing_v, span_v, bounded) of a walk that may stop short of the OTA's limits.

    The gain is taken over +-span, or over the smaller span that the walk
    covers (span_v).  A side whose incremental gain stays above limit_db to
    its end gives that end as its swing, and bounded then says that swing_v
    is only a lower bound.  A walk that covers less than +-span gives its
    reach as that bound, because its input steps may be too small for the
    incremental gain.
    """
    _, gain_db, gain_span, sides = _swing(vout, vin, limit_db, span)
    if gain_span < span:
        return gain_db, gain_span, gain_span, True
    swing_v, bounded = min((end, True) if swing is None else (swing, False)
                           for swing, end in sides.values())
    return gain_db, swing_v, gain_span, bounded


def input_offset(vout, vin):
    """Differential input at zero differential output, from the samples around it."""
    vout, vin = np.asarray(vout, dtype=float), np.asarray(vin, dtype=float)
    _finite(vout, vin)
    if vout.shape != vin.shape or vout.size < 5:
        raise MeasureError("vout and vin must be equal vectors of five or more samples")
    if not vout.min() < 0 < vout.max():
        raise MeasureError(f"samples cover {vout.min():.3f} to {vout.max():.3f} V, not zero")
    order = np.argsort(vout, kind="stable")
    return float(_vin_at(vout[order], vin[order], 0.0))
