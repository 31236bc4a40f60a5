"""Clocked operating points and the charge-holding fixtures of the ac and noise benches.

The integrating capacitors, the CMFB sense capacitors and the OTA inputs hold
their dc level by charge alone, so a plain operating point is meaningless
there.  The loop is first clocked at the corner at xin = 0; the voltage across
each of those capacitors at the end of a phase is then held in the small-signal
decks by a 1 GH inductor in series with a dc source, which closes every loop at
dc and leaves it open from a few hertz up.

A held deck may also stand between the phases.  Its bench clock is static, and
the clock generator's delay node that ends the state (the trailing delay for
phi1d alone, the non-overlap delay for the gap) is held the same way at its
clocked value, so the next edge never comes.  The plates and CMFB refresh
capacitors that no closed switch reaches in the state are held to ground at
their clocked voltages as well.

The chop state follows the last fall of phi2, while the chop divider has the
first OTA's output chopper open.  The first integrator's outputs then float
with Ci, and the divider's delay node that closes the output chopper is held
beside the clock generator's.
"""

import dataclasses
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402
import stimulus  # noqa: E402

# the held levels are read in the last clock of 32: the OTA input and output common modes,
# which charge alone and the sc cmfb set, lie within 0.4 mV of their level at clock 38 by
# clock 30 at all five corners (design notes, Cheaper block benches)
CLOCKS = 32
OP_LIMIT_MV = 5.0
INTEGRATORS = {"first": ("xint1", "first_integrator"), "second": ("xint2", "second_integrator")}
# end of each phase within the last whole clock period, phi1 first
PHASE_END = {"phi1": (CLOCKS - 2) * 1e-6 + 0.49e-6, "phi2": (CLOCKS - 2) * 1e-6 + 0.99e-6}
# the run goes on past the fall of phi2 that ends it, to the chopper flip that follows
CLOCKED_STOP = (CLOCKS - 1) * 1e-6 + 40e-9
SWITCH_CLOCKS = ("p1", "p1d", "p2", "p2d")
REFRESH_NETS = ("refreshop", "refreshon", "refreshcp", "refreshcn")


@dataclasses.dataclass(frozen=True)
class State:
    clock: str
    closed: tuple
    delay: str = ""
    floating: tuple = ()
    output_chopper_open: bool = False


# phi1d: p1 has fallen and the input switches still sample; gap: every switch open;
# chop: every switch open after phi2, with the first OTA parted from its outputs
STATES = {
    "phi1": State("{vdd}", ("p1", "p1d")),
    "phi1d": State("0", ("p1d",), "delay1_slow", ("nearp", "nearn")),
    "gap": State("0", (), "feedback1_slow", ("nearp", "nearn", "farp", "farn")),
    "phi2": State("0", ("p2", "p2d")),
    "chop": State("{vdd}", (), "feedback2_slow", ("nearp", "nearn", "farp", "farn"), True),
}
CHOPPED = "first"
# the delay node that closes the output chopper belongs to the input chopper phase now closed
DIVIDER_DELAYS = {"ca": "delay_a_slow", "cb": "delay_b_slow"}


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"missing environment: {', '.join(missing)}")
    env = {name: Path(os.environ[name]) for name in names[:3]}
    try:
        env["vdd"] = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise SystemExit(f"SIGNOFF_VDD = {os.environ['SIGNOFF_VDD']!r} is not a number") from None
    return env


def ota_ports():
    return subckt_ports(Path("cells/ota.spice").read_text(), "ota")


def ota_nets(integrator):
    """The integrator level's nets on each OTA port."""
    cell = INTEGRATORS[integrator][1]
    ports = ota_ports()
    for line in Path("cells", f"{cell}.spice").read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x") and tokens[-1] == "ota":
            nets = tokens[1:-1]
            if len(nets) != len(ports):
                raise SystemExit(f"the ota in {cell} has {len(nets)} nets for {len(ports)} ports")
            return dict(zip(ports, nets)), tokens[0]
    raise SystemExit(f"no ota instance in {cell}")


def probe_level(integrator):
    """The integrator with its OTA inputs and CMFB control split for loop breaks.

    Only the OTA instance line changes: its inp, inn, cmc and cmg ports move to
    new nets, which the deck joins back through 0 V sources.
    """
    cell = INTEGRATORS[integrator][1]
    nets, instance = ota_nets(integrator)
    ports = ota_ports()
    text = Path("cells", f"{cell}.spice").read_text()
    lines = []
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0] == instance:
            moved = [f"probe_{port}" if port in ("inp", "inn", "cmc", "cmg") else net
                     for port, net in zip(ports, tokens[1:-1])]
            line = " ".join([instance] + moved + ["ota"])
        lines.append(line)
    text = "\n".join(lines) + "\n"
    text = re.sub(rf"^(\.subckt\s+){cell}\b", rf"\g<1>{cell}_probe", text, flags=re.M | re.I)
    text = re.sub(rf"^(\.ends\s+){cell}\b", rf"\g<1>{cell}_probe", text, flags=re.M | re.I)
    return text


