"""sky130 model header and ngspice runner shared by the table scripts."""

import os
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"

CORNERS = {
    "tt": ("tt", 1.8, 27, "typical", "typical", "nom", "nom"),
    "ss_cold": ("ss", 1.6, -55, "high", "high", "high", "high"),
    "ss_hot": ("ss", 1.6, 125, "high", "high", "high", "high"),
    "ff_cold": ("ff", 2.0, -55, "low", "low", "low", "low"),
    "ff_hot": ("ff", 2.0, 125, "low", "low", "low", "low"),
}


def header(corner):
    process, vdd, temp, res, cap, res_param, cap_param = CORNERS[corner]
    continuous = COMBINED / "continuous"
    lines = [
        f"* {corner}",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1",
        ".param process_mc_factor=1 mismatch_factor=1",
        f".include {continuous}/parameters_fet_{process}.spice",
        f".include {continuous}/parameters_res_{res_param}.spice",
        f".include {continuous}/parameters_cap_{cap_param}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {continuous}/models_{part}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/res_{res}__cap_{cap}.spice",
        f".include {COMBINED}/rescap/res_{res}__cap_{cap}__lin.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name):
    """Write a deck into folder and run ngspice on it; a failed run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower().replace("errors: 0", ""):
        raise RuntimeError(f"ngspice failed on {deck}, see {name}.log")
    return result.stdout
