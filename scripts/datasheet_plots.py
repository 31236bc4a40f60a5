"""The datasheet's plots, drawn from one sign-off run folder (build/signoff/vesdm2).

A tie for the lowest figure goes to the corner first in CORNERS (the network
first in NETWORKS), whatever the order of the folders or lines.  Every input
is read and checked before anything is simulated or drawn.
"""

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402
from ota_ac import loop_gain  # noqa: E402

from model import loop  # noqa: E402
from model.parameters import CLOCK_HZ, ModelError, Parameters  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
TYPICAL = "tt"
NETWORKS = ("first_phi1", "first_phi1d", "first_gap", "first_phi2", "second_phi1", "second_gap", "second_phi2")
MODEL_FIELDS = tuple(field.name for field in dataclasses.fields(Parameters))

# input levels of the SNDR curve, and the -6 dBFS of the sndr row beside them
LEVELS_DBFS = tuple(range(-90, 1, 5))
SEED = 1
# seeds averaged at each level of the SNDR curve
RUNS = 4
# the ota_ac bench prints its margins with two decimals
PM_DIGITS = 0.005 + 1e-9

NOISE_SHOWN_HZ = 10e6

FIGSIZE = (6.0, 3.5)
DPI = 100

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*")


class PlotError(ValueError):
    pass


@dataclasses.dataclass
class ModelRun:
    corner: str
    log: Path
    params: Parameters
    sndr_db: float


@dataclasses.dataclass
class OtaRun:
    corner: str
    log: Path
    pm_diff_deg: float
    networks: dict


def read_figures(path, names):
    """{name: value} of the 'name = value' lines of a log for each of names.

    Lines of any other name, and lines of any other form, are passed over;
    each of names must be printed exactly once, as a finite plain number.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror or error})") from None
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.fullmatch(line)
        if not match or match.group(1) not in names:
            continue
        name, value_text = match.groups()
        if not re.fullmatch(NUMBER, value_text):
            raise PlotError(f"{path}:{number}: {name} = {value_text!r} is not a number")
        value = float(value_text)
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: {name} = {value_text!r} is not finite")
        if name in figures:
            raise PlotError(f"{path}:{number}: {name} is printed twice")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return figures


def lowest(figures, order):
    """The name of the lowest figure; a tie goes to the name first in order, not in figures."""
    if not figures:
        raise PlotError("no figures to choose from")
    unknown = [name for name in figures if name not in order]
    if unknown:
        raise PlotError(f"{', '.join(unknown)} not among {', '.join(order)}")
    return min(figures, key=lambda name: (figures[name], order.index(name)))


def corner_folder(run_folder, bench, corner):
    folder = Path(run_folder) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such folder (no {bench} run at {corner})")
    return folder


def read_model_run(path, corner):
    """The Parameters and sndr_db that the model bench printed at one corner."""
    figures = read_figures(path, MODEL_FIELDS + ("sndr_db",))
    # the bench prints the mode as 1 or 0
    if figures["chop"] not in (0.0, 1.0):
        raise PlotError(f"{path}: chop = {figures['chop']} is neither 1 nor 0")
    figures["chop"] = figures["chop"] == 1.0
    try:
        params = Parameters(**{name: figures[name] for name in MODEL_FIELDS})
    except ModelError as error:
        raise PlotError(f"{path}: {error}") from None
    return ModelRun(corner, Path(path), params, figures["sndr_db"])


def read_ota_run(path, corner):
    """pm_diff_deg and each network's pm_diff that the ota_ac bench printed at one corner."""
    names = {f"pm_diff_{network}_deg": network for network in NETWORKS}
    figures = read_figures(path, ("pm_diff_deg",) + tuple(names))
    networks = {network: figures[name] for name, network in names.items()}
    # the bench prints the lowest network's figure as pm_diff_deg
    if abs(min(networks.values()) - figures["pm_diff_deg"]) > PM_DIGITS:
        raise PlotError(f"{path}: pm_diff_deg = {figures['pm_diff_deg']} is not the lowest "
                        f"network's margin, {min(networks.values())}")
    return OtaRun(corner, Path(path), figures["pm_diff_deg"], networks)


def read_loop_gain(folder, network, printed_pm):
    """(freq, loop gain, pm, unity frequency) of one network, as benches/ota_ac.py computes it."""
    files = f"{folder}/{network}_differential_{{voltage,current}}.txt"
    try:
        freq, gain, _ = loop_gain(Path(folder), network, "differential")
        pm, unity = measure.phase_margin(freq, gain)
    except measure.MeasureError as error:
        message = str(error)
        raise PlotError(message if str(folder) in message else f"{files}: {message}") from None
    # files of another run than the log would show here
    if abs(pm - printed_pm) > PM_DIGITS:
        raise PlotError(f"{files}: phase margin {pm:.3f} deg, but the log printed {printed_pm}")
    return freq, gain, pm, unity