def probe_top(integrator):
    cell = INTEGRATORS[integrator][1]
    text = Path("cells/vesdm2.spice").read_text()
    text = re.sub(rf"\b{cell}\s*$", f"{cell}_probe", text, flags=re.M)
    text = re.sub(r"^(\.subckt\s+)vesdm2\b", r"\g<1>vesdm2_probe", text, flags=re.M | re.I)
    text = re.sub(r"^(\.ends\s+)vesdm2\b", r"\g<1>vesdm2_probe", text, flags=re.M | re.I)
    return text


def level_node(integrator, net):
    """The flattened name of a net of the integrator level, seen from the deck."""
    instance, cell = INTEGRATORS[integrator]
    ports = subckt_ports(Path("cells", f"{cell}.spice").read_text(), cell)
    if net not in ports:
        return f"xdut.{instance}.{net}"
    for line in Path("cells/vesdm2.spice").read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0] == instance:
            return f"xdut.{tokens[1 + ports.index(net)]}"
    raise SystemExit(f"no {instance} in vesdm2")


def node(integrator, port):
    """The flattened name of the net on an OTA port."""
    nets, _ = ota_nets(integrator)
    return level_node(integrator, nets[port])


def integrating_nets(integrator):
    """{side: (summing net, output net)} of the integrating capacitors."""
    cell = INTEGRATORS[integrator][1]
    found = {}
    for line in Path("cells", f"{cell}.spice").read_text().splitlines():
        tokens = line.split()
        for side in ("p", "n"):
            if tokens and tokens[0].lower() == f"xci{side}1":
                found[side] = tuple(tokens[1:3])
    if len(found) != 2:
        raise SystemExit(f"{cell} has no xcip1 and xcin1")
    return found


def held_capacitors(integrator, cmc=None):
    """(name, plus node, minus node) of every capacitor held by charge alone.

    The integrating capacitors are taken on their own nets, which the first
    integrator's choppers separate from the OTA's terminals.
    """
    control = cmc or node(integrator, "cmc")
    nets = integrating_nets(integrator)
    return [
        (f"{integrator}_ci_{side}", level_node(integrator, summing), level_node(integrator, output))
        for side, (summing, output) in nets.items()
    ] + [
        (f"{integrator}_sense_p", node(integrator, "outp"), control),
        (f"{integrator}_sense_n", node(integrator, "outn"), control),
    ]


def checked_nodes(integrator):
    """OTA inputs and output common mode, compared between the clocked and held circuits."""
    return {
        f"{integrator}_inp": f"v({node(integrator, 'inp')})",
        f"{integrator}_inn": f"v({node(integrator, 'inn')})",
        f"{integrator}_out_cm": f"(v({node(integrator, 'outp')})+v({node(integrator, 'outn')}))/2",
    }


def bench_sources():
    return ".param xin=0 chop=1\n" + Path("benches/loop_bench.spice").read_text()


def internal_nets(cell):
    """Nets of a cell's subcircuit other than its ports and the supplies."""
    text = Path("cells", f"{cell}.spice").read_text()
    ports = set(subckt_ports(text, cell))
    nets = []
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0][0].lower() not in "xc" or tokens[0].startswith("*"):
            continue
        if tokens[0][0].lower() == "c":
            nodes = tokens[1:3]
        else:
            nodes = [token for token in tokens[1:-1] if "=" not in token]
            nodes = [node for node in nodes if not node.startswith("sky130_fd_pr__")]
            if tokens[-1].startswith("sky130") or "=" in tokens[-1]:
                nodes = [token for token in tokens[1:] if "=" not in token
                         and not token.startswith("sky130_fd_pr__")]
        for node in nodes:
            if node not in ports and node not in ("0", "vss", "vdd") and node not in nets:
                nets.append(node)
    return nets


def subckt_ports(text, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise SystemExit(f"no subckt {cell}")
    return match.group(1).split()


def instances(cell):
    """(instance, cell) of every project cell placed in cell."""
    found = []
    for line in Path("cells", f"{cell}.spice").read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0][0].lower() == "x" and Path("cells", f"{tokens[-1]}.spice").exists():
            found.append((tokens[0], tokens[-1]))
    return found


