"""DC gain of the first OTA in its own integrator, without the rest of the loop.

The first integrator is clocked on the integrator testbench, with the second
stage's sampling network as its load and the real clock generator, chop
divider and DAC control. The input cancels the alternating DAC in every clock
but one, which leaves y1 one DAC step (0.2 V) from zero, about the reach of
y1 in the loop at xin = 0. The integrating capacitors, the CMFB sense
capacitors and the OTA inputs then keep their clocked levels in a deck held
in phi1 and one held in phi2, by the 1 GH inductors of charge_hold.py, with
every net seeded from the clocked run. The gain is read at 100 Hz from a
differential voltage injection at the OTA inputs, as in ota_ac, and gain_db
is the lower of the two phases.

The run fails where the held levels still move in the last clocks, where y1
misses its step, where the choppers do not flip once a clock, where a held
operating point lies more than 5 mV from the clocked one, or where a logic
net lies off its rail.
"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import charge_hold as hold  # noqa: E402
import measure  # noqa: E402
import ota_ac  # noqa: E402
import stimulus  # noqa: E402

BENCH = Path("benches/integrator_bench.spice")
INTEGRATOR = "first"
CELL = "first_integrator"
INSTANCE = "xint1"
CLOCKS = 20
# the step comes late, because during start-up the integrator lost it
STEP = CLOCKS - 4
DECISIONS = [1 if k % 2 == 0 else -1 for k in range(CLOCKS)]
INPUTS = [0.0 if k == STEP else decision for k, decision in enumerate(DECISIONS)]
Y1_STEP = 0.2
Y1_TOLERANCE = 0.02
PHASES = ("phi1", "phi2")
LAST = CLOCKS - 1
PHASE_END = {"phi1": (LAST + 0.49) * stimulus.PERIOD, "phi2": (LAST + 0.99) * stimulus.PERIOD}
# the held levels must have stopped moving: the same phase two clocks earlier, with the same
# decision and chopper state, must lie within this of the last
SETTLE_LIMIT_MV = 1.0
SWEEP = "ac dec 10 10 1k\n"
# the settings of the loop's clocked run. at reltol 1e-3 the chop divider raced through both
# latches and followed phi2
OPTIONS = ".options method=gear reltol=1e-4 klu chgtol=1e-13 bypass=1\n"
CHOP_CLOCKS = 4
# the testbench's load has no phi2 side, so its plates float then and are held at their
# clocked voltages, as charge_hold.py holds the floating plates between the phases
FLOATING = {"phi1": (), "phi2": ("loadnearp", "loadnearn", "loadfarp", "loadfarn")}


def bench_instance(name):
    for line in BENCH.read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0] == name:
            return tokens
    raise SystemExit(f"{BENCH} has no {name}")


def level_node(net):
    """The deck's name of a net of the integrator level."""
    ports = hold.subckt_ports(Path("cells", f"{CELL}.spice").read_text(), CELL)
    if net not in ports:
        return f"{INSTANCE}.{net}"
    return bench_instance(INSTANCE)[1 + ports.index(net)]


def node(port):
    """The deck's name of the net on an OTA port."""
    nets, _ = hold.ota_nets(INTEGRATOR)
    return level_node(nets[port])


def held_capacitors(cmc=None):
    control = cmc or node("cmc")
    capacitors = [(f"{INTEGRATOR}_ci_{side}", level_node(summing), level_node(output))
                  for side, (summing, output) in hold.integrating_nets(INTEGRATOR).items()]
    return capacitors + [(f"{INTEGRATOR}_sense_p", node("outp"), control),
                         (f"{INTEGRATOR}_sense_n", node("outn"), control)]


def checked_nodes():
    """The names of charge_hold.checked_nodes, on this deck's nets."""
    expressions = [f"v({node('inp')})", f"v({node('inn')})",
                   f"(v({node('outp')})+v({node('outn')}))/2"]
    return dict(zip(hold.checked_nodes(INTEGRATOR), expressions))


