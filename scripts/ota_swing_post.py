"""Incremental gain and output swing of the ota_swing bench."""

import os
import sys
from pathlib import Path

import measure

SWING_NEEDED_V = 0.55


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")

    _, (vout, vin) = measure.read_wrdata(Path(folder) / "swing.txt", ["vout", "vin"])
    gain_db, swing_v = measure.swing_figures(vout, vin)
    print(f"gain_db = {gain_db:.6g}")
    print(f"swing_v = {swing_v:.6g}")
    print(f"offset_mv = {1e3 * measure.input_offset(vout, vin):.6g}")

    # the first integrator swings +-0.55 V differential in the loop
    if swing_v < SWING_NEEDED_V:
        sys.exit(f"ota_swing_post: swing {swing_v:.3f} V is below {SWING_NEEDED_V} V")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"ota_swing_post: {error}")
