"""Sweep the logic gates of the clocking and decision cells and write delay tables to build/tables/.

Each table holds, for one corner, the falling and rising output delay of every gate at a few loads,
measured at half the supply from an input edge that comes out of a minimum inverter.
"""

import argparse
import csv
from pathlib import Path

import kit

LOADS_FF = [5, 20, 50, 100, 200]
SLOW_LOADS_FF = [5]

# name: (kind, nfet width, pfet width, pfet device, rc length, cap side)
GATES = {
    "inv_n0.42_p1": ("inv", 0.42, 1.0, "pfet_01v8", None, None),
    "inv_n0.42_p1.5": ("inv", 0.42, 1.5, "pfet_01v8", None, None),
    "inv_n0.5_p1.8": ("inv", 0.5, 1.8, "pfet_01v8", None, None),
    "inv_n1_p2.5": ("inv", 1.0, 2.5, "pfet_01v8", None, None),
    "inv_n0.42_plvt1": ("inv", 0.42, 1.0, "pfet_01v8_lvt", None, None),
    "nor2_n1_p3": ("nor", 1.0, 3.0, "pfet_01v8", None, None),
    "nor2_n0.42_p1.2": ("nor", 0.42, 1.2, "pfet_01v8", None, None),
    "nand2_n1_p1.5": ("nand", 1.0, 1.5, "pfet_01v8", None, None),
    "nand2_n1_p2": ("nand", 1.0, 2.0, "pfet_01v8", None, None),
    "nand2_n0.42_p0.6": ("nand", 0.42, 0.6, "pfet_01v8", None, None),
    "rc_r40_c8": ("rc", 0.42, 1.0, "pfet_01v8_lvt", 40, 8),
    "rc_r60_c8": ("rc", 0.42, 1.0, "pfet_01v8_lvt", 60, 8),
}


def mos(name, drain, gate, source, bulk, device, width, length):
    diffusion = 0.29 * width
    perimeter = 2 * width + 0.58
    return (f"x{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{device} w={width:g} l={length:g} "
            f"as={diffusion:.4g} ad={diffusion:.4g} ps={perimeter:.4g} pd={perimeter:.4g}")


def inverter(name, node_in, node_out, width_n, width_p, device_p="pfet_01v8"):
    length_p = 0.35 if device_p.endswith("lvt") else 0.15
    return [mos(name + "n", node_out, node_in, "0", "0", "nfet_01v8", width_n, 0.15),
            mos(name + "p", node_out, node_in, "vdd", "vdd", device_p, width_p, length_p)]


def gate_lines(name, gate, node_in, node_out):
    kind, width_n, width_p, device_p, length_r, side = GATES[gate]
    if kind == "inv":
        return inverter(name, node_in, node_out, width_n, width_p, device_p)
    if kind == "nor":
        # input a switches, b is held low
        return [mos(name + "na", node_out, node_in, "0", "0", "nfet_01v8", width_n, 0.15),
                mos(name + "nb", node_out, "0", "0", "0", "nfet_01v8", width_n, 0.15),
                mos(name + "pa", name + "_stack", "0", "vdd", "vdd", "pfet_01v8", width_p, 0.15),
                mos(name + "pb", node_out, node_in, name + "_stack", "vdd", "pfet_01v8", width_p, 0.15)]
    if kind == "nand":
        # input a switches on the output side of the stack, b is held high
        return [mos(name + "na", node_out, node_in, name + "_stack", "0", "nfet_01v8", width_n, 0.15),
                mos(name + "nb", name + "_stack", "vdd", "0", "0", "nfet_01v8", width_n, 0.15),
                mos(name + "pa", node_out, node_in, "vdd", "vdd", "pfet_01v8", width_p, 0.15),
                mos(name + "pb", node_out, "vdd", "vdd", "vdd", "pfet_01v8", width_p, 0.15)]
    return [f"xr{name} {node_in} {name}_slow 0 sky130_fd_pr__res_high_po w=0.35 l={length_r:g}",
            f"xc{name} {name}_slow 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}",
            *inverter(name, name + "_slow", node_out, width_n, width_p, device_p)]


def cases():
    for gate, entry in GATES.items():
        for load in (SLOW_LOADS_FF if entry[0] == "rc" else LOADS_FF):
            yield gate, load


def deck(corner):
    vdd = kit.CORNERS[corner][1]
    lines = [f"gate delays at {corner}", kit.header(corner)]
    lines.append("vsupply vdd 0 {vdd}")
    lines.append("vin source 0 pulse(0 {vdd} 2n 0.1n 0.1n 45n 100n)")
    lines += inverter("shape", "source", "edge_n", 0.42, 1.0)
    lines += inverter("shape2", "edge_n", "edge", 0.42, 1.0)
    measures = []
    for index, (gate, load) in enumerate(cases()):
        node_in, node_out = f"in{index}", f"out{index}"
        # each gate gets its own shaping inverter so that the edge is the same for all
        lines += inverter(f"drive{index}", "edge_n", node_in, 0.42, 1.0)
        lines += gate_lines(f"g{index}", gate, node_in, node_out)
        lines.append(f"cload{index} {node_out} 0 {load}f")
        for edge, first, second in (("tphl", "rise", "fall"), ("tplh", "fall", "rise")):
            name = f"{edge}{index}"
            measures.append(name)
            lines.append(f".meas tran {name} trig v({node_in}) val={vdd / 2} {first}=1 td=1n "
                         f"targ v({node_out}) val={vdd / 2} {second}=1 td=1n")
    lines.append(".tran 0.02n 95n")
    lines.append(".end")
    return "\n".join(lines) + "\n", measures


def sweep(corner, workdir):
    text, measures = deck(corner)
    output = kit.run(text, Path(workdir) / f"delays_{corner}", "delays")
    values = {}
    for line in output.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[1] == "=" and words[0] in measures:
            values[words[0]] = float(words[2])
    missing = [name for name in measures if name not in values]
    if missing:
        raise RuntimeError(f"{corner}: no result for {', '.join(missing[:5])}")
    rows = []
    for index, (gate, load) in enumerate(cases()):
        rows.append({"cell": gate, "load_ff": load,
                     "tphl_ns": f"{values[f'tphl{index}'] * 1e9:.4g}",
                     "tplh_ns": f"{values[f'tplh{index}'] * 1e9:.4g}"})
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--work", default="build/tables/runs")
    parser.add_argument("--corners", nargs="*", default=list(kit.CORNERS))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in args.corners:
        rows = sweep(corner, args.work)
        path = out / f"delays_{corner}.csv"
        with path.open("w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
        print(f"{path}: {len(rows)} rows")


if __name__ == "__main__":
    main()
