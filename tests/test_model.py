import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from model import loop  # noqa: E402
from model.parameters import (BOLTZMANN, CELLS, CLOCK_HZ, FS_V, GAIN_FIGURES, REQUIRED,  # noqa: E402
                              ModelError, Parameters, figures_from_printouts, parse_printout,
                              read_capacitors)

IDEAL = Parameters.ideal()
PLAIN = Parameters.ideal(chop=False)
SIGNAL_POWER = loop.AMPLITUDE ** 2 / 2

# bench figures under the names the benches print, at typical-corner magnitudes
FIGURES = {
    "ota_ac.gain_first_phi1_db": 67.4,
    "ota_ac.gain_first_phi2_db": 66.9,
    "ota_ac.gain_second_phi1_db": 67.1,
    "ota_ac.gain_second_phi2_db": 66.9,
    "ota_ac.pm_diff_deg": 58.8,
    "settling.error_pct": 0.02,
    "ota_swing.gain_db": 64.0,
    "ota_swing.swing_v": 0.71,
    "ota_swing.offset_mv": 0.8,
    "noise.vn_1k_nv": 48.0,
    "noise.white_nv": 14.0,
    "noise.flicker_k": 2.1e-12,
    "noise.bandwidth_hz": 9e6,
    "comparator.offset_mv": 1.5,
    "comparator.hysteresis_mv": 2.0,
}


@pytest.fixture(scope="module")
def ideal_sndr():
    return loop.predict_sndr(IDEAL)


def counted_noise_bins(points=loop.FFT_POINTS):
    tone = loop.tone_bin(points)
    return [k for k in range(loop.LOW_BINS, loop.band_bins(points) + 1)
            if abs(k - tone) > loop.SIGNAL_SIDE_BINS]


def mean_noise_power(params):
    """In-band noise in FS^2 behind the predicted SNDR, averaged over eight seeds."""
    return SIGNAL_POWER * 10 ** (-loop.predict_sndr(params, runs=8) / 10)


def test_tone_and_band():
    assert loop.tone_bin(loop.FFT_POINTS) == 32
    assert loop.band_bins(loop.FFT_POINTS) * CLOCK_HZ / loop.FFT_POINTS == pytest.approx(1953.125)


# the ideal loop's known answer is taken under one convention: a periodic hann window over 65536
# points, a sine of 0.5 FS (-6 dBFS) starting at phase zero in bin 32 (488.3 Hz), the signal in
# bins 31 to 33 and the noise in every other bin from 2 to 128. the sine's phase alone moves one
# record by several dB (93.4 dB at a quarter period)
def convention_sqnr(bits):
    points = len(bits)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)
    power = np.abs(np.fft.rfft(bits * window)) ** 2
    signal = power[31:34].sum()
    return 10 * math.log10(signal / (power[2:129].sum() - signal))


def error_feedback_bits(u):
    """MOD2 as error feedback around a sign quantizer, V = z^-2 U + (1 - z^-1)^2 E."""
    bits = np.empty(len(u))
    last_error = error_before = 0.0
    for n in range(len(u)):
        quantizer_input = (u[n - 2] if n >= 2 else 0.0) - 2 * last_error + error_before
        bits[n] = 1.0 if quantizer_input >= 0 else -1.0
        last_error, error_before = bits[n] - quantizer_input, last_error
    return bits


def convention_sine(phase):
    return 0.5 * np.sin(2 * np.pi * 32 * np.arange(65536) / 65536 + phase)


# with k1 = k2 = 0.5 and E taken against 4 y2, the model's two delaying integrators give exactly
# V = z^-2 U + (1 - z^-1)^2 E. the sign does not see that gain of 4, so both loops take the same
# decisions unless rounding in the last place moves a quantizer input across zero. on these
# records the bitstreams agree bit for bit, and so the SQNR agrees to rounding
@pytest.mark.parametrize("phase", [0.0, math.pi / 2])
def test_error_feedback_loop_takes_the_same_bits(phase):
    u = convention_sine(phase)
    assert np.array_equal(loop.simulate(IDEAL, u), error_feedback_bits(u))


