"""Difference equations of the vesdm2 loop with its measured imperfections."""

import argparse
import math
import numbers
import sys
from pathlib import Path

import numpy as np

from .parameters import (CLOCK_HZ, FS_V, MIM_COEFFICIENTS, ROOT, ModelError, Parameters,
                         figures_from_printouts)

# the transistor loop's own window, so that both means are taken alike
sys.path.insert(0, str(ROOT / "scripts"))
import measure  # noqa: E402

OSR = 256
FFT_POINTS = 65536
TONE_HZ = 490.0
AMPLITUDE = 0.5
# a coherent tone under a periodic hann window fills its own bin and one on each side
SIGNAL_SIDE_BINS = 1
# dc and the next bin, which the window spreads an offset into
LOW_BINS = 2


def integrator(k, gain_db, settling_error_pct):
    """(pole, gain) of y[n+1] = pole y[n] + gain x[n] for a parasitic-insensitive SC integrator.

    With the OTA input at -y/A, the charge on the summing node over the
    integrating phase gives y[n+1] (1 + (1 + k)/A) = y[n] (1 + 1/A) + k x[n],
    so the pole sits near 1 - k/A.  The summing node's parasitic is left out;
    it would add Cp/Ci beside 1 in both brackets.  Incomplete settling takes
    the same fraction off every charge packet.
    """
    inverse = 10 ** (-gain_db / 20)
    denominator = 1 + (1 + k) * inverse
    return (1 + inverse) / denominator, k * (1 - settling_error_pct / 100) / denominator


def flicker_noise(flicker_k, count, rng):
    """A sequence whose one-sided density is flicker_k / f at every FFT bin above DC.

    Each bin keeps the density's own amplitude and only its phase is drawn,
    so a plain periodogram of any seed returns the density exactly.  Under the
    Hann window of the SNDR the low bins still add with random phases, so the
    figure moves with the seed somewhat less than with Gaussian bins.
    """
    freq = np.fft.rfftfreq(count, 1 / CLOCK_HZ)
    magnitude = np.zeros(freq.size)
    magnitude[1:] = np.sqrt(flicker_k / freq[1:] * CLOCK_HZ * count / 2)
    phase = rng.uniform(0.0, 2 * np.pi, freq.size)
    return np.fft.irfft(magnitude * np.exp(1j * phase), n=count)


def chop_sequence(count):
    """c[n] = (-1)^n from n = 0, the sign the choppers give the first OTA at each clock."""
    return np.where(np.arange(count) % 2, -1.0, 1.0)


def sampled_white_v2(params):
    """Variance that one clock samples of the OTA's white noise, in V^2 differential."""
    # the sampled OTA floor aliases by its closed-loop noise bandwidth over fs/2
    return (params.white_nv * 1e-9) ** 2 * params.noise_bandwidth_hz


def input_noise(params, count, rng):
    """Noise at the first integrator's input, in FS, one sample per clock.

    Chopping leaves kT/C and the sampled white floor as they are, since white
    noise times +-1 is still white, and turns the 1/f part over to fs/2.
    """
    white_v2 = params.ktc_v2 + sampled_white_v2(params)
    noise = rng.standard_normal(count) * math.sqrt(white_v2) / FS_V
    if params.flicker_k > 0:
        flicker = flicker_noise(params.flicker_k / FS_V ** 2, count, rng)
        if params.chop:
            flicker *= chop_sequence(count)
        noise += flicker
    return noise


def first_input(params, u, rng):
    """The first integrator's input in FS: u with the input noise and the OTA's offset."""
    noise = input_noise(params, u.size, rng)
    # ota_swing reads the offset as v(sumn) - v(sump), which subtracts from the input
    offset = params.ota_offset_mv * 1e-3 / FS_V
    if params.chop:
        offset = offset * chop_sequence(u.size)
    return u + noise - offset


def flicker_density(flicker_k, freq_hz, chop):
    """One-sided density of the 1/f part at each of freq_hz, flicker_k / (fs/2 - f) when chopped.

    It is zero at DC, or at fs/2 when chopped, where flicker_noise leaves its
    sequence empty.
    """
    distance = CLOCK_HZ / 2 - freq_hz if chop else freq_hz
    density = np.zeros(distance.shape)
    density[distance > 0] = flicker_k / distance[distance > 0]
    return density


