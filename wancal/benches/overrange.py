"""Whole converter beyond full scale: a normal input, one over-range input, and the normal input again.

SIGNOFF_SIDE, from the rows' ``at``, picks the over-range input: +1 above full scale, -1 below. Each
side is its own run, so that the conversion right after each over-range input is judged, and the
two sides run side by side.
"""

import os
import sys

from wancal import deck, measure
from wancal.benches import convert

# 1.05 V differential at the highest allowed common mode puts one pin at 1.05 V and the other at 0 V
OVER_LSB = 1.05 / measure.LSB
NORMAL = (148.5, 0.500)
# With the configuration's xtrtol of 7 the run at ff below full scale stopped with "timestep too
# small" in the isolated p-well of the P-side sampling switch, as the overrun pilot did; 4 ran
# through (design notes, "Over-range run per side")
XTRTOL = 4


def side_of(text):
    """+1 or -1 from the text of SIGNOFF_SIDE; anything else is an error."""
    try:
        side = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"SIGNOFF_SIDE is {text!r}, not +1 or -1") from None
    if side not in (1.0, -1.0):
        raise ValueError(f"SIGNOFF_SIDE is {text!r}, not +1 or -1")
    return int(side)


def inputs(side):
    return [NORMAL, (side * OVER_LSB, 0.525), NORMAL]


def figures(found, vdd, period, track, starts):
    codes, conversion = convert.conversions(found, vdd, period, track, starts)
    before, over, after = codes
    return {
        "code_before": before,
        "code_over": over,
        "code_after": after,
        "recovery_err_lsb": abs(after - before),
        "t_conv_ns": max(conversion),
    }


def main():
    try:
        side = side_of(os.environ.get("SIGNOFF_SIDE"))
        chosen = inputs(side)
        period, track, starts = convert.timing(chosen)
        vdd = float(os.environ["SIGNOFF_VDD"])
        text = deck.run("wancal overrange", convert.stimulus(period, track, starts, vdd, chosen, xtrtol=XTRTOL))
        found = figures(measure.measures(text), vdd, period, track, starts)
    except (deck.SimulationError, measure.MeasureError, KeyError, ValueError) as error:
        sys.exit(f"overrange: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