def logic_nets():
    """charge_hold's logic nets on this deck, where q and qb stand for bit and bitb."""
    return {name: {"bit": "q", "bitb": "qb"}.get(name, name) for name in hold.LOGIC_NETS}


def seeded_nodes():
    """Every net of the deck but the supplies, project cells searched down to their leaves."""
    nodes = []
    for line in BENCH.read_text().splitlines():
        tokens = line.split()
        if not tokens or tokens[0][0].lower() != "x":
            continue
        nets = [token for token in tokens[1:] if "=" not in token
                and not token.startswith("sky130_fd_pr__")]
        if Path("cells", f"{tokens[-1]}.spice").exists():
            nets = tokens[1:-1]
            nodes += hold.held_nodes(tokens[-1], tokens[0])
        nodes += [net for net in nets if net not in ("0", "vdd")]
    return list(dict.fromkeys(nodes))


def start_lines(folder, text):
    """Initial conditions that start the charge-held nodes near their clocked levels.

    Left to the operating point, the summing nodes and the CMFB control float on
    leakage, and at ss_hot the OTA spent its first eight clocks with its outputs
    near vdd. The summing nodes start at vcmi, the outputs at vcm, and the control
    at the OTA's own cm reference, its level when the outputs sit at vcm.
    """
    reference = f"{INSTANCE}.{hold.ota_nets(INTEGRATOR)[1]}.cmref"
    body = (f".include \"$ROOT/{BENCH}\"\n"
            + "vsupply supply 0 {vdd}\n" + text
            + f".control\nset num_threads=1\nop\nprint v({reference}) v(vcmi) v(vcm)\n.endc\n")
    log = stimulus.run(folder, "start", body)
    levels = {}
    for name in (reference, "vcmi", "vcm"):
        match = re.search(rf"^v\({re.escape(name)}\)\s*=\s*(\S+)", log, re.M | re.I)
        if not match:
            raise SystemExit(f"no operating point printed for {name}")
        levels[name] = float(match.group(1))
    summing = [level_node(net) for net, _ in hold.integrating_nets(INTEGRATOR).values()]
    outputs = [level_node(net) for _, net in hold.integrating_nets(INTEGRATOR).values()]
    lines = [f".ic v({net})={levels['vcmi']:.6f}" for net in summing]
    lines += [f".ic v({net})={levels['vcm']:.6f}" for net in outputs]
    lines.append(f".ic v({node('cmc')})={levels[reference]:.6f}")
    return "".join(line + "\n" for line in lines)


def clocked_values(folder, vdd):
    """Clock the integrator and read the held capacitors, the checked nodes and every net."""
    vectors = {name: f"v({plus})-v({minus})" for name, plus, minus in held_capacitors()}
    vectors.update(checked_nodes())
    names = list(vectors)
    nodes = seeded_nodes()
    saved = re.findall(r"v\(([^)]+)\)", " ".join(vectors.values())) + nodes
    text, starts = stimulus.sources(DECISIONS, INPUTS, CLOCKS)
    body = (f".include \"$ROOT/{BENCH}\"\n"
            + "vsupply supply 0 {vdd}\n" + text
            + start_lines(folder, text)
            + OPTIONS
            + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            + f"save {' '.join(f'v({net})' for net in dict.fromkeys(saved))}\n"
            + f"tran 20n {starts[CLOCKS]:.9g}\n"
            + "".join(f"let {name} = {expression}\n" for name, expression in vectors.items())
            + f"wrdata clocked.txt {' '.join(names)}\n"
            + f"wrdata nodes.txt {' '.join(f'v({net})' for net in nodes)}\n.endc\n")
    stimulus.run(folder, "clocked", body)
    time, columns = measure.read_wrdata(Path(folder) / "clocked.txt", names)
    node_time, node_columns = measure.read_wrdata(Path(folder) / "nodes.txt",
                                                  [f"v({net})" for net in nodes])
    chopper_check(node_time, dict(zip(nodes, node_columns)), vdd)
    values = {}
    for state, moment in PHASE_END.items():
        values[state] = {name: float(np.interp(moment, time, column))
                         for name, column in zip(names, columns)}
        values[state]["nodes"] = {net: float(np.interp(moment, node_time, column))
                                  for net, column in zip(nodes, node_columns)}
        earlier = moment - 2 * stimulus.PERIOD
        values[state]["drift_mv"] = max(abs(np.interp(earlier, time, column) - values[state][name])
                                        for name, column in zip(names, columns)) * 1e3
        levels = values[state]["nodes"]
        values[state]["y1_mv"] = (levels[level_node("outp")] - levels[level_node("outn")]) * 1e3
    return values


