"""Gain and phase margins of the OTA in every feedback network of the loop.

Each network is a state of the clock, held at its clocked operating point.
The first integrator is checked in phi1, in phi1d alone (Cs2 still on y1
behind its floating near plate), in the gap where every switch is open, and in
phi2.  The second integrator is checked in phi1, the gap and phi2.  The other
moments of a clock add no network.  While p2d alone is high each OTA sees the
gap's network, because only a far plate behind an open sum switch has moved,
and the gap after phi2d has the switches and logic of the gap after phi1d.
For the second OTA phi1d is the gap as well, since its comparator is reset in
both.  After phi2 the first OTA also passes through the chop state, where its
output chopper is open.  Ci is then on the far side of the chopper and only the
common-mode loop is closed, so that network has no gain or differential margin.

The differential loop is broken at the OTA inputs and the common-mode loop
between cmc and cmg.  Neither break point has a load much lighter than its
source, so each loop gain is taken from a voltage and a current injection
(Middlebrook).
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


def analysis(integrator, loops=("differential", "common")):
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
        if name.split("_")[0] not in loops:
            continue
        lets, vectors = results[name]
        text += injection + SWEEP + lets + f"wrdata {integrator}_{{state}}_{name}.txt {vectors}\n"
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


NETWORKS = {"first": ("phi1", "phi1d", "gap", "phi2", "chop"), "second": ("phi1", "gap", "phi2")}
PHASES = ("phi1", "phi2")
COMMON_ONLY = ("chop",)
FIGURES = ("gain_db", "pm_diff_deg", "crossover_mhz", "pm_cm_deg", "op_error_mv", "logic_rail_mv")
COMMON_FIGURES = ("pm_cm_deg", "crossover_cm_mhz", "op_error_mv", "logic_rail_mv")


def held_network(env, values, integrator, state, margins=True):
    """{figure: value} of one network at its clocked operating point."""
    folder = env["SIGNOFF_DIR"]
    network = f"{integrator}_{state}"
    loops = ("common",) if state in COMMON_ONLY else ("differential", "common")
    deck = analysis(integrator, loops).replace("{state}", state)
    text = hold.held_deck(integrator, state, values, deck)
    log = stimulus.run(folder, network, text)
    figures = hold.held_op_figures(log, values[state], integrator, state, env["vdd"], network)
    if state in COMMON_ONLY:
        freq, loop, _ = loop_gain(folder, network, "common")
        above = freq >= CM_FROM
        figures["pm_cm_deg"], crossover = measure.phase_margin(freq[above], loop[above])
        figures["crossover_cm_mhz"] = crossover / 1e6
        return figures
    freq, loop, gain = loop_gain(folder, network, "differential")
    figures["gain_db"] = measure.dc_gain_db(freq, gain, at=100.0)
    if margins:
        figures["pm_diff_deg"], crossover = measure.phase_margin(freq, loop)
        figures["crossover_mhz"] = crossover / 1e6
        freq, loop, _ = loop_gain(folder, network, "common")
        figures["pm_cm_deg"], _ = measure.phase_margin(freq[freq >= CM_FROM], loop[freq >= CM_FROM])
    return figures


def networks(env, values, margins=True):
    """Gain and both margins of every network at the clocked operating points.

    The model takes the gains alone, and without margins only the phases are
    run: a network between them differs from its phase in capacitance alone,
    which leaves the gain at 100 Hz where it is.  The chop network has the
    common-mode margin alone.
    """
    gains, differential, common, op_errors, rails = {}, {}, {}, {}, {}
    for integrator, states in NETWORKS.items():
        for state in states if margins else PHASES:
            network = f"{integrator}_{state}"
            figures = held_network(env, values, integrator, state, margins)
            op_errors[network] = figures["op_error_mv"]
            rails[network] = figures["logic_rail_mv"]
            if state not in COMMON_ONLY:
                gains[network] = figures["gain_db"]
            if margins:
                common[network] = figures["pm_cm_deg"]
                if state not in COMMON_ONLY:
                    differential[network] = figures["pm_diff_deg"]
    return gains, differential, common, op_errors, rails


def main():
    env = hold.environment()
    values = hold.clocked_values(env)
    found, printed = {}, {}
    for integrator, states in NETWORKS.items():
        for state in states:
            network = f"{integrator}_{state}"
            found[network] = held_network(env, values, integrator, state)
            printed[network] = COMMON_FIGURES if state in COMMON_ONLY else FIGURES
    for network, figures in found.items():
        for name in printed[network]:
            quantity, unit = name.rsplit("_", 1)
            digits = 3 if unit in ("db", "mv") else 2
            print(f"{quantity}_{network}_{unit} = {figures[name]:.{digits}f}")
    for name, kind, digits in (("gain_db", "min", 3), ("pm_diff_deg", "min", 2),
                               ("pm_cm_deg", "min", 2), ("op_error_mv", "max", 3)):
        worst = measure.worst({network: figures[name] for network, figures in found.items()
                               if name in printed[network]}, kind)
        print(f"{name} = {worst[1]:.{digits}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
