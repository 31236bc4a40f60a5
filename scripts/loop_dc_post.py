"""Windowed DC error and supply power of the loop_dc bench."""

import os
import sys
from pathlib import Path

import measure


def environment(name):
    value = os.environ.get(name)
    if value is None or not value.strip():
        raise measure.MeasureError(f"{name} is not set")
    return value


def number(name):
    value = environment(name)
    try:
        return float(value)
    except ValueError:
        raise measure.MeasureError(f"{name} = {value!r} is not a number") from None


def figures(folder, vdd, xin):
    """(error_pct, mean, power_uw) of a loop run's loop.txt."""
    time, (clk, bit, current, strobe, difference) = measure.read_wrdata(
        Path(folder) / "loop.txt", ["v(clk)", "v(bit)", "i(vsupply)", "v(xdut.p1)", "y2"])
    # start-up clocks before the window may hold an undecided bit
    bits = measure.sample_bits(time, clk, bit, vdd, settling=measure.MIN_BITS - measure.WINDOW)
    if bits.size < measure.MIN_BITS:
        raise measure.MeasureError(f"{bits.size} clock periods, the bench needs {measure.MIN_BITS}")
    mean = measure.windowed_mean(bits)

    # a decision against the comparator's input is the solver's, not the circuit's
    wrong = measure.wrong_decisions(time, clk, strobe, difference, bits, vdd)
    if wrong:
        index, millivolts = wrong[0]
        raise measure.MeasureError(f"{len(wrong)} decisions disagree with the comparator input, "
                                   f"the first in clock {index} with {millivolts:+.2f} mV")

    # power window opens at the rising edge of the first windowed period
    falling = measure.crossings(time, clk, vdd / 2, falling=True)
    rising = measure.crossings(time, clk, vdd / 2, falling=False)
    first_sample = falling[-measure.WINDOW]
    before = rising[rising < first_sample]
    if before.size == 0:
        raise measure.MeasureError("no rising clock edge before the window")
    power = measure.supply_power_uw(time, current, vdd, before[-1], time[-1])
    return measure.dc_error_pct(mean, xin), mean, power


def main():
    error, mean, power = figures(environment("SIGNOFF_DIR"), number("SIGNOFF_VDD"),
                                 number("SIGNOFF_XIN"))
    print(f"error_pct = {error:.6g}")
    print(f"mean = {mean:.6g}")
    print(f"power_uw = {power:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"loop_dc_post: {error}")