def test_ideal_sqnr(ideal_sndr):
    u, tone = loop.sine()
    assert tone == 32 and np.array_equal(u, convention_sine(0.0))
    known = convention_sqnr(error_feedback_bits(u))
    assert known == pytest.approx(99.12, abs=0.01)
    assert ideal_sndr == pytest.approx(known, abs=1e-9)

    # linear model of MOD2 (R. Schreier and G. C. Temes, Understanding Delta-Sigma Data
    # Converters, chapter "The second-order delta-sigma modulator"): a white error of delta^2/12
    # shaped by (1 - z^-1)^2 leaves pi^4 sigma_e^2 / (5 OSR^5) in band. a single-bit loop falls
    # a few dB short of it because its quantizer gain moves with the signal
    linear_db = 10 * math.log10(SIGNAL_POWER / (math.pi ** 4 * (2 ** 2 / 12) / (5 * loop.OSR ** 5)))
    assert linear_db == pytest.approx(103.3, abs=0.05)
    assert linear_db - 6 < ideal_sndr < linear_db


def test_halved_k1_moves_the_prediction(ideal_sndr):
    halved = loop.predict_sndr(dataclasses.replace(IDEAL, k1=0.25))
    assert halved < ideal_sndr - 3


@pytest.mark.parametrize("clip_fs, expected_db", [(1.25, 64.7), (1.30, 78.0)])
def test_clipped_first_integrator(clip_fs, expected_db):
    # figures of the vesdm2 architecture (Loop); y2 stays within 1.05 FS, so only y1 clips
    clipped = dataclasses.replace(IDEAL, swing_v=clip_fs * FS_V)
    assert loop.predict_sndr(clipped) == pytest.approx(expected_db, abs=0.3)


def test_white_noise_in_band():
    white_nv, bandwidth = 700.0, 10e6
    noisy = dataclasses.replace(IDEAL, white_nv=white_nv, noise_bandwidth_hz=bandwidth)

    # sampled floor: the density times bandwidth / (fs/2), flat up to fs/2
    density = (white_nv * 1e-9) ** 2 * bandwidth / (CLOCK_HZ / 2) / FS_V ** 2
    expected = density * CLOCK_HZ / loop.FFT_POINTS * len(counted_noise_bins())
    assert 10 * math.log10(SIGNAL_POWER / expected) == pytest.approx(60.3, abs=0.1)

    # eight seeds of 124 bins each leave about 0.15 dB of scatter
    assert 10 * math.log10(mean_noise_power(noisy) / expected) == pytest.approx(0.0, abs=0.5)


def test_flicker_noise_in_band():
    flicker_k = 4.6e-9
    noisy = dataclasses.replace(PLAIN, flicker_k=flicker_k)

    step = CLOCK_HZ / loop.FFT_POINTS
    expected = sum(flicker_k / (k * step) * step for k in counted_noise_bins()) / FS_V ** 2
    assert 10 * math.log10(SIGNAL_POWER / expected) == pytest.approx(60.0, abs=0.1)

    # the window moves a sixth of each bin's power into each neighbour, which adds 2% at the
    # band's low edge, and eight seeds leave about 0.25 dB of scatter
    assert 10 * math.log10(mean_noise_power(noisy) / expected) == pytest.approx(0.0, abs=0.5)


