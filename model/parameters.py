"""Figures of the vesdm2 loop model, from the block benches and the integrator netlists."""

import dataclasses
import math
import numbers
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

FS_V = 0.4
CLOCK_HZ = 1e6
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
# sw_cap_mim_ca (F/um^2) and sw_cap_mim_dw (um) of libs.tech/combined/continuous/parameters_cap_*.spice,
# which models_capacitors.spice uses as C = ca (w + dw)(l + dw); dw is the only edge term there
MIM_COEFFICIENTS = {
    "typ": (2.0e-15, 0.15),
    "high": (2.23e-15, 0.245),
    "low": (1.78e-15, 0.055),
}

INTEGRATORS = {"first": "first_integrator.spice", "second": "second_integrator.spice"}

GAIN_FIGURES = {
    "first": ("ota_ac.gain_first_phi1_db", "ota_ac.gain_first_phi2_db", "ota_swing.gain_db"),
    "second": ("ota_ac.gain_second_phi1_db", "ota_ac.gain_second_phi2_db", "ota_swing.gain_db"),
}
FIGURES = {
    "settling_error_pct": "settling.error_pct",
    "swing_v": "ota_swing.swing_v",
    "ota_offset_mv": "ota_swing.offset_mv",
    "white_nv": "noise.white_nv",
    "flicker_k": "noise.flicker_k",
    "noise_bandwidth_hz": "noise.bandwidth_hz",
    "comparator_offset_mv": "comparator.offset_mv",
    "hysteresis_mv": "comparator.hysteresis_mv",
}
REQUIRED = sorted(set(FIGURES.values()) | {name for names in GAIN_FIGURES.values() for name in names})


class ModelError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Capacitors:
    """Sampling and integrating capacitance of each half of one integrator, in farads."""

    sampling_p: float
    sampling_n: float
    integrating_p: float
    integrating_n: float

    @property
    def ratio(self):
        return 0.5 * (self.sampling_p / self.integrating_p + self.sampling_n / self.integrating_n)

    def ktc_v2(self, temperature_c):
        """Input-referred kT/C of one clock period, both phases and both halves, in V^2 differential."""
        kt = BOLTZMANN * (temperature_c + KELVIN)
        return 2 * kt / self.sampling_p + 2 * kt / self.sampling_n


def mim_capacitance(width_um, length_um, cap_corner="typ"):
    if cap_corner not in MIM_COEFFICIENTS:
        raise ModelError(f"cap corner {cap_corner!r} is not one of {sorted(MIM_COEFFICIENTS)}")
    area, growth = MIM_COEFFICIENTS[cap_corner]
    return area * (width_um + growth) * (length_um + growth)


