"""Input-referred noise of the first integrator's OTA in its phi2 network.

An estimate from .noise at the held operating point: ngspice's devices are
silent in a transient, so the clocked circuit's sampled noise is not simulated.
The default sparse solver is used because KLU breaks .noise.  Besides the
density at 1 kHz, the white floor (0.5 to 5 MHz) and the 1/f coefficient of
S(f) = white^2 + flicker_k / f (matched in power from 30 Hz to 2 kHz) are
printed.
The charge that a clock keeps is set by the voltage across the sampling
capacitors at the end of phi2, so the OTA's own thermal noise across them,
integrated over frequency, is what one clock samples.  bandwidth_hz is that
variance over white^2, the bandwidth that turns the white floor into the
sampled variance.  A noiseless behavioural source takes the differential
voltage across both capacitors as the output of a second noise run.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import charge_hold as hold  # noqa: E402
import measure  # noqa: E402
import spectrum  # noqa: E402
import stimulus  # noqa: E402

SWEEP = "dec 20 10 1g"


def ota_devices():
    """Output noise vectors of each transistor of the first OTA, total and 1/f."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    found = re.search(r"^\.subckt\s+ota\s.*?^\.ends", text, re.M | re.S | re.I)
    if not found:
        found = re.search(r"^\.subckt\s+ota\s.*?^\.ends", Path("cells/ota.spice").read_text(),
                          re.M | re.S | re.I)
    vectors = []
    for line in found.group(0).splitlines():
        tokens = line.lower().split()
        models = [token for token in tokens[1:] if token.startswith("sky130_fd_pr__") and "fet" in token]
        if tokens and tokens[0].startswith("x") and models:
            name = f"onoise.m.xdut.xint1.xota.{tokens[0]}.m{models[0]}"
            vectors.append((name, f"{name}.1overf"))
    if not vectors:
        raise SystemExit("no transistor found in the ota subcircuit")
    return vectors


def figures(env, values):
    """{name: value} of the first OTA's noise at the clocked operating point of phi2."""
    folder = env["SIGNOFF_DIR"]
    output = f"v({hold.node('first', 'outp')}, {hold.node('first', 'outn')})"
    plates = "xdut." + hold.INTEGRATORS["first"][0]
    probe = (f"bsampled sampled 0 v=v({plates}.nearp)-v({plates}.farp)"
             f"-v({plates}.nearn)+v({plates}.farn)\nrsampled sampled 0 1meg\n")
    devices = ota_devices()
    names = " ".join(name for pair in devices for name in pair)
    # the second noise run puts its spectra, one vector for each device, in noise3
    text = hold.held_deck("first", "phi2", values,
                          probe + ".control\nset wr_singlescale\nset wr_vecnames\nop\n"
                          + hold.op_print("first")
                          + "alter vinj_inp acmag=1\n"
                          + f"noise {output} vinj_inp {SWEEP}\n"
                          + "setplot noise1\nwrdata noise.txt inoise_spectrum\n"
                          + f"noise v(sampled) vinj_inp {SWEEP} 1\n"
                          + f"setplot noise3\nwrdata sampled.txt {names}\n.endc\n")
    log = stimulus.run(folder, "noise", text)
    error = hold.op_error_mv(log, values["phi2"], "first")
    rail = hold.logic_rail_mv(log, "phi2", env["vdd"])
    freq, (noise_density,) = measure.read_wrdata(folder / "noise.txt", ["inoise_spectrum"])
    density = float(np.exp(np.interp(np.log(1e3), np.log(freq), np.log(noise_density))))
    results = {"vn_1k_nv": density * 1e9, "op_error_mv": error, "logic_rail_mv": rail}
    if error > hold.OP_LIMIT_MV:
        raise SystemExit(f"the held operating point is {error:.2f} mV from the clocked one")

    try:
        white = spectrum.white_floor(freq, noise_density)
        results["white_nv"] = white * 1e9
        results["flicker_k"] = spectrum.flicker_coefficient(freq, noise_density, white)
        freq, columns = measure.read_wrdata(folder / "sampled.txt",
                                            [name for pair in devices for name in pair])
        total, flicker = np.array(columns[0::2]), np.array(columns[1::2])
        thermal = np.sqrt(np.sum(total ** 2 - flicker ** 2, axis=0))
        results["bandwidth_hz"] = spectrum.integrated_power(freq, thermal) / white ** 2
    except spectrum.SpectrumError as fault:
        raise SystemExit(f"noise fit: {fault}") from None
    return results


def main():
    env = hold.environment()
    results = figures(env, hold.clocked_values(env))
    print(f"vn_1k_nv = {results['vn_1k_nv']:.2f}")
    print(f"op_error_mv = {results['op_error_mv']:.3f}")
    print(f"logic_rail_mv = {results['logic_rail_mv']:.3f}")
    print(f"white_nv = {results['white_nv']:.2f}")
    print(f"flicker_k = {results['flicker_k']:.4e}")
    print(f"bandwidth_hz = {results['bandwidth_hz']:.4e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