def test_flicker_sequence_holds_its_density():
    flicker_k, count = 3e-12, 4096
    sequence = loop.flicker_noise(flicker_k, count, np.random.default_rng(5))
    freq = np.fft.rfftfreq(count, 1 / CLOCK_HZ)[1:count // 2]
    periodogram = 2 * np.abs(np.fft.rfft(sequence)[1:count // 2]) ** 2 / (count * CLOCK_HZ)
    assert periodogram * freq / flicker_k == pytest.approx(np.ones(freq.size), rel=1e-9)


def test_white_sequence_variance():
    params = dataclasses.replace(IDEAL, ktc_v2=1.1e-8, white_nv=20.0, noise_bandwidth_hz=8e6)
    sequence = loop.input_noise(params, 65536, np.random.default_rng(2))
    expected = (1.1e-8 + (20e-9) ** 2 * 8e6) / FS_V ** 2
    assert np.var(sequence) / expected == pytest.approx(1.0, abs=0.03)


def test_density_of_white_sequences():
    ktc_only = dataclasses.replace(IDEAL, ktc_v2=1.1e-8)
    ota_only = dataclasses.replace(IDEAL, white_nv=20.0, noise_bandwidth_hz=8e6)
    # 1.1e-8 V^2 and (20 nV)^2 8 MHz spread over 500 kHz
    assert loop.noise_density(ktc_only, 1e3) == pytest.approx(148.324e-9, rel=1e-5, abs=0)
    assert loop.noise_density(ota_only, 1e3) == pytest.approx(80e-9, rel=1e-12, abs=0)
    assert loop.noise_density(ota_only, 37.0) == loop.noise_density(ota_only, 4.1e5)

    count = 65536
    for params in (ktc_only, ota_only):
        sequence = loop.input_noise(params, count, np.random.default_rng(3)) * FS_V
        periodogram = 2 * np.abs(np.fft.rfft(sequence)[1:count // 2]) ** 2 / (count * CLOCK_HZ)
        ratio = np.mean(periodogram) / loop.noise_density(params, 1e3) ** 2
        assert ratio == pytest.approx(1.0, abs=0.02)


def test_density_with_flicker():
    params = dataclasses.replace(PLAIN, white_nv=20.0, noise_bandwidth_hz=8e6, flicker_k=1e-11)
    expected = math.sqrt(6.4e-15 + 1e-14)
    assert loop.noise_density(params, 1e3) == pytest.approx(expected, rel=1e-12, abs=0)
    flicker_only = dataclasses.replace(PLAIN, flicker_k=1e-11)
    assert loop.noise_density(flicker_only, 250.0) == pytest.approx(200e-9, rel=1e-12, abs=0)

    # chopped, 1e-11 at 250 Hz from fs/2
    chopped = dataclasses.replace(flicker_only, chop=True)
    assert loop.noise_density(chopped, 5e5 - 250.0) == pytest.approx(200e-9, rel=1e-12, abs=0)
    with pytest.raises(ModelError, match="no bound"):
        loop.noise_density(chopped, 5e5)


def test_chopped_flicker_sequence_holds_its_density():
    flicker_k, count = 3e-12, 4096
    params = dataclasses.replace(IDEAL, flicker_k=flicker_k)
    sequence = loop.input_noise(params, count, np.random.default_rng(5)) * FS_V
    freq = np.fft.rfftfreq(count, 1 / CLOCK_HZ)[1:count // 2]
    periodogram = 2 * np.abs(np.fft.rfft(sequence)[1:count // 2]) ** 2 / (count * CLOCK_HZ)
    ratio = periodogram * (CLOCK_HZ / 2 - freq) / flicker_k
    assert ratio == pytest.approx(np.ones(freq.size), rel=1e-9)


@pytest.mark.parametrize("freq", [0.0, -1e3, math.nan, math.inf, 5.1e5, True, "1e3", None])
def test_density_at_a_bad_frequency(freq):
    with pytest.raises(ModelError, match="frequency"):
        loop.noise_density(IDEAL, freq)


def test_band_noise_of_the_white_parts():
    params = dataclasses.replace(IDEAL, ktc_v2=1.1e-8, white_nv=20.0, noise_bandwidth_hz=8e6)
    powers = loop.band_noise(params)
    step = CLOCK_HZ / loop.FFT_POINTS
    bins = len(counted_noise_bins())
    for part, variance in (("ktc", 1.1e-8), ("white", 3.2e-9)):
        expected = variance / 5e5 * step * bins / FS_V ** 2
        assert powers[part] == pytest.approx(expected, rel=1e-12, abs=0)
    assert powers["flicker"] == 0.0


@pytest.mark.parametrize("ktc_v2, white_nv, ktc_pct", [
    (1.1e-8, 20.0, 100 * 1.1e-8 / 1.42e-8),
    (3.2e-9, math.sqrt(1.1e-8 / 8e6) * 1e9, 100 * 3.2e-9 / 1.42e-8),
])
def test_shares_of_unequal_parts_in_both_orders(ktc_v2, white_nv, ktc_pct):
    params = dataclasses.replace(IDEAL, ktc_v2=ktc_v2, white_nv=white_nv, noise_bandwidth_hz=8e6)
    shares = loop.noise_shares(params)
    assert shares["ktc"] == pytest.approx(ktc_pct, rel=1e-9)
    assert shares["white"] == pytest.approx(100 - ktc_pct, rel=1e-9)
    assert shares["flicker"] == 0.0


def windowed_band_power(sequence):
    """In-band power of a sequence in FS^2 from the model's own spectrum, bins and window."""
    # a periodic hann window keeps 0.375 of a white sequence's power
    power = loop.spectrum(sequence)[counted_noise_bins()]
    return power.sum() / 0.375 * 2 / len(sequence) ** 2


def test_band_noise_of_white_sequences():
    for part, change in (("ktc", {"ktc_v2": 1.1e-8}),
                         ("white", {"white_nv": 20.0, "noise_bandwidth_hz": 8e6})):
        params = dataclasses.replace(IDEAL, **change)
        measured = np.mean([windowed_band_power(loop.input_noise(params, loop.FFT_POINTS,
                                                                 np.random.default_rng(seed)))
                            for seed in range(32)])
        # 124 bins over 32 seeds scatter by about 1.6%
        assert measured / loop.band_noise(params)[part] == pytest.approx(1.0, abs=0.06)


def phase_free_band_power(sequence):
    """windowed_band_power with each bin taken alone, the mean over random phases."""
    magnitudes = np.abs(np.fft.rfft(sequence))
    power = 0.0
    for index in range(loop.band_bins(loop.FFT_POINTS) + 2):
        single = np.zeros(magnitudes.size, dtype=complex)
        single[index] = magnitudes[index]
        power += windowed_band_power(np.fft.irfft(single, n=sequence.size))
    return power


def test_band_noise_of_the_flicker_sequence():
    params = dataclasses.replace(PLAIN, flicker_k=4.6e-12)
    sequence = loop.input_noise(params, loop.FFT_POINTS, np.random.default_rng(4))

    # the window adds neighbouring bins with their phases, and one record of 1/f noise moves
    # by about 18% with them, so band_noise must equal the mean over random phases
    expected = phase_free_band_power(sequence)
    assert loop.band_noise(params)["flicker"] == pytest.approx(expected, rel=1e-9, abs=0)

    # the window's leakage from bin 1 adds about 2% to the plain sum of flicker_k / f
    step = CLOCK_HZ / loop.FFT_POINTS
    plain = sum(4.6e-12 / (k * step) * step for k in counted_noise_bins()) / FS_V ** 2
    assert 1.01 < expected / plain < 1.03


def test_band_noise_of_the_chopped_flicker_sequence():
    params = dataclasses.replace(IDEAL, flicker_k=4.6e-12)
    sequence = loop.input_noise(params, loop.FFT_POINTS, np.random.default_rng(4))
    expected = phase_free_band_power(sequence)
    assert loop.band_noise(params)["flicker"] == pytest.approx(expected, rel=1e-9, abs=0)
    plain = dataclasses.replace(params, chop=False)
    assert loop.band_noise(plain, chop=True) == loop.band_noise(params)


def test_chopping_moves_flicker_out_of_the_band():
    # bin k's flicker_k / f moves to flicker_k / (fs/2 - f), so the band keeps the sum of
    # 1 / (N/2 - k) in place of the sum of 1 / k, about f_band / (fs/2) against ln(f_band / f_low)
    params = dataclasses.replace(IDEAL, flicker_k=4.6e-12)
    half = loop.FFT_POINTS // 2
    bins = counted_noise_bins()
    expected = sum(1 / (half - k) for k in bins) / sum(1 / k for k in bins)
    assert 10 * math.log10(expected) == pytest.approx(-30.6, abs=0.05)

    # the window's leakage from bin 1 adds 2% to the plain power alone
    ratio = loop.band_noise(params)["flicker"] / loop.band_noise(params, chop=False)["flicker"]
    assert ratio / expected == pytest.approx(1.0, abs=0.05)
    plain = dataclasses.replace(params, chop=False)
    assert loop.band_noise(params, chop=False) == loop.band_noise(plain)


def test_shares_add_up():
    params = Parameters.from_figures(FIGURES, temperature_c=27.0)
    shares = loop.noise_shares(params)
    assert list(shares) == ["white", "flicker", "ktc"]
    assert sum(shares.values()) == pytest.approx(100.0, abs=1e-9)
    assert all(0 < share < 100 for share in shares.values())


def test_shares_without_noise_or_band():
    with pytest.raises(ModelError, match="no input noise"):
        loop.noise_shares(IDEAL)
    with pytest.raises(ModelError, match="does not fit"):
        loop.band_noise(dataclasses.replace(IDEAL, ktc_v2=1e-8), points=1024)


def test_capacitors_of_the_netlists():
    first = read_capacitors(CELLS / "first_integrator.spice")
    second = read_capacitors(CELLS / "second_integrator.spice")
    assert first.ratio == pytest.approx(0.5, rel=1e-12)
    assert second.ratio == pytest.approx(0.5, rel=1e-12)
    assert first.sampling_p * 1e12 == pytest.approx(2.0, rel=1e-3)
    assert second.integrating_n * 1e12 == pytest.approx(1.0, rel=1e-3)

    # the architecture's kT/C budget: 4kT/(Cs1 OSR) = 4.3e-11 V^2 at 125 C, 86.7 dB
    in_band = first.ktc_v2(125.0) / loop.OSR
    assert in_band / (4 * BOLTZMANN * 398.15 / (2e-12 * 256)) == pytest.approx(1.0, abs=1e-3)
    assert 10 * math.log10(SIGNAL_POWER * FS_V ** 2 / in_band) == pytest.approx(86.7, abs=0.05)


def test_capacitor_corner_scales_the_units():
    typical = read_capacitors(CELLS / "first_integrator.spice")
    high = read_capacitors(CELLS / "first_integrator.spice", cap_corner="high")
    assert high.sampling_p / typical.sampling_p == pytest.approx(
        2.23 * (15.66 + 0.245) ** 2 / (2.0 * (15.66 + 0.15) ** 2))
    assert high.ratio == pytest.approx(typical.ratio)
    with pytest.raises(ModelError, match="cap corner"):
        read_capacitors(CELLS / "first_integrator.spice", cap_corner="nominal")


def netlist_variant(tmp_path, old, new, count=1):
    text = (CELLS / "first_integrator.spice").read_text()
    assert text.count(old) >= count
    path = tmp_path / "first_integrator.spice"
    path.write_text(text.replace(old, new, count))
    return path


def test_units_are_counted(tmp_path):
    path = netlist_variant(tmp_path, "xcsp4 nearp farp", "* xcsp4 nearp farp")
    capacitors = read_capacitors(path)
    assert capacitors.sampling_p / capacitors.integrating_p == pytest.approx(0.375, rel=1e-12)
    assert capacitors.ratio == pytest.approx((0.375 + 0.5) / 2, rel=1e-12)


def test_continued_line_is_read(tmp_path):
    path = netlist_variant(tmp_path, "xcsn1 nearn farn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66",
                           "xcsn1 nearn farn sky130_fd_pr__cap_mim_m3_1\n+ w=15.66 l=15.66")
    assert read_capacitors(path).sampling_n * 1e12 == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("old, new, message", [
    ("xcsp1 nearp farp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66",
     "xcsp1 nearp farp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66 mult=2", "w and l only"),
    ("xcip1 sump outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66",
     "xcip1 sump outp sky130_fd_pr__cap_mim_m3_1 w=15.66", "w and l only"),
    ("xcip2 sump outp sky130_fd_pr__cap_mim_m3_1 w=15.66",
     "xcip2 sump outp sky130_fd_pr__cap_mim_m3_1 w=15.66u", "plain numbers"),
    ("xcin3 sumn outn", "xcin3 sumn nearn", "neither"),
    (".subckt first_integrator", ".subcircuit first_integrator", "no .subckt"),
])
def test_garbled_netlist(tmp_path, old, new, message):
    with pytest.raises(ModelError, match=message):
        read_capacitors(netlist_variant(tmp_path, old, new))


def test_netlist_without_sampling_units(tmp_path):
    text = (CELLS / "first_integrator.spice").read_text()
    path = tmp_path / "first_integrator.spice"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("xcsn")))
    with pytest.raises(ModelError, match="sampling_n"):
        read_capacitors(path)
    with pytest.raises(ModelError, match="cannot read"):
        read_capacitors(tmp_path / "missing.spice")


def test_parameters_from_figures():
    params = Parameters.from_figures(FIGURES, temperature_c=27.0)
    assert params.chop is True and IDEAL.chop is True
    assert Parameters.from_figures(FIGURES, temperature_c=27.0, chop=False).chop is False
    assert params.k1 == pytest.approx(0.5) and params.k2 == pytest.approx(0.5)
    assert params.ktc_v2 / (4 * BOLTZMANN * 300.15 / 2e-12) == pytest.approx(1.0, abs=1e-3)
    assert params.gain_first_db == 64.0
    assert params.swing_v == 0.71 and params.flicker_k == 2.1e-12
    assert 80 < loop.predict_sndr(params) < 99


@pytest.mark.parametrize("integrator", ["first", "second"])
@pytest.mark.parametrize("position", [0, 1, 2])
@pytest.mark.parametrize("reverse", [False, True])
def test_lowest_gain_in_any_order(integrator, position, reverse):
    figures = dict(FIGURES)
    names = list(GAIN_FIGURES[integrator])
    for index, name in enumerate(names):
        figures[name] = 55.0 if index == position else 70.0 + index
    if reverse:
        figures = dict(reversed(list(figures.items())))
    params = Parameters.from_figures(figures, temperature_c=27.0)
    assert getattr(params, f"gain_{integrator}_db") == 55.0


@pytest.mark.parametrize("name", REQUIRED)
def test_missing_figure(name):
    figures = {key: value for key, value in FIGURES.items() if key != name}
    with pytest.raises(ModelError, match=name.replace(".", r"\.")):
        Parameters.from_figures(figures, temperature_c=27.0)


@pytest.mark.parametrize("value", [math.nan, math.inf, "66.5", None, True])
def test_figure_that_is_not_a_number(value):
    figures = dict(FIGURES, **{"ota_ac.gain_first_phi2_db": value})
    with pytest.raises(ModelError, match="gain_first_phi2_db"):
        Parameters.from_figures(figures, temperature_c=27.0)


@pytest.mark.parametrize("temperature", [math.nan, "hot", None])
def test_temperature_that_is_not_a_number(temperature):
    with pytest.raises(ModelError, match="temperature"):
        Parameters.from_figures(FIGURES, temperature_c=temperature)


@pytest.mark.parametrize("change, message", [
    ({"noise.bandwidth_hz": 2e5}, "below fs/2"),
    ({"ota_swing.swing_v": -0.7}, "swing_v"),
    ({"settling.error_pct": 120.0}, "settling_error_pct"),
    ({"noise.white_nv": -3.0}, "white_nv"),
])
def test_figure_out_of_range(change, message):
    with pytest.raises(ModelError, match=message):
        Parameters.from_figures(dict(FIGURES, **change), temperature_c=27.0)


def test_printout():
    figures = figures_from_printouts({"ota_ac": (CASES / "model_ota_ac.txt").read_text()})
    assert figures["ota_ac.gain_first_phi2_db"] == 66.874
    assert figures["ota_ac.pm_cm_second_phi1_deg"] == 61.30
    assert len(figures) == 24


@pytest.mark.parametrize("text, message", [
    ((CASES / "model_ota_ac_garbled.txt").read_text(), r"ota_ac:13: not a 'name = value' line"),
    ("gain_db = 66.5\nswing_v = 0.7 V\n", "ota_ac:2: not a 'name = value'"),
    ("gain_db = 66,5\n", "not a number"),
    ("gain_db = nan\n", "gain_db is nan"),
    ("gain_db = 66.5\ngain_db = 60.1\n", "printed twice"),
    ("\n\n", "no figures"),
])
def test_garbled_printout(text, message):
    with pytest.raises(ModelError, match=message):
        parse_printout(text, source="ota_ac")


def test_leak_and_settling():
    # the leaky integrator's DC gain is the OTA's own gain
    pole, gain = loop.integrator(0.5, 60.0, 0.0)
    assert gain / (1 - pole) == pytest.approx(1000.0, rel=1e-12)
    assert 1 - pole == pytest.approx(0.5e-3, rel=2e-3)

    pole, gain = loop.integrator(0.5, math.inf, 0.1)
    assert pole == 1.0 and gain == pytest.approx(0.4995, rel=1e-12)


@pytest.mark.parametrize("change, first_bits", [
    ({}, [1, -1]),
    # y2 reads 0 and then -0.5 FS, inside a band of +-0.6 FS around the last decision
    ({"hysteresis_mv": 480.0}, [1, 1]),
    ({"comparator_offset_mv": 240.0}, [-1, -1]),
    ({"comparator_offset_mv": -240.0}, [1, 1]),
])
def test_comparator_threshold(change, first_bits):
    bits = loop.simulate(dataclasses.replace(IDEAL, **change), np.zeros(2))
    assert bits.tolist() == first_bits


def test_comparator_errors_are_shaped(ideal_sndr):
    for change in ({"comparator_offset_mv": 20.0}, {"hysteresis_mv": 20.0}):
        assert loop.dc_mean(dataclasses.replace(IDEAL, **change), 0.5) == pytest.approx(0.5, abs=1e-3)
    hysteretic = loop.predict_sndr(dataclasses.replace(IDEAL, hysteresis_mv=20.0))
    assert ideal_sndr - 6 < hysteretic < ideal_sndr - 1


@pytest.mark.parametrize("xin", [-0.5, 0.0, 0.5])
def test_dc_mean_tracks_the_input(xin):
    assert loop.dc_mean(IDEAL, xin) == pytest.approx(xin, abs=1e-3)


def test_ota_offset_shifts_the_dc_mean():
    # ota_swing reads the offset as v(sumn) - v(sump), which subtracts from the input
    shifted = dataclasses.replace(PLAIN, ota_offset_mv=4.0)
    assert loop.dc_mean(shifted, 0.5) == pytest.approx(0.49, abs=1e-3)


@pytest.mark.parametrize("chop, tone_bin, empty_bin", [(True, 2048, 0), (False, 0, 2048)])
def test_chopped_offset_enters_at_half_the_clock(chop, tone_bin, empty_bin):
    # 1 mV against 0.4 V FS, subtracted from the input
    params = dataclasses.replace(IDEAL, ota_offset_mv=1.0, chop=chop)
    sequence = loop.first_input(params, np.zeros(4096), np.random.default_rng(1))
    spectrum = np.fft.rfft(sequence) / sequence.size
    assert spectrum[tone_bin] == pytest.approx(-2.5e-3, rel=1e-12)
    assert spectrum[empty_bin] == 0
    assert np.max(np.abs(np.delete(spectrum, tone_bin))) < 1e-15


def test_chopped_offset_leaves_the_dc_mean():
    # the triangular window's alternating sum is exactly zero, so the offset's tone at fs/2
    # drops out of the mean. what is left is (1 - z^-1)^2 E, of which the window's second
    # difference keeps four errors, each within 2 while the quantizer input stays within 3
    weights = loop.measure.window_weights()
    assert np.sum(weights * loop.chop_sequence(weights.size)) == 0
    bound = 4 * 2 / weights.sum()
    assert bound == pytest.approx(6.3e-4, abs=1e-5)

    plain = loop.dc_mean(dataclasses.replace(PLAIN, ota_offset_mv=20.0), 0.0)
    chopped = loop.dc_mean(dataclasses.replace(IDEAL, ota_offset_mv=20.0), 0.0)
    assert plain == pytest.approx(-0.05, abs=bound)
    assert abs(chopped) < bound


@pytest.mark.parametrize("runs", [0, 1.5, True])
def test_predict_sndr_rejects_bad_runs(runs):
    with pytest.raises(ModelError, match="runs"):
        loop.predict_sndr(IDEAL, points=4096, runs=runs)


def test_dc_mean_rejects_a_bad_input():
    with pytest.raises(ModelError, match="xin"):
        loop.dc_mean(IDEAL, math.nan)
    with pytest.raises(ModelError, match="xin"):
        loop.dc_mean(IDEAL, 1.5)


def test_plain_bits_differ_by_the_flicker_alone():
    params = Parameters.from_figures(FIGURES, temperature_c=27.0, chop=False)
    u, _ = loop.sine(4096)
    quiet = dataclasses.replace(params, ota_offset_mv=0.0, flicker_k=0.0)
    assert np.array_equal(loop.simulate(quiet, u, seed=3),
                          loop.simulate(dataclasses.replace(quiet, chop=True), u, seed=3))
    flicker = dataclasses.replace(params, ota_offset_mv=0.0)
    assert not np.array_equal(loop.simulate(flicker, u, seed=3),
                              loop.simulate(dataclasses.replace(flicker, chop=True), u, seed=3))


@pytest.mark.parametrize("chop", [1, 0, "yes", None, np.True_])
def test_chop_that_is_not_a_bool(chop):
    with pytest.raises(ModelError, match="chop"):
        Parameters.ideal(chop=chop)
    with pytest.raises(ModelError, match="chop"):
        Parameters.from_figures(FIGURES, temperature_c=27.0, chop=chop)


def test_shares_take_a_bool_mode():
    with pytest.raises(ModelError, match="chop"):
        loop.noise_shares(dataclasses.replace(IDEAL, ktc_v2=1e-8), chop=1)


def test_same_seed_same_bits():
    noisy = Parameters.from_figures(FIGURES, temperature_c=27.0)
    u, _ = loop.sine(4096)
    assert np.array_equal(loop.simulate(noisy, u, seed=3), loop.simulate(noisy, u, seed=3))
    assert not np.array_equal(loop.simulate(noisy, u, seed=3), loop.simulate(noisy, u, seed=4))


def test_command_line(tmp_path, capsys):
    printouts = []
    for bench in ("ota_ac", "settling", "ota_swing", "noise", "comparator"):
        lines = [f"{name.split('.', 1)[1]} = {value}" for name, value in FIGURES.items()
                 if name.startswith(bench + ".")]
        path = tmp_path / f"{bench}.txt"
        path.write_text("\n".join(lines) + "\n")
        printouts.append(f"{bench}={path}")
    assert loop.main(printouts + ["--temperature", "27", "--xin", "0.5"]) == 0
    figures = parse_printout(capsys.readouterr().out)
    assert set(figures) == {"sndr_db", "mean"}
    assert figures["mean"] == pytest.approx(0.5, abs=0.01)