def _spice_lines(text):
    """(line number, text) of each statement, with continuations joined and comments dropped."""
    statements = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = re.split(r"\s[;$]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise ModelError(f"line {number}: continuation without a statement")
            statements[-1][1] += " " + line[1:]
        else:
            statements.append([number, line])
    return statements


def read_capacitors(path, cap_corner="typ"):
    """Capacitors of an integrator subcircuit, classified by the nodes each MIM unit joins."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from error

    # mim units of the first subcircuit
    total = {}
    inside = False
    for number, line in _spice_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = True
            continue
        if words[0] == ".ends":
            break
        if not inside or not words[0].startswith("x") or MIM_MODEL not in words:
            continue

        # mult does not multiply the combined model's capacitance, so any setting but w and l fails
        line = re.sub(r"\s*=\s*", "=", line.lower())
        words = line.split()
        positional = [word for word in words if "=" not in word]
        settings = dict(word.split("=", 1) for word in words if "=" in word)
        if positional[-1] != MIM_MODEL or len(positional) != 4:
            raise ModelError(f"{path}:{number}: expected 'xname node node {MIM_MODEL} w=.. l=..'")
        if set(settings) != {"w", "l"}:
            raise ModelError(f"{path}:{number}: a MIM unit takes w and l only, not {sorted(settings)}")
        try:
            width, length = float(settings["w"]), float(settings["l"])
        except ValueError:
            raise ModelError(f"{path}:{number}: w and l must be plain numbers in um") from None
        if not (math.isfinite(width) and math.isfinite(length) and width > 0 and length > 0):
            raise ModelError(f"{path}:{number}: w = {width}, l = {length} is not a capacitor")

        # role from the nodes joined
        nodes = frozenset(positional[1:3])
        for side in "pn":
            roles = {frozenset((f"near{side}", f"far{side}")): f"sampling_{side}",
                     frozenset((f"sum{side}", f"out{side}")): f"integrating_{side}"}
            if nodes in roles:
                role = roles[nodes]
                break
        else:
            if nodes != frozenset(("outp", "outn")):
                raise ModelError(f"{path}:{number}: a MIM unit between {' and '.join(sorted(nodes))} "
                                 "is neither a sampling, an integrating nor a load capacitor")
            role = "load"
        total[role] = total.get(role, 0.0) + mim_capacitance(width, length, cap_corner)

    if not inside:
        raise ModelError(f"{path}: no .subckt")
    missing = [role for role in ("sampling_p", "sampling_n", "integrating_p", "integrating_n")
               if role not in total]
    if missing:
        raise ModelError(f"{path}: no MIM unit for {', '.join(missing)}")
    total.pop("load", None)
    return Capacitors(**total)


def parse_printout(text, source="print-out"):
    """{name: value} of a bench's 'name = value' lines; any other non-blank line fails."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ModelError(f"{source}:{number}: not a 'name = value' line: {line.strip()!r}")
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise ModelError(f"{source}:{number}: {name} = {text_value!r} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{source}:{number}: {name} is {text_value}")
        if name in figures:
            raise ModelError(f"{source}:{number}: {name} is printed twice")
        figures[name] = value
    if not figures:
        raise ModelError(f"{source}: no figures")
    return figures


def figures_from_printouts(printouts):
    """Merge {bench: print-out text} into {'bench.name': value}."""
    figures = {}
    for bench, text in printouts.items():
        for name, value in parse_printout(text, source=bench).items():
            figures[f"{bench}.{name}"] = value
    return figures


def _figure(figures, name):
    if name not in figures:
        raise ModelError(f"bench figure {name} is missing")
    value = figures[name]
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"bench figure {name} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"bench figure {name} is {value}")
    return value


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Every figure the loop model uses; voltages are differential.

    With chop set, the first OTA's offset and 1/f noise reach the loop
    multiplied by (-1)^n, as the choppers around that OTA toggle every clock.
    """

    k1: float
    k2: float
    ktc_v2: float
    gain_first_db: float
    gain_second_db: float
    settling_error_pct: float
    swing_v: float
    ota_offset_mv: float
    white_nv: float
    flicker_k: float
    noise_bandwidth_hz: float
    comparator_offset_mv: float
    hysteresis_mv: float
    chop: bool

    def __post_init__(self):
        if not isinstance(self.chop, bool):
            raise ModelError(f"chop = {self.chop!r} is neither True nor False")
        for field in dataclasses.fields(self):
            if field.name == "chop":
                continue
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real) or math.isnan(value):
                raise ModelError(f"{field.name} = {value!r} is not a number")
            # infinite gain and swing stand for the ideal loop
            if math.isinf(value) and field.name not in ("gain_first_db", "gain_second_db", "swing_v"):
                raise ModelError(f"{field.name} is {value}")
        for name in ("k1", "k2", "swing_v", "gain_first_db", "gain_second_db", "noise_bandwidth_hz"):
            if not getattr(self, name) > 0:
                raise ModelError(f"{name} = {getattr(self, name)} must be positive")
        for name in ("ktc_v2", "white_nv", "flicker_k", "hysteresis_mv"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} = {getattr(self, name)} must not be negative")
        if not 0 <= self.settling_error_pct < 100:
            raise ModelError(f"settling_error_pct = {self.settling_error_pct} is outside 0 to 100")
        # the white floor is aliased by bandwidth / (fs/2), which holds for an undersampled OTA only
        if self.white_nv > 0 and not self.noise_bandwidth_hz >= CLOCK_HZ / 2:
            raise ModelError(f"noise bandwidth {self.noise_bandwidth_hz:.4g} Hz is below fs/2, "
                             "so the OTA's white noise is not undersampled")

    @classmethod
    def ideal(cls, k1=0.5, k2=0.5, chop=True):
        return cls(k1=k1, k2=k2, ktc_v2=0.0, gain_first_db=math.inf, gain_second_db=math.inf,
                   settling_error_pct=0.0, swing_v=math.inf, ota_offset_mv=0.0, white_nv=0.0,
                   flicker_k=0.0, noise_bandwidth_hz=CLOCK_HZ / 2, comparator_offset_mv=0.0,
                   hysteresis_mv=0.0, chop=chop)

    @classmethod
    def from_figures(cls, figures, temperature_c, cap_corner="typ", cells=CELLS, chop=True):
        """Parameters at one corner from {'bench.name': value} and the integrator netlists.

        Each integrator takes the lowest of its OTA's small-signal gain in
        either phase and the incremental gain over the loop's swing.
        """
        if isinstance(temperature_c, bool) or not isinstance(temperature_c, numbers.Real) \
                or not math.isfinite(temperature_c) or temperature_c <= -KELVIN:
            raise ModelError(f"temperature {temperature_c!r} is not a number")
        missing = [name for name in REQUIRED if name not in figures]
        if missing:
            raise ModelError(f"bench figures missing: {', '.join(missing)}")

        # capacitor ratios and kT/C from the netlists
        first, second = (read_capacitors(Path(cells) / INTEGRATORS[name], cap_corner)
                         for name in ("first", "second"))
        # bench figures, lowest gain of each integrator
        values = {field: _figure(figures, name) for field, name in FIGURES.items()}
        for integrator, names in GAIN_FIGURES.items():
            values[f"gain_{integrator}_db"] = min(_figure(figures, name) for name in names)
        return cls(k1=first.ratio, k2=second.ratio, ktc_v2=first.ktc_v2(temperature_c), chop=chop,
                   **values)