def chopper_check(time, nodes, vdd):
    """The chop divider must hold each phase through a clock and flip between clocks."""
    states = []
    for clock in range(CLOCKS - CHOP_CLOCKS, CLOCKS):
        for moment in (clock + 0.25, clock + 0.75):
            levels = [float(np.interp(moment * stimulus.PERIOD, time, nodes[net]))
                      for net in ("ca", "cb", "cda", "cdb")]
            states.append(tuple(level > vdd / 2 for level in levels))
    for index in range(0, len(states), 2):
        straight, crossed, output_straight, output_crossed = states[index]
        regular = (states[index] == states[index + 1] and straight != crossed
                   and (straight, crossed) == (output_straight, output_crossed)
                   and (index == 0 or straight != states[index - 1][0]))
        if not regular:
            raise SystemExit(f"the choppers do not flip once a clock in clock "
                             f"{CLOCKS - CHOP_CLOCKS + index // 2} of the clocked run")


def probe_deck():
    """The testbench with the probed integrator in place of the first integrator."""
    text = BENCH.read_text()
    line = " ".join(bench_instance(INSTANCE))
    if text.count(line + "\n") != 1:
        raise SystemExit(f"{BENCH}: {INSTANCE} is not on one line of its own")
    probed = line[:-len(CELL)] + f"{CELL}_probe"
    return text.replace(line + "\n", probed + "\n") + hold.probe_level(INTEGRATOR)


def fixture_lines(values):
    lines = []
    for name, plus, minus in held_capacitors(f"{INSTANCE}.probe_cmc"):
        lines.append(f"lhold_{name} {plus} hold_{name} 1e9")
        lines.append(f"vhold_{name} hold_{name} {minus} dc {values[name]:.7f}")
    return "".join(line + "\n" for line in lines)


def floating_holds(state, nodes):
    lines = []
    for index, net in enumerate(FLOATING[state]):
        lines.append(f"lstate{index} {net} state{index} 1e9")
        lines.append(f"vstate{index} state{index} 0 dc {nodes[net]:.6f}")
    return "".join(line + "\n" for line in lines)


def nodeset_lines(nodes):
    """The clocked voltages as seeds; the split nets take those of the nets they leave."""
    nets, _ = hold.ota_nets(INTEGRATOR)
    seeds = dict(nodes)
    control = seeds.pop(level_node(nets["cmc"]))
    seeds.pop(level_node(nets["cmg"]), None)
    seeds[f"{INSTANCE}.probe_cmc"] = control
    seeds[f"{INSTANCE}.probe_cmg"] = control
    for port in ("inp", "inn"):
        seeds[f"{INSTANCE}.probe_{port}"] = nodes[node(port)]
    return "".join(f".nodeset v({net})={value:.6f}\n" for net, value in seeds.items())


def probe_sources():
    gate = f"{INSTANCE}.probe"
    return (f"vinj_inp {gate}_inp {node('inp')} dc 0 ac 0\n"
            f"vinj_inn {gate}_inn {node('inn')} dc 0 ac 0\n"
            f"vinj_cm {gate}_cmg {gate}_cmc dc 0 ac 0\n")


