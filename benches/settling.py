"""Settling of the first integrator for the largest step the loop makes.

With u = -0.5 FS and v = +1 the integrator takes 1.5 FS, a 0.75 FS output
step, and the loop does so from |y1| near 1.25 FS.  Both directions are run,
each once with the normal phase and once with the stepping phi2 ten times
longer; the larger end-of-phase error is printed.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import stimulus  # noqa: E402

SETTLE = 16
CHARGE = 5
END = 10e-9


def sequence(direction):
    """Decisions and inputs: CMFB settling at y1 near 0, charging to the extreme, the step."""
    u = -0.5 * direction
    decisions = [1 if k % 2 == 0 else -1 for k in range(SETTLE)]
    inputs = [0.0] * SETTLE
    decisions += [-direction] * CHARGE + [direction]
    inputs += [u] * (CHARGE + 1)
    return decisions, inputs


def simulate(folder, direction, long_phase):
    decisions, inputs = sequence(direction)
    clocks = len(decisions)
    text, starts = stimulus.sources(decisions, inputs, clocks,
                                    clocks - 1 if long_phase else None)
    stop = starts[clocks]
    name = f"step_{'down' if direction > 0 else 'up'}_{'long' if long_phase else 'normal'}"
    body = (".include \"$ROOT/benches/integrator_bench.spice\"\n"
            "vsupply supply 0 {vdd}\n" + text
            + ".options method=gear reltol=1e-5 vntol=1e-8\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\nsave y1p y1n\n"
            + f"tran 20n {stop:.9g}\nlet y = v(y1p)-v(y1n)\nwrdata {name}.txt y\n.endc\n")
    stimulus.run(folder, name, body)
    time, (y,) = measure.read_wrdata(Path(folder) / f"{name}.txt", ["y"])
    before = float(np.interp(starts[clocks - 1] - END, time, y))
    end = float(np.interp(stop - END, time, y))
    return before, end


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR must be set")
    errors = {}
    for direction, label in ((1, "down"), (-1, "up")):
        before, end = simulate(folder, direction, long_phase=False)
        before_long, end_long = simulate(folder, direction, long_phase=True)
        errors[label] = measure.settling_error_pct(before, end, end_long)
        print(f"step_{label}_v = {end_long - before_long:.5f}")
        print(f"error_{label}_pct = {errors[label]:.4f}")
    print(f"error_pct = {measure.worst(errors, 'max')[1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