def held_nodes(cell="vesdm2", prefix="xdut"):
    """Every net below the top level, whose clocked value seeds the held operating point.

    The logic nets are seeded too, so that the comparator's latch starts from
    its clocked state rather than from its balanced point.
    """
    nodes = ["bit"] if cell == "vesdm2" else []
    nodes += [f"{prefix}.{net}" for net in internal_nets(cell)]
    for instance, child in instances(cell):
        nodes += held_nodes(child, f"{prefix}.{instance}")
    return nodes


def clocked_values(env):
    """Clock the loop at xin = 0 and read every held capacitor and checked node."""
    folder = env["SIGNOFF_DIR"]
    vectors = {}
    for integrator in INTEGRATORS:
        for name, plus, minus in held_capacitors(integrator):
            vectors[name] = f"v({plus})-v({minus})"
        vectors.update(checked_nodes(integrator))
    names = list(vectors)
    lets = "\n".join(f"let {name} = {expression}" for name, expression in vectors.items())
    saved = dict.fromkeys(re.findall(r"v\(([^)]+)\)", " ".join(vectors.values())))
    saved.update(dict.fromkeys(held_nodes()))
    # bypass skips devices whose terminals did not move; ota_ac at tt read the same gain
    # and margins with it and without it (design notes, Cost of the loop run)
    text = (bench_sources()
            + "vsupply supply 0 {vdd}\n"
            + "vclk clksrc 0 pulse({vdd} 0 499.5n 1n 1n 499n 1u)\n"
            + ".options method=gear reltol=1e-4 klu chgtol=1e-13 bypass=1\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + f"save {' '.join(f'v({node})' for node in saved)}\n"
            + f"tran 20n {CLOCKED_STOP:.6g}\n{lets}\n"
            + f"wrdata clocked.txt {' '.join(names)}\n"
            + f"wrdata nodes.txt {' '.join(f'v({node})' for node in held_nodes())}\n.endc\n")
    stimulus.run(folder, "clocked", text)
    time, columns = measure.read_wrdata(folder / "clocked.txt", names)
    columns = dict(zip(names, columns))
    nodes = held_nodes()
    node_time, node_columns = measure.read_wrdata(folder / "nodes.txt",
                                                  [f"v({node})" for node in nodes])
    moments = state_moments(node_time, dict(zip(nodes, node_columns)), env["vdd"])
    values = {}
    for state, moment in moments.items():
        values[state] = {name: float(np.interp(moment, time, columns[name])) for name in names}
        values[state]["nodes"] = {node: float(np.interp(moment, node_time, column))
                                  for node, column in zip(nodes, node_columns)}
    return values


def state_moments(time, nodes, vdd):
    """The moment of the last whole clock period that each held state is taken from.

    The phases are taken at their ends, the states between them in the middle
    of their stretch between the end of phi1 and the end of phi2.  The chop
    state is the middle of the stretch after phi2 where the switch clocks and
    both output chopper phases are low.
    """
    levels = {clock: nodes[f"xdut.{clock}"] for clock in SWITCH_CLOCKS}
    chopper = dict(levels, **{phase: nodes[f"xdut.{phase}"] for phase in CHOP_PHASES[1]})
    moments = {}
    for state, settings in STATES.items():
        if state in PHASE_END:
            moments[state] = PHASE_END[state]
            continue
        try:
            if settings.output_chopper_open:
                moments[state] = measure.state_middle(time, chopper, settings.closed, vdd,
                                                      PHASE_END["phi2"], CLOCKED_STOP)
                continue
            moments[state] = measure.state_middle(time, levels, settings.closed, vdd,
                                                  PHASE_END["phi1"], PHASE_END["phi2"])
        except measure.MeasureError as error:
            raise SystemExit(f"the clocked run has no {state} state: {error}") from None
    return moments


def top_instance(cell):
    """The flattened name of the one instance of cell in the modulator."""
    found = [instance for instance, child in instances("vesdm2") if child == cell]
    if len(found) != 1:
        raise SystemExit(f"vesdm2 has {len(found)} instances of {cell}")
    return f"xdut.{found[0]}"


def clock_node(net):
    return f"{top_instance('clock_generator')}.{net}"


def floating_nodes(state):
    """Nodes that only open switches and capacitors touch in a state: the state's
    floating plates, the CMFB refresh capacitors while p1 and p2 are both low, and
    the chopped integrator's outputs while its output chopper is open."""
    nodes = []
    for integrator, (instance, *_) in INTEGRATORS.items():
        nodes += [f"xdut.{instance}.{net}" for net in STATES[state].floating]
        if not {"p1", "p2"} & set(STATES[state].closed):
            _, ota = ota_nets(integrator)
            nodes += [f"xdut.{instance}.{ota}.{net}" for net in REFRESH_NETS]
        if STATES[state].output_chopper_open and integrator == CHOPPED:
            nodes += [level_node(integrator, output)
                      for _, output in integrating_nets(integrator).values()]
    return nodes


