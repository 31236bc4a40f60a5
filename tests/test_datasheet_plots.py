import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_plots as plots  # noqa: E402
import measure  # noqa: E402
from datasheet_plots import CORNERS, NETWORKS, PlotError  # noqa: E402

MODEL_LOG = (CASES / "datasheet_model_log.txt").read_text()
OTA_LOG = (CASES / "datasheet_ota_ac_log.txt").read_text()
LOOP_FREQ = np.logspace(2, 9, 71)

SNDR = {"tt": 84.2, "ss_cold": 82.3, "ss_hot": 80.9, "ff_cold": 83.5, "ff_hot": 81.7}


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def ordered(figures, reverse):
    return dict(reversed(list(figures.items()))) if reverse else dict(figures)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("worst", CORNERS)
def test_lowest_corner_in_either_order(worst, reverse):
    figures = {corner: 90.0 - index for index, corner in enumerate(CORNERS)}
    figures[worst] = 70.0
    assert plots.lowest(ordered(figures, reverse), CORNERS) == worst


@pytest.mark.parametrize("reverse", [False, True])
def test_tie_goes_to_the_first_corner_of_the_list(reverse):
    figures = dict.fromkeys(CORNERS, 80.0)
    figures["tt"] = 85.0
    assert plots.lowest(ordered(figures, reverse), CORNERS) == "ss_cold"


def model_runs(sndr):
    return {corner: plots.ModelRun(corner, Path("log"), None, value)
            for corner, value in sndr.items()}


@pytest.mark.parametrize("reverse", [False, True])
def test_model_corners(reverse):
    assert plots.model_corners(model_runs(ordered(SNDR, reverse))) == ["tt", "ss_hot"]
    assert plots.model_corners(model_runs(ordered(dict(SNDR, tt=80.0), reverse))) == ["tt"]


def test_model_log(tmp_path):
    run = plots.read_model_run(write(tmp_path / "command.log", MODEL_LOG), "tt")
    assert run.sndr_db == 84.169
    assert run.params.k1 == 0.5 and run.params.swing_v == 0.85 and run.params.ktc_v2 == 1.1e-8
    assert run.params.hysteresis_mv == 0.06
    assert run.params.chop is True


def test_plain_model_log(tmp_path):
    run = plots.read_model_run(write(tmp_path / "command.log", MODEL_LOG.replace("chop = 1", "chop = 0")), "tt")
    assert run.params.chop is False


@pytest.mark.parametrize("old, new, message", [
    ("chop = 1\n", "", r"no chop"),
    ("chop = 1\n", "chop = 0.5\n", r"chop = 0.5 is neither 1 nor 0"),
    ("k2 = 0.5\n", "", r"no k2"),
    ("k2 = 0.5\n", "k2: 0.5\n", r"no k2"),
    ("sndr_db = 84.169\n", "", r"no sndr_db"),
    ("swing_v = 0.85\n", "swing_v = 0.85 V\n", r":7: swing_v = '0.85 V' is not a number"),
    ("white_nv = 20\n", "white_nv = 2,0\n", r"white_nv .* is not a number"),
    ("white_nv = 20\n", "white_nv = nan\n", r"white_nv .* is not a number"),
    ("white_nv = 20\n", "white_nv = 1e999\n", r"white_nv .* is not finite"),
    ("sndr_db = 84.169\n", "sndr_db = \n", r"sndr_db = '' is not a number"),
    ("flicker_k = 1e-12\n", "flicker_k = 1e-12\nflicker_k = 1e-12\n",
     r":11: flicker_k is printed twice"),
    ("swing_v = 0.85\n", "swing_v = -0.85\n", r"swing_v = -0.85 must be positive"),
])
def test_garbled_model_log(tmp_path, old, new, message):
    assert MODEL_LOG.count(old) == 1
    path = write(tmp_path / "command.log", MODEL_LOG.replace(old, new))
    with pytest.raises(PlotError, match=f"^{path}.*{message}"):
        plots.read_model_run(path, "tt")


@pytest.mark.parametrize("reverse", [False, True])
def test_network_of_the_case_in_either_order(tmp_path, reverse):
    lines = OTA_LOG.splitlines(keepends=True)
    text = "".join(reversed(lines) if reverse else lines)
    run = plots.read_ota_run(write(tmp_path / "command.log", text), "ff_hot")
    assert run.pm_diff_deg == 55.36
    assert plots.lowest(run.networks, NETWORKS) == "first_phi1"


def ota_log(margins):
    lines = [f"pm_diff_{network}_deg = {value:.2f}\n" for network, value in margins.items()]
    return "".join(lines) + f"pm_diff_deg = {min(margins.values()):.2f}\n"


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("lowest", NETWORKS)
def test_lowest_network_in_either_order(tmp_path, lowest, reverse):
    margins = {network: 70.0 - index for index, network in enumerate(NETWORKS)}
    margins[lowest] = 52.5
    path = write(tmp_path / "command.log", ota_log(ordered(margins, reverse)))
    run = plots.read_ota_run(path, "tt")
    assert plots.lowest(run.networks, NETWORKS) == lowest


