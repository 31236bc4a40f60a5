"""Incremental gain and usable swing of the first OTA in its clocked integrator.

After the CMFB settles at y1 near 0, three large steps take the output to
about +1.2 V differential, past the OTA's usable swing, and it then walks
down to about -1.4 V: in 45 mV steps (u = 0.775 FS against v = +1) beyond
+-0.65 V, where the swing is found, and in 90 mV steps (u = 0.55 FS) between,
where the gain is read.  The OTA's own differential input and output are
read at the end of every phi2 of the walk, inside the choppers, where the
OTA's offset stays put while the choppers swap its terminals every clock.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import ota_swing_post  # noqa: E402
import stimulus  # noqa: E402

SETTLE = 12
JUMP = 3
# (input u, clocks) of the walk's three stretches: +1.2 to +0.66 V, on to -0.69 V, on to -1.45 V
WALK = ((0.775, 12), (0.55, 15), (0.775, 17))
END = 10e-9


def walk(folder):
    """Run the walk and write the OTA's output and input at the end of every phi2 to swing.txt."""
    steps = [u for u, count in WALK for _ in range(count)]
    decisions = [1 if k % 2 == 0 else -1 for k in range(SETTLE)] + [-1] * JUMP + [1] * len(steps)
    inputs = [0.0] * SETTLE + [1.0] * JUMP + steps
    clocks = len(decisions)
    text, starts = stimulus.sources(decisions, inputs, clocks)
    # bypass: the same gain and a swing within 2 mV at ss_cold (design notes, Cost of the loop
    # run); chgtol 1e-13: the same gain within 0.002 dB and offset within 1 uV in a mismatch
    # sample at ss_cold, at 56% of the cpu (design notes, Cheaper block benches)
    body = (".include \"$ROOT/benches/integrator_bench.spice\"\n"
            "vsupply supply 0 {vdd}\n" + text
            + ".options method=gear reltol=1e-3 vntol=1e-8 klu bypass=1 chgtol=1e-13\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + "save xint1.ota_outp xint1.ota_outn xint1.ota_inp xint1.ota_inn\n"
            + f"tran 20n {starts[clocks]:.9g}\n"
            + "let vout = v(xint1.ota_outp)-v(xint1.ota_outn)\n"
            + "let vin = v(xint1.ota_inp)-v(xint1.ota_inn)\n"
            + "wrdata ramp.txt vout vin\n.endc\n")
    stimulus.run(folder, "ramp", body)
    time, (vout, vin) = measure.read_wrdata(Path(folder) / "ramp.txt", ["vout", "vin"])
    moments = np.array(starts[SETTLE + JUMP:clocks + 1]) - END
    samples = np.column_stack([moments, np.interp(moments, time, vout),
                               np.interp(moments, time, vin)])
    np.savetxt(Path(folder) / "swing.txt", samples, header="time vout vin", comments="")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR must be set")
    walk(folder)
    ota_swing_post.main()
    return 0


if __name__ == "__main__":
    sys.exit(main())
