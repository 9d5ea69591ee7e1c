"""Behavioural model of the converter, with its parameters taken from block simulations."""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
CODES = 1024
LSB = 2.0 / CODES

# units of groups 8 to 0; the terminal unit is never switched
GROUP_UNITS = np.array([256, 128, 64, 32, 16, 8, 4, 2, 1])
TERMINAL_UNITS = 1
UNIT_AREA_UM2 = 1.15 * 1.15
# kit mismatch of cap_cmim: 1% over the square root of the area in um2
UNIT_SIGMA = 0.01 / math.sqrt(UNIT_AREA_UM2)



class ParameterError(ValueError):
    """A parameter of the model is missing or makes no physical sense."""


@dataclass(frozen=True)
class Parameters:
    """What the block simulations give: the array's weights, the comparator and the sampling switch."""

    ratios: np.ndarray          # C_k / C_top of groups 8 to 0, parasitics on the top plate included
    c_top: float                # all capacitance on one top plate, F
    c_unit: float               # one unit, F
    offset: float               # trip point of the trimmed comparator, V
    offset_slope: float         # its change with the top plates' common mode, V/V
    noise: float                # comparator noise, V rms, an estimate from .noise
    boot_levels: np.ndarray     # sampled input levels, V
    boot_errors: np.ndarray     # held top plate less the input at those levels, V
    temperature: float = 27.0   # C
    vref_high: float = 1.0
    vcm: float = 0.5
    vref_low: float = 0.0

    @classmethod
    def from_figures(cls, figures, temperature, vref=1.0, vcm=0.5):
        """Parameters from the names and values that wancal.blocks prints."""
        def value(name):
            found = figures.get(name)
            try:
                number = float(found)
            except (TypeError, ValueError):
                raise ParameterError(f"parameter {name} is missing or no number: {found!r}") from None
            if not math.isfinite(number):
                raise ParameterError(f"parameter {name} is not finite")
            return number

        ratios = np.array([value(f"ratio{group}") for group in range(8, -1, -1)])
        levels, errors = [], []
        for index in range(len(figures)):
            if f"level{index}_v" not in figures:
                break
            levels.append(value(f"level{index}_v"))
            errors.append(value(f"error{index}_mv") * 1e-3)
        parameters = cls(
            ratios=ratios,
            c_top=value("c_top_ff") * 1e-15,
            c_unit=value("c_unit_ff") * 1e-15,
            offset=value("trip_trimmed_mv") * 1e-3,
            offset_slope=(value("trip_common525_mv") - value("trip_common475_mv")) * 1e-3 / 0.05,
            noise=value("noise_est_uv") * 1e-6,
            boot_levels=np.array(levels),
            boot_errors=np.array(errors),
            temperature=float(temperature),
            vref_high=vref,
            vcm=vcm,
            vref_low=0.0,
        )
        parameters.check()
        return parameters

    def check(self):
        if self.ratios.shape != (9,) or np.any(self.ratios <= 0) or self.ratios.sum() >= 1:
            raise ParameterError("the group ratios must be nine positive shares of the top plate")
        if not 0 < self.c_unit < self.c_top:
            raise ParameterError("the unit and top-plate capacitances must be positive, the unit the smaller")
        if self.noise < 0 or abs(self.offset) > 0.2 or abs(self.offset_slope) > 0.5:
            raise ParameterError("the comparator's noise, offset or its common-mode slope is out of range")
        if self.boot_levels.size < 4 or np.any(np.diff(self.boot_levels) <= 0):
            raise ParameterError("the sampling switch needs four or more rising input levels")
        if np.any(np.abs(self.boot_errors) > 0.1):
            raise ParameterError("a sampling error above 100 mV makes no sense")


def ideal(ratios=None, c_top=1.13e-12):
    """Parameters of a converter with exact binary weights and no offset, noise or sampling error."""
    return Parameters(
        ratios=GROUP_UNITS / 512 if ratios is None else np.asarray(ratios, dtype=float),
        c_top=c_top,
        c_unit=c_top / 512,
        offset=0.0,
        offset_slope=0.0,
        noise=0.0,
        boot_levels=np.linspace(0, 1, 5),
        boot_errors=np.zeros(5),
    )


def drawn_ratios(parameters, rng):
    """Group ratios of one array with every unit drawn with the kit's mismatch."""
    groups = parameters.ratios * parameters.c_top
    deltas = [rng.normal(0, UNIT_SIGMA, units).sum() for units in GROUP_UNITS]
    terminal = rng.normal(0, UNIT_SIGMA, TERMINAL_UNITS).sum()
    groups = groups + parameters.c_unit * np.array(deltas)
    c_top = parameters.c_top + parameters.c_unit * (sum(deltas) + terminal)
    return groups / c_top


