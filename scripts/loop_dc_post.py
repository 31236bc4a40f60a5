"""Windowed DC error and supply power of the loop_dc bench.

With --agreement-at X, a run at xin = X also simulates the model's parameters
at its corner through the model bench's code and prints the model's windowed
mean beside the transistors'.
"""

import argparse
import os
import sys
from pathlib import Path

import measure

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model.parameters import ModelError  # noqa: E402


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


def run_header(folder):
    """The corner's model lines of the deck that signoff ran, written out as a header file."""
    deck = Path(folder) / "run.sp"
    try:
        lines = deck.read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"{deck}: cannot read ({error.strerror})") from None
    if ".include cells.spice" not in lines:
        raise measure.MeasureError(f"{deck}: no .include cells.spice after the corner's models")
    header = lines[1:lines.index(".include cells.spice")]
    if not any(line.startswith(".temp ") for line in header):
        raise measure.MeasureError(f"{deck}: no .temp before .include cells.spice")
    path = Path(folder) / "model_header.spice"
    path.write_text("\n".join(header) + "\n")
    return path


def model_mean(folder, vdd, xin):
    """The model's windowed mean at xin, from its parameters simulated at the run's corner."""
    sys.path.insert(0, str(ROOT / "benches"))
    import model_sndr
    from model.loop import dc_mean

    os.environ["SIGNOFF_HEADER"] = str(run_header(folder))
    env = {"SIGNOFF_HEADER": Path(os.environ["SIGNOFF_HEADER"]),
           "SIGNOFF_NETLIST": Path(environment("SIGNOFF_NETLIST")),
           "SIGNOFF_DIR": Path(folder), "vdd": vdd}
    params, _ = model_sndr.parameters(env)
    return dc_mean(params, xin, model_sndr.SEED)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--agreement-at", type=float, default=None,
                        help="the input (FS) at which the run also gives the model's mean")
    args = parser.parse_args(argv)
    folder, vdd, xin = environment("SIGNOFF_DIR"), number("SIGNOFF_VDD"), number("SIGNOFF_XIN")
    found = measured(folder, vdd, xin)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()

    if args.agreement_at is not None and xin == args.agreement_at:
        model = model_mean(folder, vdd, xin)
        print(f"model_mean = {model:.6g}")
        print(f"difference_pct = {100 * abs(model - found['mean']):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, ModelError) as error:
        sys.exit(f"loop_dc_post: {error}")
