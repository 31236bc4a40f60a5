import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ota_alone  # noqa: E402

VDD = 1.8


def chopper_waves(states):
    """ca, cb, cda and cdb over the last clocks, one (phi1, phi2) pair of ca levels a clock."""
    first = ota_alone.CLOCKS - ota_alone.CHOP_CLOCKS
    time = np.arange(first * 1e-6, ota_alone.CLOCKS * 1e-6, 0.05e-6)
    straight = np.zeros_like(time)
    for clock, (phi1, phi2) in enumerate(states, start=first):
        straight[(time >= clock * 1e-6) & (time < (clock + 0.5) * 1e-6)] = phi1 * VDD
        straight[(time >= (clock + 0.5) * 1e-6) & (time < (clock + 1) * 1e-6)] = phi2 * VDD
    crossed = VDD - straight
    return time, {"ca": straight, "cb": crossed, "cda": straight, "cdb": crossed}


@pytest.fixture(autouse=True)
def project_root():
    previous = os.getcwd()
    os.chdir(ROOT)
    yield
    os.chdir(previous)


def test_chopper_flipping_once_a_clock_passes():
    time, nodes = chopper_waves([(1, 1), (0, 0), (1, 1), (0, 0)])
    ota_alone.chopper_check(time, nodes, VDD)


def test_chopper_following_phi2_fails():
    time, nodes = chopper_waves([(1, 0), (1, 0), (1, 0), (1, 0)])
    with pytest.raises(SystemExit, match="flip once a clock"):
        ota_alone.chopper_check(time, nodes, VDD)


def test_output_chopper_against_the_input_chopper_fails():
    time, nodes = chopper_waves([(1, 1), (0, 0), (1, 1), (0, 0)])
    nodes["cda"], nodes["cdb"] = nodes["cdb"], nodes["cda"]
    with pytest.raises(SystemExit, match="flip once a clock"):
        ota_alone.chopper_check(time, nodes, VDD)


def test_chopper_without_its_output_phases_fails():
    time, nodes = chopper_waves([(1, 1), (0, 0), (1, 1), (0, 0)])
    del nodes["cdb"]
    with pytest.raises(KeyError):
        ota_alone.chopper_check(time, nodes, VDD)


def test_deck_nets():
    assert ota_alone.node("inp") == "xint1.ota_inp"
    assert ota_alone.node("outn") == "xint1.ota_outn"
    assert ota_alone.level_node("outp") == "y1p"
    assert [name for name, *_ in ota_alone.held_capacitors()] == [
        "first_ci_p", "first_ci_n", "first_sense_p", "first_sense_n"]
    seeded = ota_alone.seeded_nodes()
    assert {"y1p", "loadnearp", "ca", "xint1.sump", "xint1.xota.cmref"} <= set(seeded)
    assert "vdd" not in seeded and "0" not in seeded


def test_probe_deck_places_the_probed_integrator():
    deck = ota_alone.probe_deck()
    assert "dnb ca cab cb cbb cda cdab cdb cdbb vdd 0 first_integrator_probe\n" in deck
    assert ".subckt first_integrator_probe" in deck
