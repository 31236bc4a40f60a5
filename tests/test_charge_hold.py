import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import charge_hold as hold  # noqa: E402

VDD = 1.8
CLOCKED = {"first_inp": 0.5, "first_inn": 0.5, "first_out_cm": 0.9}
# phi2 with bit high: p2 and p2d closed, dp on, straight choppers
HIGH = {"bit", "p1b", "p1db", "p2", "p2d", "dp", "dnb", "ca", "cbb", "cda", "cdbb"}


def held_log(offset_v=0.0, leave_out=None):
    # the checked nodes are read from the project's netlists, so the test runs from its root
    lines = [f"{name} = {value + offset_v:.6f}" for name, value in CLOCKED.items()]
    lines += [f"logic_{name} = {VDD if name in HIGH else 0.0}" for name in hold.LOGIC_NETS]
    return "\n".join(line for line in lines if not leave_out or not line.startswith(leave_out))


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_held_op_figures():
    figures = hold.held_op_figures(held_log(offset_v=0.002), CLOCKED, "first", "phi2", VDD,
                                   "first_phi2")
    assert figures["op_error_mv"] == pytest.approx(2.0, abs=1e-6)
    assert figures["logic_rail_mv"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("offset_v", [0.006, -0.006])
def test_held_op_figures_off_the_clocked_point_fails(offset_v, capsys):
    with pytest.raises(SystemExit, match="first_phi2 is 6.00 mV from the clocked one"):
        hold.held_op_figures(held_log(offset_v), CLOCKED, "first", "phi2", VDD, "first_phi2")
    assert "op_error_mv = 6.000" in capsys.readouterr().out


@pytest.mark.parametrize("leave_out, message", [
    ("first_inn", "no operating point printed for first_inn"),
    ("logic_dp ", "no operating point printed for dp"),
])
def test_held_op_figures_missing_line_fails(leave_out, message):
    with pytest.raises(SystemExit, match=message):
        hold.held_op_figures(held_log(leave_out=leave_out), CLOCKED, "first", "phi2", VDD,
                             "first_phi2")