def read_noise(path):
    """(freq, density in V/rtHz) of a noise bench's noise.txt."""
    try:
        freq, (density,) = measure.read_wrdata(path, ["inoise_spectrum"])
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None
    if freq.size < 2 or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise PlotError(f"{path}: frequencies must be positive and increasing")
    if np.iscomplexobj(density) or np.any(density <= 0):
        raise PlotError(f"{path}: the density must be real and positive")
    return freq, density


def read_run(run_folder):
    """Every input of the four plots, read and checked."""
    run_folder = Path(run_folder)
    if not (run_folder / "spec").is_dir():
        raise PlotError(f"{run_folder / 'spec'}: no such folder (not a sign-off run folder)")
    models = {corner: read_model_run(corner_folder(run_folder, "model", corner) / "command.log",
                                     corner) for corner in CORNERS}
    otas = {corner: read_ota_run(corner_folder(run_folder, "ota_ac", corner) / "command.log",
                                 corner) for corner in CORNERS}
    noise = {}
    for corner in CORNERS:
        path = corner_folder(run_folder, "noise", corner) / "noise.txt"
        noise[corner] = (path, *read_noise(path))

    ota_corner = lowest({corner: run.pm_diff_deg for corner, run in otas.items()}, CORNERS)
    ota = otas[ota_corner]
    network = lowest(ota.networks, NETWORKS)
    folder = corner_folder(run_folder, "ota_ac", ota_corner)
    gain = read_loop_gain(folder, network, ota.networks[network])
    return models, ota, network, folder, gain, noise


def model_corners(models):
    """tt and the corner of the lowest printed sndr_db, tt alone if it is that corner."""
    worst = lowest({corner: run.sndr_db for corner, run in models.items()}, CORNERS)
    return [TYPICAL] if worst == TYPICAL else [TYPICAL, worst]


def corner_label(corner, worst):
    return f"{corner} (lowest sndr_db)" if corner == worst else corner


def sndr_curve(params):
    """(levels in dBFS, SNDR in dB) over LEVELS_DBFS and the sndr row's -6 dBFS."""
    levels = sorted(set(LEVELS_DBFS) | {20 * math.log10(loop.AMPLITUDE)})
    sndr = [loop.predict_sndr(params, SEED, runs=RUNS, amplitude=10 ** (level / 20))
            for level in levels]
    return np.array(levels), np.array(sndr)


def output_spectrum(params):
    """(freq, power in dBFS, SNDR in dB) of the -6 dBFS sine near 490 Hz, one seed."""
    u, tone = loop.sine(loop.FFT_POINTS)
    bits = loop.simulate(params, u, SEED)
    # a coherent full-scale sine under the periodic Hann window peaks at (N/4)^2
    power = loop.spectrum(bits) / (loop.FFT_POINTS / 4) ** 2
    freq = np.arange(power.size) * CLOCK_HZ / loop.FFT_POINTS
    # a bin that is exactly zero stands at the plot's floor rather than at -inf
    floor = np.finfo(float).tiny
    return freq[1:], 10 * np.log10(np.maximum(power[1:], floor)), loop.sndr_db(bits, tone)