def divider_delay(nodes):
    """The chop divider's delay node that ends a state with the output chopper open."""
    closed = [phase for phase in DIVIDER_DELAYS if nodes[f"xdut.{phase}"] > nodes[f"xdut.{phase}b"]]
    if len(closed) != 1:
        raise SystemExit(f"the input chopper is closed in {len(closed)} states at the chop moment")
    return f"{top_instance('chop_divider')}.{DIVIDER_DELAYS[closed[0]]}"


def state_holds(state, nodes):
    """Inductors and sources that keep the clock generator in a state between the
    phases and hold each floating node at its clocked voltage.

    Left to their leakage, the floating nodes took over 700 newton iterations at
    ss_hot, and the fallback to gmin stepping left the comparator's latch balanced.
    """
    held = floating_nodes(state)
    if STATES[state].delay:
        held.append(clock_node(STATES[state].delay))
    if STATES[state].output_chopper_open:
        held.append(divider_delay(nodes))
    lines = []
    for index, node in enumerate(held):
        lines.append(f"lstate{index} {node} state{index} 1e9")
        lines.append(f"vstate{index} state{index} 0 dc {nodes[node]:.6f}")
    return "".join(line + "\n" for line in lines)


def fixture_lines(values, probed=None):
    """Inductor and source across each held capacitor; the probed integrator's
    CMFB control is the split net on the capacitor side."""
    lines = []
    for integrator in INTEGRATORS:
        cmc = None
        if integrator == probed:
            instance = INTEGRATORS[integrator][0]
            cmc = f"xdut.{instance}.probe_cmc"
        for name, plus, minus in held_capacitors(integrator, cmc):
            lines.append(f"lhold_{name} {plus} hold_{name} 1e9")
            lines.append(f"vhold_{name} hold_{name} {minus} dc {values[name]:.7f}")
    return "\n".join(lines) + "\n"


def nodeset_lines(nodes, probed):
    """Seed the held operating point with the clocked one, which keeps the
    solver out of a false state (inputs and outputs near vdd) at ss_cold."""
    instance = INTEGRATORS[probed][0]
    nets, _ = ota_nets(probed)
    seeds = dict(nodes)
    control = seeds.pop(f"xdut.{instance}.{nets['cmc']}")
    seeds.pop(f"xdut.{instance}.{nets['cmg']}", None)
    seeds[f"xdut.{instance}.probe_cmc"] = control
    seeds[f"xdut.{instance}.probe_cmg"] = control
    for port in ("inp", "inn"):
        seeds[f"xdut.{instance}.probe_{port}"] = nodes[f"xdut.{instance}.{nets[port]}"]
    return "".join(f".nodeset v({node})={value:.6f}\n" for node, value in seeds.items())


def probe_sources(integrator):
    """0 V sources that join the split nets, and current sources into their gate
    sides, all with no ac until the analysis sets one."""
    instance = INTEGRATORS[integrator][0]
    gate = f"xdut.{instance}.probe"
    return (
        f"vinj_inp {gate}_inp {node(integrator, 'inp')} dc 0 ac 0\n"
        f"vinj_inn {gate}_inn {node(integrator, 'inn')} dc 0 ac 0\n"
        f"vinj_cm {gate}_cmg {gate}_cmc dc 0 ac 0\n"
        f"iinj_inp 0 {gate}_inp dc 0 ac 0\n"
        f"iinj_inn 0 {gate}_inn dc 0 ac 0\n"
        f"iinj_cm 0 {gate}_cmg dc 0 ac 0\n"
    )


def held_deck(integrator, state, values, analysis):
    """A deck of the whole modulator with static clocks, one integrator probed."""
    return (bench_sources().replace("vesdm2\n", "vesdm2_probe\n")
            + probe_level(integrator) + probe_top(integrator)
            + "vsupply supply 0 {vdd}\n"
            + f"vclk clksrc 0 dc {STATES[state].clock}\n"
            + fixture_lines(values[state], integrator)
            + state_holds(state, values[state]["nodes"])
            + nodeset_lines(values[state]["nodes"], integrator)
            + probe_sources(integrator)
            + analysis)