def noise_density(params, freq_hz):
    """One-sided density of the input_noise sequence at freq_hz, in V/rtHz differential.

    The sequence is the one simulate() uses in the mode params.chop sets.  The
    white draws spread their variance evenly up to fs/2.  The 1/f part holds
    flicker_k / f at every bin, or flicker_k / (fs/2 - f) when chopped, so the
    density follows from the parameters alone.
    """
    if isinstance(freq_hz, bool) or not isinstance(freq_hz, numbers.Real) \
            or not 0 < freq_hz <= CLOCK_HZ / 2:
        raise ModelError(f"frequency {freq_hz!r} is not within 0 to fs/2")
    if params.chop and params.flicker_k > 0 and freq_hz == CLOCK_HZ / 2:
        raise ModelError("the chopped 1/f density has no bound at fs/2")
    white = (params.ktc_v2 + sampled_white_v2(params)) / (CLOCK_HZ / 2)
    flicker = flicker_density(params.flicker_k, np.array([float(freq_hz)]), params.chop)[0]
    return math.sqrt(white + flicker)


def chop_mode(params, chop):
    if chop is None:
        return params.chop
    if not isinstance(chop, bool):
        raise ModelError(f"chop = {chop!r} is neither True nor False")
    return chop


def band_noise(params, points=FFT_POINTS, chop=None):
    """Expected in-band power of each part of the input noise in FS^2, as the SNDR counts it.

    The parts are the OTA's sampled white noise, its 1/f noise and kT/C.  Each
    bin's power is taken under the periodic Hann window of spectrum(), which
    adds a sixteenth of each neighbour's power to a quarter of the bin's own,
    and is scaled so that a white part gives its density times the bins' width.
    chop selects the mode, params.chop when None.  Chopped, the 1/f density
    is flicker_k / (fs/2 - f), which leaves about flicker_k f_band / (fs/2) in
    the band in place of flicker_k ln(f_band / f_low).
    """
    chop = chop_mode(params, chop)
    tone, band = tone_bin(points), band_bins(points)
    if not LOW_BINS + SIGNAL_SIDE_BINS <= tone <= band - SIGNAL_SIDE_BINS:
        raise ModelError(f"tone bin {tone} does not fit in the band of {points} points")
    counted = np.array([k for k in range(LOW_BINS, band + 1) if abs(k - tone) > SIGNAL_SIDE_BINS])
    step = CLOCK_HZ / points
    freq = np.arange(band + 2) * step

    # one-sided density of each part at every bin up to one past the band
    densities = {"white": np.full(freq.size, sampled_white_v2(params) / (CLOCK_HZ / 2)),
                 "flicker": flicker_density(params.flicker_k, freq, chop),
                 "ktc": np.full(freq.size, params.ktc_v2 / (CLOCK_HZ / 2))}

    powers = {}
    for part, density in densities.items():
        windowed = 0.25 * density[counted] + 0.0625 * (density[counted - 1] + density[counted + 1])
        powers[part] = float(windowed.sum() / 0.375 * step / FS_V ** 2)
    return powers


def noise_shares(params, points=FFT_POINTS, chop=None):
    """{part: percent} of the expected in-band input noise, the parts and chop as in band_noise."""
    powers = band_noise(params, points, chop)
    total = sum(powers.values())
    if not total > 0:
        raise ModelError("the model has no input noise in the band")
    return {part: 100 * power / total for part, power in powers.items()}


def simulate(params, u, seed=1):
    """Bits (+1 for bit 1) for the input u in FS, from both integrators at zero."""
    u = np.asarray(u, dtype=float)
    if u.ndim != 1 or u.size == 0 or not np.all(np.isfinite(u)):
        raise ModelError("the input must be a non-empty vector of finite values")
    inputs = first_input(params, u, np.random.default_rng(seed)).tolist()

    # loop coefficients in FS
    pole1, k1 = integrator(params.k1, params.gain_first_db, params.settling_error_pct)
    # the settling bench steps the first integrator only; the second, with a quarter of
    # its capacitance, takes the same error as a bound
    pole2, k2 = integrator(params.k2, params.gain_second_db, params.settling_error_pct)
    limit = params.swing_v / FS_V
    offset = params.comparator_offset_mv * 1e-3 / FS_V
    hysteresis = 0.5 * params.hysteresis_mv * 1e-3 / FS_V

    # the latch starts at bit 1
    y1 = y2 = 0.0
    v = 1.0
    bits = []
    for x in inputs:
        # comparator, then both integrators
        v = 1.0 if y2 >= offset - hysteresis * v else -1.0
        bits.append(v)
        y1, y2 = (min(max(pole1 * y1 + k1 * (x - v), -limit), limit),
                  min(max(pole2 * y2 + k2 * (y1 - v), -limit), limit))
    return np.array(bits)


