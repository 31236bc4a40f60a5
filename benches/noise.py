"""Input-referred noise of the first integrator's OTA in its phi2 network.

An estimate from .noise at the held operating point: ngspice's devices are
silent in a transient, so the clocked circuit's sampled noise is not simulated.
The default sparse solver is used because KLU breaks .noise.  Besides the
density at 1 kHz, the white floor (0.5 to 5 MHz) and the 1/f coefficient of
S(f) = white^2 + flicker_k / f (fitted from 100 Hz to 2 kHz) are printed.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import charge_hold as hold  # noqa: E402
import measure  # noqa: E402
import spectrum  # noqa: E402
import stimulus  # noqa: E402


def main():
    env = hold.environment()
    folder = env["SIGNOFF_DIR"]
    values = hold.clocked_values(env)
    output = f"v({hold.node('first', 'outp')}, {hold.node('first', 'outn')})"
    text = hold.held_deck("first", "phi2", values,
                          ".control\nset wr_singlescale\nset wr_vecnames\nop\n"
                          + hold.op_print("first")
                          + "alter vinj_inp acmag=1\n"
                          + f"noise {output} vinj_inp dec 20 100 10meg\n"
                          + "setplot noise1\nwrdata noise.txt inoise_spectrum\n.endc\n")
    log = stimulus.run(folder, "noise", text)
    error = hold.op_error_mv(log, values["phi2"], "first")
    rail = hold.logic_rail_mv(log, "phi2", env["vdd"])
    freq, (noise_density,) = measure.read_wrdata(folder / "noise.txt", ["inoise_spectrum"])
    density = float(np.exp(np.interp(np.log(1e3), np.log(freq), np.log(noise_density))))
    print(f"vn_1k_nv = {density * 1e9:.2f}")
    print(f"op_error_mv = {error:.3f}")
    print(f"logic_rail_mv = {rail:.3f}")
    if error > hold.OP_LIMIT_MV:
        print(f"the held operating point is {error:.2f} mV from the clocked one", file=sys.stderr)
        return 1

    try:
        white = spectrum.white_floor(freq, noise_density)
        flicker = spectrum.flicker_coefficient(freq, noise_density, white)
    except spectrum.SpectrumError as fault:
        print(f"noise fit: {fault}", file=sys.stderr)
        return 1
    print(f"white_nv = {white * 1e9:.2f}")
    print(f"flicker_k = {flicker:.4e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