def test_pm_diff_deg_that_is_not_the_lowest(tmp_path):
    text = OTA_LOG.replace("pm_diff_deg = 55.36", "pm_diff_deg = 57.30")
    path = write(tmp_path / "command.log", text)
    with pytest.raises(PlotError, match="not the lowest"):
        plots.read_ota_run(path, "ff_hot")


# a fake run folder: the model's print-outs, two-pole loop gains and a 1/f noise density
def return_ratio(freq, second_pole):
    return 2000.0 / ((1 + 1j * freq / 1e4) * (1 + 1j * freq / second_pole))


def write_loop_gain(folder, network, loop):
    """wrdata files from which the double injection returns loop: Tv = Ti = 2 T + 1."""
    freq = LOOP_FREQ
    ratio = 2 * loop(freq) + 1
    current = ratio / (1 + ratio)
    rows = ["frequency ratio ratio gain gain\n"]
    rows += [f"{f:.10e} {r.real:.10e} {r.imag:.10e} {r.real:.10e} {r.imag:.10e}\n"
             for f, r in zip(freq, ratio)]
    write(folder / f"{network}_differential_voltage.txt", "".join(rows))
    rows = ["frequency ratio ratio\n"] + [f"{f:.10e} {c.real:.10e} {c.imag:.10e}\n"
                                          for f, c in zip(freq, current)]
    write(folder / f"{network}_differential_current.txt", "".join(rows))


@pytest.fixture
def run_folder(tmp_path):
    spec = tmp_path / "run" / "spec"
    freq = np.logspace(2, 7, 51)
    for index, corner in enumerate(CORNERS):
        write(spec / "model" / corner / "command.log",
              MODEL_LOG.replace("sndr_db = 84.169", f"sndr_db = {SNDR[corner]}"))
        margins = {}
        for number, network in enumerate(NETWORKS):
            pole = 2e7 * (1 + 0.3 * number + 0.1 * index)
            write_loop_gain(spec / "ota_ac" / corner, network,
                            lambda f, pole=pole: return_ratio(f, pole))
            margins[network], _ = measure.phase_margin(LOOP_FREQ, return_ratio(LOOP_FREQ, pole))
        write(spec / "ota_ac" / corner / "command.log", ota_log(margins))
        density = np.sqrt((30e-9 + index * 1e-9) ** 2 + 1e-11 / freq)
        write(spec / "noise" / corner / "noise.txt", " frequency inoise_spectrum\n"
              + "".join(f"{f:.10e} {d:.10e}\n" for f, d in zip(freq, density)))
    return tmp_path / "run"


def test_four_plots(run_folder, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(plots, "LEVELS_DBFS", (-60, 0))
    monkeypatch.setattr(plots, "RUNS", 1)
    out = tmp_path / "out"
    assert plots.main([str(run_folder), str(out)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4
    assert "tt and ss_hot" in lines[0] and "spec/model/ss_hot/command.log" in lines[1]
    # lowest margin: the lowest second pole, first_phi1, at the first corner
    assert "first_phi1 at tt" in lines[2]
    for name in ("sndr_level", "spectrum", "ota_loop_gain", "noise"):
        path = out / f"{name}.png"
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 100_000


@pytest.mark.parametrize("remove, message", [
    ("", r"spec: no such folder"),
    ("spec/model/ff_hot/command.log", r"spec/model/ff_hot/command.log: cannot read"),
    ("spec/ota_ac/ss_cold", r"spec/ota_ac/ss_cold: no such folder"),
    ("spec/noise/ss_hot/noise.txt", r"spec/noise/ss_hot/noise.txt: cannot read"),
    ("spec/ota_ac/tt/first_phi1_differential_current.txt",
     r"spec/ota_ac/tt/first_phi1_differential_current.txt: cannot read"),
])
def test_missing_input(run_folder, tmp_path, capsys, remove, message):
    target = run_folder / remove
    if target.is_dir():
        for path in sorted(target.rglob("*"), reverse=True):
            path.rmdir() if path.is_dir() else path.unlink()
        target.rmdir()
    else:
        target.unlink()
    out = tmp_path / "out"
    with pytest.raises(SystemExit, match=f"^datasheet_plots: {run_folder}/{message}"):
        plots.main([str(run_folder), str(out)])
    assert not out.exists()


def test_loop_gain_of_another_run(run_folder):
    folder = run_folder / "spec" / "ota_ac" / "tt"
    write_loop_gain(folder, "first_phi1", lambda f: return_ratio(f, 3e7))
    with pytest.raises(PlotError,
                       match=r"first_phi1_differential_\{voltage,current\}.txt: phase margin"):
        plots.read_run(run_folder)


def test_garbled_noise(run_folder):
    path = run_folder / "spec" / "noise" / "ff_cold" / "noise.txt"
    lines = path.read_text().splitlines()
    lines[3] += " x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PlotError, match=f"^{path}:4: 3 fields"):
        plots.read_run(run_folder)
