"""Settling of the first integrator for the largest step the loop makes.

With u = -0.5 FS and v = +1 the integrator takes 1.5 FS, a 0.75 FS output
step, and the loop does so from |y1| near 1.25 FS.  Both directions are run
with the stepping phi2 ten times longer than normal.  Up to the normal end of
that phase the run is the same as one with the normal clock, so the value
there is compared with the one at the end of the long phase; the larger error
is printed.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import stimulus  # noqa: E402

SETTLE = 12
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


def simulate(folder, direction):
    decisions, inputs = sequence(direction)
    clocks = len(decisions)
    text, starts = stimulus.sources(decisions, inputs, clocks, long_phase=clocks - 1)
    step_start = starts[clocks - 1] + stimulus.PERIOD / 2
    name = f"step_{'down' if direction > 0 else 'up'}"
    body = (".include \"$ROOT/benches/integrator_bench.spice\"\n"
            "vsupply supply 0 {vdd}\n" + text
            + ".options method=gear reltol=1e-4 vntol=1e-8 klu\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\nsave y1p y1n\n"
            + f"tran 20n {starts[clocks]:.9g}\nlet y = v(y1p)-v(y1n)\nwrdata {name}.txt y\n.endc\n")
    stimulus.run(folder, name, body)
    time, (y,) = measure.read_wrdata(Path(folder) / f"{name}.txt", ["y"])
    before = float(np.interp(starts[clocks - 1] - END, time, y))
    end = float(np.interp(step_start + stimulus.PERIOD / 2 - END, time, y))
    end_long = float(np.interp(starts[clocks] - END, time, y))
    return before, end, end_long


def steps(folder):
    """{direction: (step in V, settling error in %)} of both steps."""
    results = {}
    for direction, label in ((1, "down"), (-1, "up")):
        before, end, end_long = simulate(folder, direction)
        results[label] = (end_long - before, measure.settling_error_pct(before, end, end_long))
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR must be set")
    results = steps(folder)
    for label, (step, error) in results.items():
        print(f"step_{label}_v = {step:.5f}")
        print(f"error_{label}_pct = {error:.3e}")
    errors = {label: error for label, (_, error) in results.items()}
    print(f"error_pct = {measure.worst(errors, 'max')[1]:.3e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