class Converter:
    """The two arrays, the sampling switches and the comparator of one corner and sample.

    Each top plate samples its input with the switch's error, then every decision steps one group
    of each array from VCM to a reference, P down and N up for a high decision. A step of group k
    moves a top plate by (VREF - VCM) C_k / C_top, so a parasitic on the top plate scales every step
    and gives a gain error.
    """

    def __init__(self, parameters, rng=None):
        self.parameters = parameters
        if rng is None:
            self.ratios_p = self.ratios_n = parameters.ratios
        else:
            self.ratios_p = drawn_ratios(parameters, rng)
            self.ratios_n = drawn_ratios(parameters, rng)
        fit = np.polyfit(parameters.boot_levels, parameters.boot_errors, min(3, parameters.boot_levels.size - 1))
        self.boot_fit = np.poly1d(fit)

    def sample_error(self, level):
        low, high = self.parameters.boot_levels[0], self.parameters.boot_levels[-1]
        return self.boot_fit(np.clip(level, low, high))

    def ktc(self):
        """Sampled noise of one top plate, V rms."""
        return math.sqrt(BOLTZMANN * (self.parameters.temperature + 273.15) / self.parameters.c_top)

    def convert(self, vin_p, vin_n, rng=None):
        """Codes for pin voltages; with rng, kT/C and comparator noise are drawn."""
        p = self.parameters
        vin_p, vin_n = np.broadcast_arrays(np.asarray(vin_p, dtype=float), np.asarray(vin_n, dtype=float))
        top_p = vin_p + self.sample_error(vin_p)
        top_n = vin_n + self.sample_error(vin_n)
        if rng is not None:
            top_p = top_p + rng.normal(0, self.ktc(), top_p.shape)
            top_n = top_n + rng.normal(0, self.ktc(), top_n.shape)
        code = np.zeros(top_p.shape, dtype=int)
        for bit in range(9, -1, -1):
            trip = p.offset + p.offset_slope * ((top_p + top_n) / 2 - p.vcm)
            difference = top_p - top_n - trip
            if rng is not None and p.noise > 0:
                difference = difference + rng.normal(0, p.noise, difference.shape)
            high = difference > 0
            code |= high.astype(int) << bit
            if bit == 0:
                break
            group = 9 - bit
            down, up = p.vref_low - p.vcm, p.vref_high - p.vcm
            top_p = top_p + np.where(high, down, up) * self.ratios_p[group]
            top_n = top_n + np.where(high, up, down) * self.ratios_n[group]
        return code

    def convert_differential(self, vin, common=None, rng=None):
        common = self.parameters.vcm if common is None else common
        vin = np.asarray(vin, dtype=float)
        return self.convert(common + vin / 2, common - vin / 2, rng)

    def transitions(self, iterations=48):
        """Differential input at which the code first reaches k, for k = 1 to 1023, without noise."""
        target = np.arange(1, CODES)
        low = np.full(target.shape, -1.5)
        high = np.full(target.shape, 1.5)
        for _ in range(iterations):
            middle = (low + high) / 2
            above = self.convert_differential(middle) >= target
            high = np.where(above, middle, high)
            low = np.where(above, low, middle)
        return (low + high) / 2


@dataclass(frozen=True)
class Linearity:
    dnl: np.ndarray         # codes 1 to 1022, LSB
    inl: np.ndarray         # codes 1 to 1022, LSB, end points at zero
    missing: int
    gain: float             # mean code width against the nominal LSB


def linearity(transitions):
    """DNL, INL and missing codes from the transition levels T(1) .. T(1023)."""
    levels = np.asarray(transitions, dtype=float)
    if levels.shape != (CODES - 1,) or not np.all(np.isfinite(levels)):
        raise ParameterError(f"linearity needs {CODES - 1} finite transition levels")
    width = np.diff(levels)
    mean = (levels[-1] - levels[0]) / (CODES - 2)
    if mean <= 0:
        raise ParameterError("the transition levels do not rise over the range")
    dnl = width / mean - 1
    inl = (levels[:-1] - levels[0]) / mean - np.arange(CODES - 2)
    missing = int(np.count_nonzero(width <= 1e-6 * mean))
    return Linearity(dnl=dnl, inl=inl, missing=missing, gain=LSB / mean)


def tone(converter, rng, samples=4096, cycles=127, amplitude_dbfs=-1.0):
    """Codes of a coherent sine on the differential input; full scale is 1.0 V amplitude."""
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    amplitude = (converter.parameters.vref_high - converter.parameters.vref_low) * 10 ** (amplitude_dbfs / 20)
    return converter.convert_differential(amplitude * np.sin(phase), rng=rng)


def sndr_db(codes, cycles):
    """Signal to noise and distortion of a coherent record, from its FFT without a window."""
    record = np.asarray(codes, dtype=float)
    if record.ndim != 1 or record.size < 64 or not 0 < cycles < record.size // 2:
        raise ParameterError("a coherent record needs 64 or more samples and its tone below Nyquist")
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    power[0] = 0
    signal = power[cycles]
    rest = power.sum() - signal
    if signal <= 0 or rest <= 0:
        raise ParameterError("the record holds no tone, or nothing besides it")
    return float(10 * math.log10(signal / rest))


def worst(values):
    """(largest, smallest) of a set of figures."""
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ParameterError("no figures, or a figure that is not finite")
    return float(array.max()), float(array.min())


def agreement(model_codes, codes):
    """Largest difference in LSB between the model's codes and the transistors' codes."""
    ours, theirs = np.asarray(model_codes, dtype=float), np.asarray(codes, dtype=float)
    if ours.size == 0 or ours.shape != theirs.shape or not np.all(np.isfinite(ours) & np.isfinite(theirs)):
        raise ParameterError("agreement needs one model code for each transistor code")
    return float(np.max(np.abs(ours - theirs)))
