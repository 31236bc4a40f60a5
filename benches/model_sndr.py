"""SNDR of the loop model at one corner, from block simulations at that corner.

The block figures come from the block benches' own code, and the comparator
bench runs on its ramp narrowed to +-0.4 mV over 8 us to keep the bench near
150 CPU-s, because a fault on the sndr row reruns it at every corner.
"""

import dataclasses
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
import charge_hold as hold  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402
import ota_ac  # noqa: E402
import ota_swing  # noqa: E402
import settling  # noqa: E402
import stimulus  # noqa: E402
from model.loop import noise_density, noise_shares, predict_sndr  # noqa: E402
from model.parameters import ModelError, Parameters  # noqa: E402

# signal and noise powers averaged over four noise seeds
SEED = 1
RUNS = 4

# the comparator bench's ramp narrowed to +-0.4 mV over 8 us, with +-0.016 mV of it in 5 uV steps
RAMP = {"span=3m": "span=0.4m", "ramp_time=30u": "ramp_time=8u"}
CAP_CORNERS = {"nom": "typ", "high": "high", "low": "low"}


def cap_corner(header):
    """The MIM corner of the corner's model header."""
    found = set(re.findall(r"parameters_cap_(\w+)\.spice", Path(header).read_text()))
    if len(found) != 1 or not found <= set(CAP_CORNERS):
        raise SystemExit(f"{header}: expected one of parameters_cap_{{nom,high,low}}.spice, "
                         f"found {sorted(found) or 'none'}")
    return CAP_CORNERS[found.pop()]


def comparator(folder):
    """(offset_mv, hysteresis_mv) from the comparator bench on a shorter ramp."""
    body = stimulus.deck_body("benches/comparator.sp")
    for old, new in RAMP.items():
        if body.count(old) != 1:
            raise SystemExit(f"benches/comparator.sp: expected {old} once")
        body = body.replace(old, new)
    # the fixture's bit load is a kit inverter, which signoff adds to deck benches alone
    body = stimulus.kit_cell(folder, "sky130_fd_sc_hd__inv_1") + body
    log = stimulus.run(folder, "comparator", body)
    figures = []
    for name in ("offset_mv", "hysteresis_mv"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if not match:
            raise SystemExit(f"the comparator run printed no {name}")
        figures.append(float(match.group(1)))
    return figures


def figures(env):
    """{'bench.name': value} of every figure the model takes."""
    folder = env["SIGNOFF_DIR"]
    found = {}

    # held decks
    values = hold.clocked_values(env)
    gains, _, _, _, _ = ota_ac.networks(env, values, margins=False)
    found.update({f"ota_ac.gain_{network}_db": gain for network, gain in gains.items()})
    found.update({f"noise.{name}": value for name, value in noise.figures(env, values).items()})

    # integrator steps and walk
    found["settling.error_pct"] = max(error for _, error in settling.steps(folder).values())
    ota_swing.walk(folder)
    _, (vout, vin) = measure.read_wrdata(Path(folder) / "swing.txt", ["vout", "vin"])
    gain_db, swing_v, span_v, bounded = measure.swing_bound(vout, vin)
    found.update({"ota_swing.gain_db": gain_db, "ota_swing.swing_v": swing_v,
                  "ota_swing.span_v": span_v, "ota_swing.swing_bounded": float(bounded),
                  "ota_swing.offset_mv": 1e3 * measure.input_offset(vout, vin)})

    # comparator
    found["comparator.offset_mv"], found["comparator.hysteresis_mv"] = comparator(folder)
    return found


def parameters(env):
    """The model's parameters at the corner of env."""
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise SystemExit(f"SIGNOFF_TEMP = {os.environ.get('SIGNOFF_TEMP')!r} is not a number") from None
    found = figures(env)
    params = Parameters.from_figures(found, temperature, cap_corner(env["SIGNOFF_HEADER"]))
    return params, found


def main():
    params, found = parameters(hold.environment())
    sndr = predict_sndr(params, SEED, runs=RUNS)

    print(f"sndr_db = {sndr:.3f}")
    plain = dataclasses.replace(params, chop=False)
    print(f"sndr_plain_db = {predict_sndr(plain, SEED, runs=RUNS):.3f}")

    # expected in-band shares in both modes, and the 1 kHz density of the model's input noise
    for part, share in noise_shares(params).items():
        print(f"share_{part}_pct = {share:.2f}")
    for part, share in noise_shares(params, chop=False).items():
        print(f"share_{part}_plain_pct = {share:.2f}")
    print(f"sequence_1k_nv = {noise_density(params, 1e3) * 1e9:.2f}")

    printed = dict(vars(params))
    # the block figures behind the parameters, where their names differ
    for name, value in found.items():
        printed.setdefault(name.replace(".", "_"), value)
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, measure.MeasureError) as error:
        sys.exit(f"model: {error}")
