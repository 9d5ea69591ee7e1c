"""Figures of the wake bench from the measures that its deck printed."""

import os
import sys
from pathlib import Path

from wancal import measure

DECISION_COLUMNS = ("time", "v(xdut.xcore.clkc)", "v(xdut.xcore.xcmp.integ_p)", "v(xdut.xcore.xcmp.integ_n)",
                    "v(xdut.xcore.topp)", "v(xdut.xcore.topn)")


def conversion_time_ns(t_done, first_rise, track, period, edge=200e-12):
    """DONE less the last falling edge of CLK before it; the pulse source crosses half swing mid-edge."""
    if t_done <= first_rise + track:
        raise measure.MeasureError("DONE rose before the first sample edge")
    fall = first_rise + track + edge / 2
    count = int((t_done - fall) // period)
    return (t_done - (fall + count * period)) * 1e9


def figures(found, vdd):
    tclk, tsamp, tfirst, vin_lsb = measure.need(found, "tclk_ns", "tsamp_ns", "tfirst_ns", "vin_in_lsb")
    t_en, t_ready, t_done = measure.need(found, "t_en", "t_ready", "t_done")
    (residue_mv,) = measure.need(found, "residue_mv")
    levels = measure.need(found, *(f"level{bit}" for bit in range(9, -1, -1)))
    trims = measure.need(found, *(f"trim{bit}" for bit in range(5, -1, -1)))
    code = measure.code_from_levels(levels, vdd / 2)
    t_ready_ns = (t_ready - t_en) * 1e9
    t_conv_ns = conversion_time_ns(t_done, tfirst * 1e-9, tsamp * 1e-9, tclk * 1e-9)
    return {
        "code": code,
        "trim_code": sum(1 << (5 - index) for index, volts in enumerate(trims) if volts > vdd / 2),
        "offset_lsb": measure.offset_lsb(code, vin_lsb),
        "residue_mv": residue_mv,
        "t_ready_ns": t_ready_ns,
        "t_conv_ns": t_conv_ns,
        "t_valid_ns": (t_done - t_en) * 1e9,
        "t_valid_max_ns": measure.worst_phase_bound_ns(t_ready_ns, t_conv_ns, tclk, tsamp),
    }


def trip_figures(table_text, found, vdd):
    """Trip point of the trimmed comparator's first stage from the last two decisions of the conversion."""
    time, clock, integ_p, integ_n, top_p, top_n = measure.read_named_columns(table_text, DECISION_COLUMNS)
    tclk, tsamp, tfirst = measure.need(found, "tclk_ns", "tsamp_ns", "tfirst_ns")
    (t_done,) = measure.need(found, "t_done")
    start = t_done - conversion_time_ns(t_done, tfirst * 1e-9, tsamp * 1e-9, tclk * 1e-9) * 1e-9
    return measure.decision_trip(time, clock, integ_p, integ_n, top_p, top_n, start, t_done, vdd)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log, table = folder / "run.log", folder / "decisions.txt"
    for path in (log, table):
        if not path.is_file():
            sys.exit(f"wake: {path} is missing")
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        measured = measure.measures(log.read_text(errors="replace"))
        found = figures(measured, vdd)
        found.update(trip_figures(table.read_text(errors="replace"), measured, vdd))
    except measure.MeasureError as error:
        sys.exit(f"wake: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
