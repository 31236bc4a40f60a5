"""Start-up time from the startup bench's waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

VCM = 0.9
WINDOW = 0.05
HOLD_AFTER = 5e-6
BEFORE_EDGE = 5e-9


def phase_ends(time, clk, vdd):
    """Moments just before every clock edge, where the integrators have settled."""
    logic = np.asarray(clk) > vdd / 2
    edges = np.nonzero(logic[1:] != logic[:-1])[0] + 1
    return time[edges] - BEFORE_EDGE


def start_time(time, supply, clk, bit, common_modes, vdd):
    """Seconds from 90% of vdd until every common mode, read at the end of each
    phase, stays within 50 mV of vcm and the bit toggles.  Raises where the run
    is too short to decide."""
    time = np.asarray(time, dtype=float)
    above = np.nonzero(np.asarray(supply) >= 0.9 * vdd)[0]
    if len(above) == 0:
        raise ValueError("the supply never reaches 90% of vdd")
    ramp_done = time[above[0]]
    moments = phase_ends(time, clk, vdd)
    if len(moments) < 2:
        raise ValueError("the clock does not run")

    settled = ramp_done
    for common in common_modes:
        samples = np.interp(moments, time, np.asarray(common, dtype=float))
        outside = np.nonzero(np.abs(samples - VCM) > WINDOW)[0]
        if len(outside):
            if outside[-1] + 1 >= len(moments):
                raise ValueError("a common mode is still outside the window at the end")
            settled = max(settled, moments[outside[-1] + 1])
    if time[-1] - settled < HOLD_AFTER:
        raise ValueError("the run ends too soon after the common modes settle")

    logic = np.asarray(bit) > vdd / 2
    edges = np.nonzero(logic[1:] != logic[:-1])[0] + 1
    edges = edges[time[edges] >= ramp_done]
    if len(edges) < 2:
        raise ValueError("the bit does not toggle after the supply ramp")
    toggles = time[edges]
    first = toggles[0]
    if first < settled:
        later = toggles[toggles >= settled]
        if len(later) == 0:
            raise ValueError("the bit does not toggle after the common modes settle")
        first = settled
    return max(settled, first) - ramp_done


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise SystemExit("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    names = ["v(vdd)", "v(clk)", "v(bit)", "cm1", "cm2"]
    time, (supply, clk, bit, cm1, cm2) = measure.read_wrdata(Path(folder) / "startup.txt", names)
    seconds = start_time(time, supply, clk, bit, [cm1, cm2], float(vdd))
    print(f"start_us = {seconds * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
