"""Clock, decision and input waveforms for the integrator testbenches.

Clock k holds phi1 over [k, k + 0.5) us and phi2 over [k + 0.5, k + 1) us.
The decision q for clock k is set a quarter period in, before phi2d, and the
input for clock k is set in the phi2 before it, while the input switch is open.
"""

import os
import re
import subprocess
from pathlib import Path

PERIOD = 1e-6
EDGE = 1e-9
FS = 0.4


def clock(clocks, long_phase=None, factor=10):
    """PWL points of the bench clock, and the start of every clock period;
    phi2 of clock long_phase lasts factor times longer."""
    points = [(0.0, "vdd")]
    starts = [0.0]
    for k in range(clocks):
        low = starts[-1] + PERIOD / 2
        high = low + PERIOD / 2 * (factor if k == long_phase else 1)
        points += [(low, "vdd"), (low + EDGE, "0"), (high, "0"), (high + EDGE, "vdd")]
        starts.append(high)
    return points, starts


def levels(values, offset, starts):
    """PWL points that take values[k] from offset after the start of clock k."""
    points = [(0.0, values[0])]
    for k, value in enumerate(values[1:], start=1):
        moment = starts[k] + offset
        points += [(moment, values[k - 1]), (moment + EDGE, value)]
    return points


def pwl(name, plus, points):
    body = " ".join(f"{time:.12g} {value if isinstance(value, str) else f'{value:.9g}'}"
                    for time, value in points)
    body = body.replace(" vdd", " {vdd}")
    if body.startswith("0 vdd"):
        body = "0 {vdd}" + body[5:]
    return f"{name} {plus} 0 pwl({body})\n"


def sources(decisions, inputs, clocks, long_phase=None):
    """Clock, q, qb and input sources for a sequence of decisions (+1, -1) and inputs in FS."""
    points, starts = clock(clocks, long_phase)
    q = ["vdd" if v > 0 else "0" for v in decisions]
    qb = ["0" if v > 0 else "vdd" for v in decisions]
    inp = [0.9 + u * FS / 2 for u in inputs]
    inn = [0.9 - u * FS / 2 for u in inputs]

    text = pwl("vclk", "clksrc", points)
    text += pwl("vq", "qsrc", levels(q, PERIOD / 4, starts))
    text += pwl("vqb", "qbsrc", levels(qb, PERIOD / 4, starts))
    text += pwl("vinpsrc", "vinpsrc", levels(inp, -PERIOD / 4, starts))
    text += pwl("vinnsrc", "vinnsrc", levels(inn, -PERIOD / 4, starts))
    return text, starts


LEAVES = ("ota", "comparator", "clock_generator", "chop_divider", "transmission_gate_large",
          "transmission_gate_small", "dac_control", "bias")


def fixture_cells(netlist):
    """Includes for the leaf cells that the sign-off netlist leaves out.

    The ota's own configuration brings only the drawn ota, and the rest of the
    modulator is its test fixture, taken from the schematics.
    """
    defined = {name.lower() for name in
               re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.M | re.I)}
    return "".join(f".include {Path.cwd() / 'cells' / f'{cell}.spice'}\n"
                   for cell in LEAVES if cell not in defined)


def deck_body(path):
    """A signoff deck without its title line and .end, for run() to wrap."""
    lines = Path(path).read_text().splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end") + "\n"


def kit_cell(folder, cell):
    """Include line for a standard cell of the kit, copied from its library into folder."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT must be set")
    library = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    try:
        text = library.read_text()
    except OSError as error:
        raise SystemExit(f"{library}: cannot read ({error.strerror})") from None
    match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends\b", text, re.M | re.S | re.I)
    if not match:
        raise SystemExit(f"{library}: no subckt {cell}")
    path = Path(folder) / f"{cell}.spice"
    path.write_text(match.group(0) + "\n")
    return f".include {path.resolve()}\n"


def run(folder, name, body):
    """Run a deck that includes the corner header and the cells."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    folder = Path(folder)
    body = body.replace("$ROOT", str(Path.cwd()))
    deck = folder / f"{name}.sp"
    deck.write_text(f"{name}\n.include {header}\n.include {netlist}\n{fixture_cells(netlist)}{body}.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, env=dict(os.environ, ROOT=str(Path.cwd())))
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error", log, re.M | re.I):
        raise SystemExit(f"ngspice failed on {deck}")
    return log
