"""Tracking error of the bootstrap bench from the waveforms that its deck wrote."""

import os
import sys
from pathlib import Path

from wancal import measure

COLUMNS = ("time", "v(cks)", "v(outa)", "v(ina)", "v(outb)", "v(inb)")


def figures(table_text, vdd, vref):
    time, clock, up, up_source, down, down_source = measure.read_named_columns(table_text, COLUMNS)
    lsb = 2 * vref / 1024
    return {"track_error_lsb": measure.track_error_lsb(time, clock, [(up, up_source), (down, down_source)], vdd, lsb)}


def main():
    table = Path(os.environ["SIGNOFF_DIR"]) / "tracking.txt"
    if not table.is_file():
        sys.exit(f"bootstrap: {table} is missing")
    try:
        found = figures(table.read_text(errors="replace"), float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"]))
    except measure.MeasureError as error:
        sys.exit(f"bootstrap: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
