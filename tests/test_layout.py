import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import ota  # noqa: E402


def gate_contact(npc_left):
    layout = ota.Layout()
    layout.box("poly", 0, 0, 0.15, 1.0)
    layout.box("poly", -0.06, 0.6, 0.21, 0.93)
    layout.cut("licon", 0.075, 0.765, 0.17)
    layout.box("npc", npc_left, 0.58, 0.26, 0.95)
    return layout


@pytest.mark.parametrize("npc_left, bare", [(-0.11, 0), (-0.105, 1), (-0.05, 1)])
def test_npc_margin_around_gate_contact(npc_left, bare):
    assert len(gate_contact(npc_left).bare_gate_contacts()) == bare


def test_contact_on_diffusion_needs_no_npc():
    layout = ota.Layout()
    layout.box("diff", 0, 0, 1, 1)
    layout.box("poly", 0.4, -0.2, 0.55, 1.2)
    layout.cut("licon", 0.2, 0.5, 0.17)
    assert layout.bare_gate_contacts() == []


def test_drawn_ota_gate_contacts_in_npc():
    assert ota.build().bare_gate_contacts() == []