def op_error_mv(log, values, integrator):
    """Largest distance between the held and clocked operating points, in mV."""
    worst = 0.0
    for name in checked_nodes(integrator):
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, re.M)
        if not match:
            raise SystemExit(f"no operating point printed for {name}")
        worst = max(worst, abs(float(match.group(1)) - values[name]) * 1e3)
    return worst



def held_op_figures(log, values, integrator, state, vdd, network):
    """op_error_mv and logic_rail_mv of a held deck, failing the run past OP_LIMIT_MV."""
    figures = {"op_error_mv": op_error_mv(log, values, integrator),
               "logic_rail_mv": logic_rail_mv(log, state, vdd)}
    if figures["op_error_mv"] > OP_LIMIT_MV:
        print(f"op_error_mv = {figures['op_error_mv']:.3f}")
        raise SystemExit(f"the held operating point of {network} is "
                         f"{figures['op_error_mv']:.2f} mV from the clocked one")
    return figures

LOGIC_NETS = {"bit": "bit", "bitb": "xdut.bitb", "dp": "xdut.dp", "dpb": "xdut.dpb",
              "dn": "xdut.dn", "dnb": "xdut.dnb"}
LOGIC_NETS.update({name: f"xdut.{name}" for clock in SWITCH_CLOCKS for name in (clock, f"{clock}b")})
CHOP_PHASES = (("ca", "cb"), ("cda", "cdb"))
LOGIC_NETS.update({name: f"xdut.{name}" for pair in CHOP_PHASES for phase in pair
                   for name in (phase, f"{phase}b")})
RAIL_LIMIT_MV = 50.0


def op_print(integrator):
    checked = checked_nodes(integrator)
    checked.update({f"logic_{name}": f"v({net})" for name, net in LOGIC_NETS.items()})
    lines = [f"let {name} = {expression}" for name, expression in checked.items()]
    lines += [f"print {name}" for name in checked]
    return "\n".join(lines) + "\n"


def logic_rail_mv(log, state, vdd):
    """Largest distance of a logic net from its rail in a held deck, in mV.

    A latch left at its balanced point, a switch clock other than the state's,
    a far plate with both or neither DAC switch closed while p2d is high (or
    either closed while it is low), or choppers in neither or both of their
    states fail the run.  With the output chopper open, the input chopper must
    be closed in exactly one state and both output chopper phases low.
    """
    levels = {}
    for name in LOGIC_NETS:
        match = re.search(rf"^logic_{name}\s*=\s*(\S+)", log, re.M)
        if not match:
            raise SystemExit(f"no operating point printed for {name}")
        levels[name] = float(match.group(1))
    worst = max(min(abs(level), abs(level - vdd)) for level in levels.values()) * 1e3
    if worst > RAIL_LIMIT_MV:
        detail = ", ".join(f"{name} {level:.3f} V" for name, level in levels.items())
        raise SystemExit(f"a logic net of the held {state} deck is {worst:.0f} mV from a rail ({detail})")
    high = {name: level > vdd / 2 for name, level in levels.items()}
    if high["bit"] == high["bitb"]:
        raise SystemExit(f"bit and bitb are equal in the held {state} deck")
    closed = STATES[state].closed
    for clock in SWITCH_CLOCKS:
        if high[clock] == high[f"{clock}b"] or high[clock] != (clock in closed):
            raise SystemExit(f"{clock} is {'high' if high[clock] else 'low'} and {clock}b "
                             f"{'high' if high[clock + 'b'] else 'low'} in the held {state} deck")
    if any(high[name] == high[f"{name}b"] for name in ("dp", "dn")):
        raise SystemExit(f"a DAC switch of the held {state} deck is half closed")
    (input_straight, input_crossed), (output_straight, output_crossed) = CHOP_PHASES
    for phase in (input_straight, input_crossed, output_straight, output_crossed):
        if high[phase] == high[f"{phase}b"]:
            raise SystemExit(f"{phase} and {phase}b are equal in the held {state} deck")
    if high[input_straight] == high[input_crossed]:
        raise SystemExit(f"the input chopper of the held {state} deck is not in exactly one state")
    if STATES[state].output_chopper_open:
        if high[output_straight] or high[output_crossed]:
            raise SystemExit(f"the output chopper of the held {state} deck is not open")
    elif (high[output_straight] == high[output_crossed]
          or high[output_straight] != high[input_straight]):
        raise SystemExit(f"the choppers of the held {state} deck are not in exactly one state")
    dac = [high["dp"] and not high["dpb"], high["dn"] and not high["dnb"]]
    if sum(dac) != (1 if "p2d" in closed else 0):
        raise SystemExit(f"{sum(dac)} DAC switches of each far plate are closed in the held {state} deck")
    return worst
