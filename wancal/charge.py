"""Reference charge of a conversion, estimated from the extracted array's capacitances."""

import argparse
import re
import sys
from pathlib import Path

CELL = "wancal_array"
BIT_LINE = re.compile(r"bl\d")

# a bit line's capacitance to a fixed net costs about Vref/4 a conversion, and a coupling between
# two bit lines about Vref/2, because their final levels are independent. Fitted on both arrays
# from the convert bench: 0.56 pC with the schematic arrays, 0.53 fC for each weighted fF
# (first drawing, 2,812 fF weighted, 2.06 pC), which predicts the redrawn array's 1.446 pC
SCHEMATIC_PC = 0.56
PER_FF_PC = 0.53e-3

# the top plate's own coupling is part of the weights, so it is left out of the count
SIGNAL = {"TOP"}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


class ChargeError(ValueError):
    """An extracted netlist from which no estimate can be made."""


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpna]?)[fF]?", text)
    if match is None:
        raise ChargeError(f"cannot read the capacitance {text!r}")
    try:
        value = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    except ValueError:
        raise ChargeError(f"cannot read the capacitance {text!r}") from None
    if value < 0:
        raise ChargeError(f"negative capacitance {text!r}")
    return value


def read_capacitors(path, cell=CELL):
    """(net, net, farads) of every capacitor line inside the cell's subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise ChargeError(f"{path}: no extracted netlist")
    capacitors, inside, closed = [], False, False
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
        elif keyword == ".ends" and inside:
            inside, closed = False, True
        elif inside and keyword.startswith("c"):
            if len(fields) < 4:
                raise ChargeError(f"{path}: capacitor line too short: {line.strip()}")
            capacitors.append((fields[1], fields[2], farads(fields[3])))
    if not closed:
        raise ChargeError(f"{path}: no complete subcircuit {cell}")
    return capacitors


def split(capacitors):
    """Capacitance of the bit lines in fF: to fixed nets, between bit lines, and each pair of bit lines."""
    fixed, pairs = 0.0, {}
    for first, second, value in capacitors:
        lines = [net for net in (first, second) if BIT_LINE.fullmatch(net)]
        others = [net for net in (first, second) if not BIT_LINE.fullmatch(net)]
        if len(lines) == 2 and first != second:
            key = tuple(sorted(lines))
            pairs[key] = pairs.get(key, 0.0) + value * 1e15
        elif len(lines) == 1 and others[0] not in SIGNAL:
            fixed += value * 1e15
    if fixed == 0.0 and not pairs:
        raise ChargeError("no capacitance on any bit line")
    return fixed, sum(pairs.values()), pairs


def weighted_ff(fixed, between):
    return fixed + 2 * between


def estimate_pc(fixed, between):
    return SCHEMATIC_PC + PER_FF_PC * weighted_ff(fixed, between)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/wancal_array.spice")
    parser.add_argument("--pairs", type=int, default=6, help="largest couplings between bit lines to list")
    args = parser.parse_args(argv)
    try:
        fixed, between, pairs = split(read_capacitors(args.netlist))
    except ChargeError as error:
        print(f"charge: {error}", file=sys.stderr)
        return 1
    print(f"to fixed nets {fixed:.1f} fF, between bit lines {between:.1f} fF, "
          f"weighted {weighted_ff(fixed, between):.0f} fF")
    for (first, second), value in sorted(pairs.items(), key=lambda item: -item[1])[:args.pairs]:
        print(f"  {first}-{second} {value:.1f} fF")
    print(f"q_ref estimate {estimate_pc(fixed, between):.3f} pC (both arrays, tt)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
