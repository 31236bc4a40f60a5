"""Gain and phase margins of the OTA in every feedback network of the loop.

Four networks (each integrator in its hold phase phi1 and its integrating
phase phi2) are held at their clocked operating points.  The differential loop
is broken at the OTA inputs and the common-mode loop between cmc and cmg.
Neither break point has a load much lighter than its source, so each loop gain
is taken from a voltage and a current injection (Middlebrook).
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import charge_hold as hold  # noqa: E402
import measure  # noqa: E402
import stimulus  # noqa: E402

SWEEP = "ac dec 20 100 2g\n"
# below this the cm loop is shunted by the off-state leakage of the cmfb switches at
# the hot corners, which the refresh in every clock period overrides
CM_FROM = 10e3
INJECTIONS = {
    "differential_voltage": "alter vinj_inp acmag=0.5\nalter vinj_inn acmag=-0.5\n",
    "differential_current": ("alter vinj_inp acmag=0\nalter vinj_inn acmag=0\n"
                             "alter iinj_inp acmag=0.5\nalter iinj_inn acmag=-0.5\n"),
    "common_voltage": "alter iinj_inp acmag=0\nalter iinj_inn acmag=0\nalter vinj_cm acmag=1\n",
    "common_current": "alter vinj_cm acmag=0\nalter iinj_cm acmag=1\n",
}


def analysis(integrator):
    instance = hold.INTEGRATORS[integrator][0]
    probe = f"xdut.{instance}.probe"
    gate = f"(v({probe}_inp)-v({probe}_inn))"
    network = f"(v({hold.node(integrator, 'inp')})-v({hold.node(integrator, 'inn')}))"
    output = f"(v({hold.node(integrator, 'outp')})-v({hold.node(integrator, 'outn')}))"
    results = {
        "differential_voltage": (f"let ratio = -{network}/{gate}\nlet gain = {output}/{gate}\n",
                                 "ratio gain"),
        "differential_current": ("let ratio = i(vinj_inp)-i(vinj_inn)\n", "ratio"),
        "common_voltage": (f"let ratio = -v({probe}_cmc)/v({probe}_cmg)\n", "ratio"),
        "common_current": ("let ratio = i(vinj_cm)\n", "ratio"),
    }
    text = ".control\nset wr_singlescale\nset wr_vecnames\nop\n" + hold.op_print(integrator)
    for name, injection in INJECTIONS.items():
        lets, vectors = results[name]
        text += injection + SWEEP + lets + f"wrdata {integrator}_{{phase}}_{name}.txt {vectors}\n"
    return text + ".endc\n"


def loop_gain(folder, network, kind):
    """Return ratio from the voltage run and the current ratio of the current run."""
    freq, columns = measure.read_wrdata(folder / f"{network}_{kind}_voltage.txt",
                                        ["ratio", "gain"] if kind == "differential" else ["ratio"])
    freq_current, (current,) = measure.read_wrdata(folder / f"{network}_{kind}_current.txt",
                                                   ["ratio"])
    if len(freq_current) != len(freq):
        raise measure.MeasureError(f"{network}: the two injections have different sweeps")
    # current injected at the gate side: 1 differential, 1 common mode
    current_ratio = current / (1.0 - current)
    loop = measure.double_injection(columns[0], current_ratio)
    gain = columns[1] if kind == "differential" else None
    return freq, loop, gain


def networks(env, values, margins=True):
    """Gain and both margins of the four networks at the clocked operating points.

    The model takes the gains alone, so it can leave the margins out.
    """
    folder = env["SIGNOFF_DIR"]
    gains, differential, common, op_errors, rails = {}, {}, {}, {}, {}
    for integrator in hold.INTEGRATORS:
        for phase in ("phi1", "phi2"):
            network = f"{integrator}_{phase}"
            text = hold.held_deck(integrator, phase, values,
                                  analysis(integrator).replace("{phase}", phase))
            log = stimulus.run(folder, network, text)
            op_errors[network] = hold.op_error_mv(log, values[phase], integrator)
            rails[network] = hold.logic_rail_mv(log, phase, env["vdd"])
            if op_errors[network] > hold.OP_LIMIT_MV:
                print(f"op_error_mv = {op_errors[network]:.3f}")
                raise SystemExit(f"the held operating point of {network} is "
                                 f"{op_errors[network]:.2f} mV from the clocked one")
            freq, loop, gain = loop_gain(folder, network, "differential")
            gains[network] = measure.dc_gain_db(freq, gain, at=100.0)
            if not margins:
                continue
            differential[network], _ = measure.phase_margin(freq, loop)
            freq, loop, _ = loop_gain(folder, network, "common")
            common[network], _ = measure.phase_margin(freq[freq >= CM_FROM], loop[freq >= CM_FROM])
    return gains, differential, common, op_errors, rails


def main():
    env = hold.environment()
    gains, differential, common, op_errors, rails = networks(env, hold.clocked_values(env))
    for network in gains:
        print(f"gain_{network}_db = {gains[network]:.3f}")
        print(f"pm_diff_{network}_deg = {differential[network]:.2f}")
        print(f"pm_cm_{network}_deg = {common[network]:.2f}")
        print(f"op_error_{network}_mv = {op_errors[network]:.3f}")
        print(f"logic_rail_{network}_mv = {rails[network]:.3f}")
    print(f"gain_db = {measure.worst(gains, 'min')[1]:.3f}")
    print(f"pm_diff_deg = {measure.worst(differential, 'min')[1]:.2f}")
    print(f"pm_cm_deg = {measure.worst(common, 'min')[1]:.2f}")
    print(f"op_error_mv = {measure.worst(op_errors, 'max')[1]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
