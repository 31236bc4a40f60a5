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


def measured(folder, vdd, xin):
    """{figure: value} of a loop run's loop.txt."""
    time, (clk, bit, current, strobe, difference) = measure.read_wrdata(
        Path(folder) / "loop.txt", ["v(clk)", "v(bit)", "i(vsupply)", "v(xdut.p1)", "y2"])
    # start-up clocks before the window may hold an undecided bit
    bits = measure.sample_bits(time, clk, bit, vdd, settling=measure.MIN_BITS - measure.WINDOW)
    if bits.size < measure.MIN_BITS:
        raise measure.MeasureError(f"{bits.size} clock periods, the bench needs {measure.MIN_BITS}")
    mean = measure.windowed_mean(bits)

    # a decision that no one threshold explains is the solver's, not the circuit's
    threshold = measure.decision_threshold(
        measure.decision_inputs(time, clk, strobe, difference, bits, vdd))

    # power window opens at the rising edge of the first windowed period
    falling = measure.crossings(time, clk, vdd / 2, falling=True)
    rising = measure.crossings(time, clk, vdd / 2, falling=False)
    first_sample = falling[-measure.WINDOW]
    before = rising[rising < first_sample]
    if before.size == 0:
        raise measure.MeasureError("no rising clock edge before the window")
    power = measure.supply_power_uw(time, current, vdd, before[-1], time[-1])
    return {"error_pct": measure.dc_error_pct(mean, xin), "mean": mean, "power_uw": power,
            "decision_threshold_mv": threshold}


def figures(folder, vdd, xin):
    """(error_pct, mean, power_uw) of a loop run's loop.txt."""
    found = measured(folder, vdd, xin)
    return found["error_pct"], found["mean"], found["power_uw"]


def main():
    found = measured(environment("SIGNOFF_DIR"), number("SIGNOFF_VDD"), number("SIGNOFF_XIN"))
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"loop_dc_post: {error}")
