"""Whole converter beyond full scale: a normal input, +1.05 V, the normal input, -1.05 V, the normal input.

A normal conversion follows each over-range input, so the recovery from each side is judged in
one run.
"""

import os
import sys

from wancal import deck, measure
from wancal.benches import convert

# 1.05 V differential at the highest allowed common mode puts one pin at 1.05 V and the other at 0 V
OVER_LSB = 1.05 / measure.LSB
NORMAL = (148.5, 0.500)
INPUTS = [NORMAL, (OVER_LSB, 0.525), NORMAL, (-OVER_LSB, 0.525), NORMAL]


def figures(found, vdd, period, track, starts):
    codes, conversion = convert.conversions(found, vdd, period, track, starts)
    before, high, between, low, after = codes
    return {
        "code_before": before,
        "code_high": high,
        "code_between": between,
        "code_low": low,
        "code_after": after,
        "recovery_err_lsb": max(abs(between - before), abs(after - between)),
        "t_conv_ns": max(conversion),
    }


def main():
    try:
        period, track, starts = convert.timing(INPUTS)
        vdd = float(os.environ["SIGNOFF_VDD"])
        text = deck.run("wancal overrange", convert.stimulus(period, track, starts, vdd, INPUTS))
        found = figures(measure.measures(text), vdd, period, track, starts)
        found["stops"] = deck.stops()
    except (deck.SimulationError, measure.MeasureError, KeyError, ValueError) as error:
        sys.exit(f"overrange: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