def new_figure(rows=1):
    return plt.subplots(rows, 1, figsize=FIGSIZE, dpi=DPI, sharex=True)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_sndr(models, corners, curves, path):
    figure, axes = new_figure()
    worst = corners[-1]
    for corner in corners:
        levels, sndr = curves[corner]
        line, = axes.plot(levels, sndr, marker="o", markersize=3,
                          label=corner_label(corner, worst))
        axes.plot([20 * math.log10(loop.AMPLITUDE)], [models[corner].sndr_db], marker="x",
                  markersize=8, linestyle="none", color=line.get_color())
    axes.plot([], [], marker="x", linestyle="none", color="black",
              label="sndr_db of the model run")
    axes.set_xlabel("input amplitude (dBFS)")
    axes.set_ylabel("SNDR (dB)")
    axes.set_title(f"Model SNDR, 490 Hz sine, band up to {CLOCK_HZ / (2 * loop.OSR):.0f} Hz, "
                   f"mean of {RUNS} seeds", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def plot_spectrum(corners, spectra, path):
    figure, axes = new_figure()
    worst = corners[-1]
    for corner in corners:
        freq, power, sndr = spectra[corner]
        axes.semilogx(freq, power, linewidth=0.5,
                      label=f"{corner_label(corner, worst)}: SNDR {sndr:.1f} dB")
    edge = CLOCK_HZ / (2 * loop.OSR)
    axes.axvline(edge, color="black", linestyle="--", linewidth=0.8,
                 label=f"band edge {edge:.0f} Hz")
    axes.set_xlim(freq[0], freq[-1])
    # room below the lowest bin for the legend
    lowest_db = min(float(np.min(power)) for _, power, _ in spectra.values())
    axes.set_ylim(20 * math.floor((max(lowest_db, -250) - 40) / 20), 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS)")
    axes.set_title(f"Model output spectrum, -6 dBFS sine, Hann window, {loop.FFT_POINTS} points",
                   fontsize=9)
    axes.grid(True, which="major", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    save(figure, path)


def plot_loop_gain(ota, network, gain, path):
    freq, loop_gain_values, pm, unity = gain
    figure, (magnitude_axes, phase_axes) = new_figure(rows=2)
    magnitude_axes.semilogx(freq, 20 * np.log10(np.abs(loop_gain_values)))
    magnitude_axes.axhline(0, color="black", linewidth=0.6)
    phase = np.degrees(np.unwrap(np.angle(loop_gain_values)))
    phase_axes.semilogx(freq, phase)
    phase_axes.axhline(-180, color="black", linewidth=0.6)
    for axes in (magnitude_axes, phase_axes):
        axes.axvline(unity, color="gray", linestyle="--", linewidth=0.8)
        axes.grid(True, which="major", alpha=0.3)
    magnitude_axes.set_ylabel("|T| (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    magnitude_axes.set_title(f"OTA differential loop gain, {network} at {ota.corner}: "
                             f"PM {pm:.2f} deg at {unity / 1e6:.1f} MHz", fontsize=9)
    save(figure, path)


def plot_noise(noise, path):
    figure, axes = new_figure()
    for corner in CORNERS:
        _, freq, density = noise[corner]
        # above the closed loop's bandwidth the output no longer refers to the input
        shown = freq <= NOISE_SHOWN_HZ
        axes.loglog(freq[shown], density[shown] * 1e9, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise density (nV/rtHz)")
    # labels on a 1-2-5 sequence, the decades being too few for the default ones
    low, high = axes.get_ylim()
    ticks = [mantissa * 10 ** exponent for exponent in range(math.floor(math.log10(low)),
                                                             math.ceil(math.log10(high)) + 1)
             for mantissa in (1, 2, 5) if low <= mantissa * 10 ** exponent <= high]
    axes.set_yticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.set_yticks([], minor=True)
    axes.set_title("First OTA input-referred noise, phi2 network", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_folder", type=Path,
                        help="signoff's run folder, e.g. build/signoff/vesdm2")
    parser.add_argument("out_folder", type=Path, help="folder for the PNGs")
    args = parser.parse_args(argv)

    try:
        models, ota, network, ota_folder, gain, noise = read_run(args.run_folder)
        corners = model_corners(models)
        curves = {corner: sndr_curve(models[corner].params) for corner in corners}
        spectra = {corner: output_spectrum(models[corner].params) for corner in corners}
    except (PlotError, ModelError, measure.MeasureError) as error:
        sys.exit(f"datasheet_plots: {error}")

    model_logs = ", ".join(str(models[corner].log) for corner in corners)
    worst = corners[-1]
    which = (f"{TYPICAL} and {worst} (lowest sndr_db, {models[worst].sndr_db:g})"
             if worst != TYPICAL else f"{TYPICAL}, which printed the lowest sndr_db")
    noise_files = (f"{Path(args.run_folder) / 'spec' / 'noise'}/{{{','.join(CORNERS)}}}"
                   "/noise.txt")
    plots = [
        ("sndr_level.png", lambda path: plot_sndr(models, corners, curves, path),
         f"{which}, parameters from {model_logs}"),
        ("spectrum.png", lambda path: plot_spectrum(corners, spectra, path),
         f"{which}, parameters from {model_logs}"),
        ("ota_loop_gain.png", lambda path: plot_loop_gain(ota, network, gain, path),
         f"{network} at {ota.corner} (lowest pm_diff_deg, {ota.pm_diff_deg:g}, in {ota.log}), "
         f"from {ota_folder}/{network}_differential_{{voltage,current}}.txt"),
        ("noise.png", lambda path: plot_noise(noise, path),
         f"{', '.join(CORNERS)}, from {noise_files}"),
    ]
    try:
        args.out_folder.mkdir(parents=True, exist_ok=True)
        for name, draw, source in plots:
            path = args.out_folder / name
            draw(path)
            print(f"{path}: {source}")
    except OSError as error:
        sys.exit(f"datasheet_plots: {error.filename or args.out_folder}: cannot write "
                 f"({error.strerror or error})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
