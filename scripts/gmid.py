"""Sweep the kit's core devices and write gm/ID tables to build/tables/.

Each table holds, for one device at one corner, ID/W, gm/ID, gm/gds, fT and
VGS against length and overdrive, with |VDS| at half the corner's supply and
the bulk on the source.
"""

import argparse
import csv
from pathlib import Path

import numpy as np

import kit

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.25, 0.5, 1.0, 2.0, 4.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.25, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8": ("p", [0.15, 0.25, 0.5, 1.0, 2.0, 4.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0, 4.0]),
}
WIDTH = 10.0
STEP = 0.005
FIELDS = ("id", "gm", "gds", "cgg", "vth")


def deck(device, corner):
    polarity, lengths = DEVICES[device]
    vdd = kit.CORNERS[corner][1]
    sign = 1 if polarity == "n" else -1
    diffusion = 0.29 * WIDTH
    lines = [f"{device} sweep at {corner}", kit.header(corner)]
    lines.append(f"vd d 0 {sign * vdd / 2}")
    lines.append("vg g 0 0")
    for index, length in enumerate(lengths):
        lines.append(
            f"xm{index} d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} "
            f"as={diffusion} ad={diffusion} ps={2 * WIDTH + 0.58} pd={2 * WIDTH + 0.58}")
    lines.append(".control")
    saves = []
    for index in range(len(lengths)):
        for field in FIELDS:
            saves.append(f"@m.xm{index}.msky130_fd_pr__{device}[{field}]")
    lines.append("save " + " ".join(saves))
    sweep = f"0 {sign * vdd} {sign * STEP}"
    lines.append(f"dc vg {sweep}")
    lines.append("wrdata sweep.txt " + " ".join(saves))
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", lengths


def sweep(device, corner, workdir):
    text, lengths = deck(device, corner)
    folder = Path(workdir) / f"{device}_{corner}"
    kit.run(text, folder, "sweep")
    data = np.loadtxt(folder / "sweep.txt")
    vgs = np.abs(data[:, 0])
    columns = data[:, 1::2]
    rows = []
    for index, length in enumerate(lengths):
        block = columns[:, index * len(FIELDS):(index + 1) * len(FIELDS)]
        current, gm, gds, cgg, vth = (np.abs(block[:, k]) for k in range(len(FIELDS)))
        for k in range(len(vgs)):
            if current[k] < 1e-12 or gm[k] <= 0:
                continue
            rows.append({
                "l_um": length,
                "vgs_v": round(vgs[k], 4),
                "vov_v": round(vgs[k] - vth[k], 4),
                "id_per_w_ua_um": current[k] / WIDTH * 1e6,
                "gm_id": gm[k] / current[k],
                "gm_gds": gm[k] / max(gds[k], 1e-15),
                "ft_mhz": gm[k] / (2 * np.pi * max(cgg[k], 1e-18)) / 1e6,
                "vth_v": vth[k],
            })
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--work", default="build/tables/runs")
    parser.add_argument("--corners", nargs="*", default=list(kit.CORNERS))
    parser.add_argument("--devices", nargs="*", default=list(DEVICES))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for device in args.devices:
        for corner in args.corners:
            rows = sweep(device, corner, args.work)
            path = out / f"gmid_{device}_{corner}.csv"
            with path.open("w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
                writer.writeheader()
                for row in rows:
                    writer.writerow({key: (f"{value:.5g}" if isinstance(value, float) else value)
                                     for key, value in row.items()})
            print(f"{path}: {len(rows)} points")


if __name__ == "__main__":
    main()
