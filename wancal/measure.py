"""Figures of the whole-converter benches, computed from simulated quantities."""

import math
import re

import numpy as np

LSB = 2.0 / 1024
MID_CODE = 512
FULL_CODE = 1023


class MeasureError(ValueError):
    """A figure could not be computed from what the simulation gave."""


def _finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds no value or a value that is not finite")
    return array


def code_from_levels(levels, threshold):
    """Offset-binary code from the output voltages D9 first; a level near the threshold is no code."""
    volts = _finite(levels, "the output levels")
    if volts.size != 10:
        raise MeasureError(f"a code needs 10 output levels, got {volts.size}")
    margin = 0.2 * threshold
    if np.any(np.abs(volts - threshold) < margin):
        raise MeasureError(f"an output level lies within {margin:.3g} V of the threshold")
    return int(sum(1 << (9 - index) for index, volts in enumerate(volts) if volts > threshold))


def best_fit_error(inputs, codes):
    """Largest distance in LSB of a code from the least-squares line through all (input, code) pairs."""
    volts, found = _finite(inputs, "the inputs"), _finite(codes, "the codes")
    if volts.size != found.size or volts.size < 3:
        raise MeasureError("a best-fit line needs three or more inputs, each with its code")
    if np.ptp(volts) <= 0:
        raise MeasureError("the inputs are all equal")
    slope, intercept = np.polyfit(volts, found, 1)
    return float(np.max(np.abs(found - (slope * volts + intercept))))


def offset_lsb(code, input_lsb):
    """Input-referred offset in LSB: the centre of the code's bin less the input.

    Code c holds the inputs from (c - 512) to (c - 511) LSB, so an input half an LSB above zero reads 512
    with no offset.
    """
    if not isinstance(code, (int, np.integer)) or not 0 <= code <= FULL_CODE:
        raise MeasureError(f"{code!r} is no code of 0 to {FULL_CODE}")
    if not math.isfinite(input_lsb):
        raise MeasureError("the input is not finite")
    return float(code - (MID_CODE - 0.5) - input_lsb)


def worst_phase_bound_ns(t_ready_ns, t_conv_ns, period_ns, track_ns):
    """Enable to first valid code when READY lands just after a rising edge of CLK.

    READY then waits a whole period for the flip-flop, tracks for the high phase and converts.
    """
    for name, value in (("t_ready", t_ready_ns), ("t_conv", t_conv_ns), ("period", period_ns), ("track", track_ns)):
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"{name} must be a positive time, got {value!r}")
    if track_ns >= period_ns or t_conv_ns >= period_ns - track_ns:
        raise MeasureError("tracking and conversion must fit in one period")
    return t_ready_ns + period_ns + track_ns + t_conv_ns