def static_sources(state):
    """Clock, decision and input sources at their levels in the last clock."""
    clock = "{vdd}" if state == "phi1" else "0"
    high = DECISIONS[LAST] > 0
    level = INPUTS[LAST] * stimulus.FS / 2
    return (f"vclk clksrc 0 dc {clock}\n"
            f"vq qsrc 0 dc {'{vdd}' if high else '0'}\n"
            f"vqb qbsrc 0 dc {'0' if high else '{vdd}'}\n"
            f"vinpsrc vinpsrc 0 dc {0.9 + level:.9g}\n"
            f"vinnsrc vinnsrc 0 dc {0.9 - level:.9g}\n")


def analysis(state):
    checked = checked_nodes()
    checked.update({f"logic_{name}": f"v({net})" for name, net in logic_nets().items()})
    gate = f"(v({INSTANCE}.probe_inp)-v({INSTANCE}.probe_inn))"
    output = f"(v({node('outp')})-v({node('outn')}))"
    return (".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nop\n"
            + "".join(f"let {name} = {expression}\n" for name, expression in checked.items())
            + "".join(f"print {name}\n" for name in checked)
            + ota_ac.INJECTIONS["differential_voltage"] + SWEEP
            + f"let gain = {output}/{gate}\n"
            + f"wrdata {state}_gain.txt gain\n.endc\n")


def held_phase(env, values, state):
    """{figure: value} of the integrator held at the end of a phase."""
    folder = env["SIGNOFF_DIR"]
    text = (probe_deck()
            + "vsupply supply 0 {vdd}\n" + static_sources(state)
            + fixture_lines(values[state])
            + floating_holds(state, values[state]["nodes"])
            + nodeset_lines(values[state]["nodes"])
            + probe_sources()
            + analysis(state))
    log = stimulus.run(folder, f"held_{state}", text)
    figures = hold.held_op_figures(log, values[state], INTEGRATOR, state, env["vdd"], state)
    try:
        freq, (gain,) = measure.read_wrdata(Path(folder) / f"{state}_gain.txt", ["gain"])
        figures["gain_db"] = measure.dc_gain_db(freq, gain, at=100.0)
    except measure.MeasureError as error:
        raise SystemExit(f"{state}: {error}") from None
    return figures


def main():
    env = hold.environment()
    values = clocked_values(env["SIGNOFF_DIR"], env["vdd"])
    for state in PHASES:
        if values[state]["drift_mv"] > SETTLE_LIMIT_MV:
            print(f"drift_{state}_mv = {values[state]['drift_mv']:.3f}")
            raise SystemExit(f"the held levels still move by {values[state]['drift_mv']:.2f} mV "
                             f"over the last two clocks at the end of {state}")
        if abs(abs(values[state]["y1_mv"]) - Y1_STEP * 1e3) > Y1_TOLERANCE * 1e3:
            raise SystemExit(f"y1 is {values[state]['y1_mv']:.1f} mV at the end of {state}, "
                             f"not one dac step of {Y1_STEP * 1e3:.0f} mV")
    found = {state: held_phase(env, values, state) for state in PHASES}
    for state, figures in found.items():
        print(f"gain_{state}_db = {figures['gain_db']:.3f}")
        print(f"op_error_{state}_mv = {figures['op_error_mv']:.3f}")
        print(f"logic_rail_{state}_mv = {figures['logic_rail_mv']:.3f}")
        print(f"drift_{state}_mv = {values[state]['drift_mv']:.3f}")
        print(f"y1_{state}_mv = {values[state]['y1_mv']:.1f}")
    for name, kind in (("gain_db", "min"), ("op_error_mv", "max")):
        _, worst = measure.worst({state: figures[name] for state, figures in found.items()}, kind)
        print(f"{name} = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
