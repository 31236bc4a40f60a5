"""Settling of the first integrator for the largest steps the loop makes.

With u = +-0.5 FS against v = -+1 the integrator takes 1.5 FS, a 0.75 FS
output step, and a -6 dBFS sine takes |y1| to 1.37 FS.  On each side the
output is charged to 0.62 FS, steps outward to 1.37 FS and then back inward
to 0.62 FS, each step with its phi2 ten times longer than normal.  Up to the
normal end of that phase the run is the same as one with the normal clock,
so the value there is compared with the one at the end of the long phase;
the largest error of the four steps is printed.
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
INNER = 0.62
STEP = 0.5
LONG = 10
END = 10e-9
# chgtol 1e-13 read the worst step within 1.2% of chgtol 1e-14 at tt and ss_hot, at 63% of
# the cpu (design notes, Cheaper block benches)
OPTIONS = ".options method=gear reltol=1e-4 vntol=1e-8 klu chgtol=1e-13\n"

# step names and their clocks in the sequence
STEPS = {"outward_up": SETTLE + 1, "inward_down": SETTLE + 2,
         "outward_down": SETTLE + 5, "inward_up": SETTLE + 6}


def sequence(centre):
    """Decisions and inputs from y1 = centre (FS) after the CMFB settles: charge to
    +0.62 FS, out to +1.37 and back, over to -0.62 FS, out to -1.37 and back."""
    decisions = [1 if k % 2 == 0 else -1 for k in range(SETTLE)]
    inputs = [0.0] * SETTLE
    decisions += [-1, -1, 1, 1, 1, 1, -1]
    inputs += [2 * (INNER - centre) - 1, STEP, -STEP, 1 - 2 * INNER, 1 - 2 * INNER, -STEP, STEP]
    return decisions, inputs


def sources(decisions, inputs, long_phases):
    """The sources of stimulus.sources, with phi2 LONG times longer in each of long_phases."""
    points, starts = [(0.0, "vdd")], [0.0]
    for k in range(len(decisions)):
        low = starts[-1] + stimulus.PERIOD / 2
        high = low + stimulus.PERIOD / 2 * (LONG if k in long_phases else 1)
        points += [(low, "vdd"), (low + stimulus.EDGE, "0"), (high, "0"), (high + stimulus.EDGE, "vdd")]
        starts.append(high)
    q = ["vdd" if v > 0 else "0" for v in decisions]
    qb = ["0" if v > 0 else "vdd" for v in decisions]
    inp = [0.9 + u * stimulus.FS / 2 for u in inputs]
    inn = [0.9 - u * stimulus.FS / 2 for u in inputs]

    text = stimulus.pwl("vclk", "clksrc", points)
    text += stimulus.pwl("vq", "qsrc", stimulus.levels(q, stimulus.PERIOD / 4, starts))
    text += stimulus.pwl("vqb", "qbsrc", stimulus.levels(qb, stimulus.PERIOD / 4, starts))
    text += stimulus.pwl("vinpsrc", "vinpsrc", stimulus.levels(inp, -stimulus.PERIOD / 4, starts))
    text += stimulus.pwl("vinnsrc", "vinnsrc", stimulus.levels(inn, -stimulus.PERIOD / 4, starts))
    return text, starts


def simulate(folder, name, decisions, inputs, long_phases=()):
    """Times of the clock starts and the differential y1 of a run."""
    clocks = len(decisions)
    text, starts = sources(decisions, inputs, long_phases)
    body = (".include \"$ROOT/benches/integrator_bench.spice\"\n"
            "vsupply supply 0 {vdd}\n" + text + OPTIONS
            + ".control\nset wr_singlescale\nset wr_vecnames\nsave y1p y1n\n"
            + f"tran 20n {starts[clocks]:.9g}\nlet y = v(y1p)-v(y1n)\nwrdata {name}.txt y\n.endc\n")
    stimulus.run(folder, name, body)
    time, (y,) = measure.read_wrdata(Path(folder) / f"{name}.txt", ["y"])
    return starts, time, y


def measured(folder):
    """({step: (step in V, settling error in %)}, smallest |y1| in FS at the outward ends).

    The start-up leaves y1 off zero by up to 0.2 FS at the hot corners, so a
    first run of the settling clocks alone finds where it is, and the main run
    charges from there.
    """
    decisions, inputs = sequence(0.0)
    starts, time, y = simulate(folder, "centre", decisions[:SETTLE], inputs[:SETTLE])
    centre = float(np.interp(starts[SETTLE] - END, time, y)) / stimulus.FS

    decisions, inputs = sequence(centre)
    starts, time, y = simulate(folder, "steps", decisions, inputs, set(STEPS.values()))
    results, reach = {}, []
    for name, clock in STEPS.items():
        moments = [starts[clock], starts[clock] + stimulus.PERIOD, starts[clock + 1]]
        before, end, end_long = (float(np.interp(moment - END, time, y)) for moment in moments)
        results[name] = (end_long - before, measure.settling_error_pct(before, end, end_long))
        if name.startswith("outward"):
            reach.append(abs(end_long) / stimulus.FS)
    return results, min(reach)


def steps(folder):
    """{step: (step in V, settling error in %)} of the four steps."""
    return measured(folder)[0]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR must be set")
    results, reach = measured(folder)
    for name, (step, error) in results.items():
        print(f"step_{name}_v = {step:.5f}")
        print(f"error_{name}_pct = {error:.3e}")
    print(f"reach_fs = {reach:.4f}")
    errors = {name: error for name, (_, error) in results.items()}
    print(f"error_pct = {measure.worst(errors, 'max')[1]:.3e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