def average(times, values, start, stop):
    """Time average of a sampled waveform over [start, stop], by the trapezoid rule."""
    time, value = _finite(times, "the time axis"), _finite(values, "the waveform")
    if time.size != value.size or time.size < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("the waveform needs rising time points, one for each value")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def measures(text):
    """{name: value} of the lines 'name = number' that ngspice's meas and print write."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if not match:
            continue
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            found[match[1].lower()] = math.nan
    return found


def need(found, *names):
    """The named values, or MeasureError naming the first that is missing or failed."""
    values = []
    for name in names:
        value = found.get(name)
        if value is None or not math.isfinite(value):
            raise MeasureError(f"the simulation gave no value for {name}")
        values.append(value)
    return values


def crossings(times, values, level, start, stop, rising=True):
    """Interpolated times in (start, stop) at which a waveform passes level, rising or falling."""
    time, value = _finite(times, "the time axis"), _finite(values, "the waveform")
    if time.size != value.size or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("the waveform needs rising time points, one for each value")
    above = value > level
    if rising:
        index = np.flatnonzero(above[1:] & ~above[:-1])
    else:
        index = np.flatnonzero(~above[1:] & above[:-1])
    found = time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])
    return found[(found > start) & (found < stop)]


def trip_from_decisions(first, second):
    """Gain and trip point from two decisions, each (residue, output) with output = gain * (residue - trip)."""
    (residue_a, output_a), (residue_b, output_b) = first, second
    _finite([residue_a, output_a, residue_b, output_b], "the decisions")
    if residue_a == residue_b:
        raise MeasureError("two decisions at the same residue give no gain")
    gain = (output_a - output_b) / (residue_a - residue_b)
    if gain == 0:
        raise MeasureError("the first stage shows no gain between the two decisions")
    return gain, residue_a - output_a / gain


def decision_trip(times, clock, integ_p, integ_n, top_p, top_n, start, stop, supply, drop=0.15, decisions=10):
    """Trip point of the comparator's first stage from the last two decisions of a conversion.

    The latch's own offset is not in it, so under mismatch it can differ from the trip point of the
    whole comparator by several millivolts.

    Each residue is the top-plate difference where CLKC rises, and each output the difference of the
    integration nodes where their common mode has fallen by drop below the supply. The latch takes
    over about 0.3 V below the supply at tt and then kicks the integration nodes, so the default
    reads them earlier. The two residues differ by the last switched bit, one LSB at the top plates.
    """
    time = _finite(times, "the time axis")
    waves = [_finite(wave, "a waveform") for wave in (clock, integ_p, integ_n, top_p, top_n)]
    if any(wave.size != time.size for wave in waves):
        raise MeasureError("every waveform needs one value for each time point")
    clock, integ_p, integ_n, top_p, top_n = waves
    rises = crossings(time, clock, supply / 2, start, stop)
    if rises.size != decisions:
        raise MeasureError(f"the conversion holds {rises.size} rises of CLKC, not {decisions}")
    common = (integ_p + integ_n) / 2
    pairs = []
    for index in (decisions - 2, decisions - 1):
        end = rises[index + 1] if index + 1 < decisions else stop
        falls = crossings(time, common, supply - drop, rises[index], end, rising=False)
        if falls.size == 0:
            raise MeasureError(f"the integration nodes of decision {index + 1} never fall {drop} V")
        residue = np.interp(rises[index], time, top_p - top_n)
        output = np.interp(falls[0], time, integ_p - integ_n)
        pairs.append((float(residue), float(output)))
    gain, trip = trip_from_decisions(*pairs)
    step = abs(pairs[0][0] - pairs[1][0])
    return {
        "first_stage_trip_mv": trip * 1e3,
        "first_stage_trip_lsb": trip / step,
        "lsb_top_mv": step * 1e3,
        "first_stage_gain": gain,
    }


def read_columns(text, columns):
    """Rows of numbers under a header line, as written by ngspice's wrdata with vector names."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or len(lines[0]) != columns:
        raise MeasureError(f"the table has no header of {columns} columns")
    try:
        table = np.array([[float(item) for item in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"the table holds a value that is no number ({error})") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != columns:
        raise MeasureError(f"the table needs two or more rows of {columns} numbers")
    return table.T


def read_named_columns(text, names):
    """The named columns of a wrdata table, picked by the vector names of its header line."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError("the table is empty")
    header = lines[0]
    for name in names:
        if header.count(name) != 1:
            raise MeasureError(f"the table's header holds {header.count(name)} columns named {name}")
    table = read_columns(text, len(header))
    return [table[header.index(name)] for name in names]


def track_error_lsb(time, clock, pairs, supply, lsb=LSB):
    """Largest |top plate - input| in LSB at the sampling edge, the first fall of the clock after its first rise.

    pairs holds (top plate, input) waveforms on the same time points as the clock.
    """
    time, clock = _finite(time, "the time"), _finite(clock, "the clock")
    if not pairs:
        raise MeasureError("no top plate to judge")
    rises = crossings(time, clock, supply / 2, time[0], time[-1], rising=True)
    if rises.size == 0:
        raise MeasureError("the clock never starts a tracking phase")
    falls = crossings(time, clock, supply / 2, rises[0], time[-1], rising=False)
    if falls.size == 0:
        raise MeasureError("the clock never ends its tracking phase")
    edge = falls[0]
    errors = []
    for top, source in pairs:
        top, source = _finite(top, "a top plate"), _finite(source, "an input")
        if top.size != time.size or source.size != time.size:
            raise MeasureError("a waveform has not one value a time point")
        errors.append(abs(np.interp(edge, time, top) - np.interp(edge, time, source)) / lsb)
    return float(max(errors))