def tone_bin(points):
    return round(TONE_HZ * points / CLOCK_HZ)


def band_bins(points):
    return points // (2 * OSR)


def spectrum(sequence):
    """Power of each rfft bin of the sequence under a periodic Hann window."""
    sequence = np.asarray(sequence, dtype=float)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(sequence.size) / sequence.size)
    return np.abs(np.fft.rfft(sequence * window)) ** 2


def band_powers(bits, tone):
    """(signal, noise) in the band, the noise being every bin from LOW_BINS up that is not signal."""
    bits = np.asarray(bits, dtype=float)
    band = band_bins(bits.size)
    if not LOW_BINS + SIGNAL_SIDE_BINS <= tone <= band - SIGNAL_SIDE_BINS:
        raise ModelError(f"tone bin {tone} does not fit in the band of {bits.size} points")
    if not np.all(np.isfinite(bits)):
        raise ModelError("nan or inf in the bits")
    power = spectrum(bits)
    signal = power[tone - SIGNAL_SIDE_BINS:tone + SIGNAL_SIDE_BINS + 1].sum()
    noise = power[LOW_BINS:band + 1].sum() - signal
    if not (signal > 0 and noise > 0):
        raise ModelError("no signal or no noise in the band")
    return float(signal), float(noise)


def sndr_db(bits, tone):
    signal, noise = band_powers(bits, tone)
    return 10 * math.log10(signal / noise)


def sine(points=FFT_POINTS, amplitude=AMPLITUDE):
    tone = tone_bin(points)
    return amplitude * np.sin(2 * np.pi * tone * np.arange(points) / points), tone


def predict_sndr(params, seed=1, points=FFT_POINTS, runs=1, amplitude=AMPLITUDE):
    """SNDR in dB for a sine of amplitude in FS (-6 dBFS by default) in the bin nearest 490 Hz.

    With runs > 1 the signal and noise powers are averaged over the seeds
    seed to seed + runs - 1.
    """
    if isinstance(runs, bool) or not isinstance(runs, int) or runs < 1:
        raise ModelError(f"runs = {runs!r} must be a whole number of at least 1")
    u, tone = sine(points, amplitude)
    powers = np.array([band_powers(simulate(params, u, seed + run), tone) for run in range(runs)])
    signal, noise = powers.mean(axis=0)
    return float(10 * np.log10(signal / noise))


def dc_mean(params, xin, seed=1):
    """Triangular-window mean of the bits over the last 224 of 256 clocks for a DC input in FS."""
    if isinstance(xin, bool) or not isinstance(xin, numbers.Real) or not abs(xin) <= 1:
        raise ModelError(f"xin = {xin!r} is not a number within +-1 FS")
    bits = simulate(params, np.full(measure.MIN_BITS, float(xin)), seed)
    return measure.windowed_mean(bits)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model",
                                     description="SNDR and DC mean of the vesdm2 loop model")
    parser.add_argument("printouts", nargs="+", metavar="BENCH=FILE",
                        help="a bench's 'name = value' print-out, e.g. ota_ac=ota_ac.txt")
    parser.add_argument("--temperature", type=float, required=True, help="corner temperature in C")
    parser.add_argument("--cap", default="typ", choices=sorted(MIM_COEFFICIENTS),
                        help="the corner's cap_mim_m3_1 corner")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--runs", type=int, default=1, help="seeds averaged in the SNDR")
    parser.add_argument("--xin", type=float, help="also print the windowed mean for this DC input")
    args = parser.parse_args(argv)

    # bench print-outs
    texts = {}
    for item in args.printouts:
        bench, separator, path = item.partition("=")
        if not (bench and separator and path):
            parser.error(f"{item!r} is not BENCH=FILE")
        try:
            texts[bench] = Path(path).read_text()
        except OSError as error:
            raise ModelError(f"{path}: cannot read ({error.strerror})") from error
    params = Parameters.from_figures(figures_from_printouts(texts), args.temperature, args.cap)

    print(f"sndr_db = {predict_sndr(params, args.seed, runs=args.runs):.3f}")
    if args.xin is not None:
        print(f"mean = {dc_mean(params, args.xin, args.seed):.6g}")
    return 0
