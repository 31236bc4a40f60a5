"""Windowed DC mean of the loop on transistors against the model's, at one corner.

The transistor run is the loop_dc deck at xin = 0.5, the input at which its
settings were compared with a tight run.  The model takes its parameters at
the same corner from the model bench's block simulations.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
import charge_hold as hold  # noqa: E402
import loop_dc_post  # noqa: E402
import measure  # noqa: E402
import model_sndr  # noqa: E402
import stimulus  # noqa: E402
from model.loop import dc_mean  # noqa: E402
from model.parameters import ModelError  # noqa: E402

XIN = 0.5


def transistor_mean(env):
    body = f".param xin={XIN}\n" + stimulus.deck_body("benches/loop_dc.sp")
    stimulus.run(env["SIGNOFF_DIR"], "loop", body)
    _, mean, _ = loop_dc_post.figures(env["SIGNOFF_DIR"], env["vdd"], XIN)
    return mean


def main():
    env = hold.environment()
    transistors = transistor_mean(env)
    params, _ = model_sndr.parameters(env)
    model = dc_mean(params, XIN, model_sndr.SEED)

    print(f"difference_pct = {100 * abs(model - transistors):.6g}")
    print(f"xin = {XIN}")
    print(f"transistor_mean = {transistors:.6g}")
    print(f"model_mean = {model:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, measure.MeasureError) as error:
        sys.exit(f"agreement: {error}")
