#!/usr/bin/env python3
"""Extract wancal_bootstrap with Magic (devices and capacitance) and put its isolbox back in.

Magic's rules for the kit hold no isolbox device, so the isolated p-well comes back as the
schematic's isolbox element, with the width and length of the marker drawn in the GDS.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT))

from wancal.layout import db, flatten  # noqa: E402

CELL = "wancal_bootstrap"
SCHEMATIC = ROOT / "spice/wancal_bootstrap.spice"
MAGICRC = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
RECOG_DIODE, NBULAY, TEXT = (99, 31), (32, 0), (63, 0)

MAGIC_SCRIPT = """crashbackups stop
drc off
gds read flat.gds
load {cell}
select top cell
expand
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o magic.spice
puts "EXTRACTED"
quit -noprompt
"""


def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(CELL)
    if top is None:
        raise SystemExit(f"{gds}: no cell {CELL}")
    return layout, top


def flat_copy(gds, out):
    """The top cell flattened, without the labels of the cells below it."""
    layout, top = read(gds)
    for index in top.called_cells():
        for layer in layout.layer_indexes():
            layout.cell(index).shapes(layer).clear(db.Shapes.STexts)
    top.flatten(True)
    layout.write(str(out))


def drawn_isolbox(layout, top):
    """Width and length in um of the one isolbox marker (Recog.diode with nBuLay, labelled isolbox)."""
    marker = db.Region(top.begin_shapes_rec(layout.layer(*RECOG_DIODE)))
    marker += db.Region(top.begin_shapes_rec(layout.layer(*NBULAY))) & marker.extents()
    labels = db.Texts(top.begin_shapes_rec(layout.layer(*TEXT)))
    boxes = [polygon.bbox() for polygon in marker.merged().each()
             if any(polygon.bbox().contains(text.bbox().center()) and text.string.lower() == "isolbox"
                    for text in labels.each())]
    if len(boxes) != 1:
        raise SystemExit(f"{CELL}: {len(boxes)} labelled isolbox markers in the layout, one expected")
    return boxes[0].height() / 1000, boxes[0].width() / 1000


def magic(folder):
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(cell=CELL))
    (folder / "magic.spice").unlink(missing_ok=True)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    if "EXTRACTED" not in result.stdout or not (folder / "magic.spice").exists():
        raise SystemExit(f"Magic extracted nothing; see {folder / 'extract.log'}")
    return (folder / "magic.spice").read_text()


def build(gds, out):
    folder = Path(out).parent / f"{CELL}.magic"
    folder.mkdir(parents=True, exist_ok=True)
    width, length = drawn_isolbox(*read(gds))
    flat_copy(gds, folder / "flat.gds")
    text = magic(folder)

    ports, elements = flatten(SCHEMATIC, CELL, leaf=lambda model: model.startswith("sg13g2_"))
    wells = [(instance, nets) for instance, model, nets, values, owner in elements if model == "isolbox"]
    if len(wells) != 1:
        raise SystemExit(f"{SCHEMATIC}: {len(wells)} isolbox devices, one expected")
    body = [line.split("$")[0].rstrip() for line in text.splitlines()
            if line and not line.startswith(("*", ".subckt", ".ends", ".end"))]
    nets = {word for line in body if line[0] in "XC" for word in line.split()[1:3]}
    instance, well_nets = wells[0]
    missing = [net for net in [*ports, *well_nets] if net not in nets]
    if missing:
        raise SystemExit(f"{CELL}: Magic's netlist has no net {', '.join(missing)}; are they labelled?")
    devices = sum(line.startswith("X") for line in body)
    farads = sum(float(re.sub(r"f$", "e-15", line.split()[3])) for line in body if line.startswith("C"))

    lines = [f"* {CELL}, extracted by Magic from {Path(gds).name}, with its isolbox put back in",
             f".subckt {CELL} {' '.join(ports)}", *body,
             f"{instance} {' '.join(well_nets)} isolbox w={width:g}u l={length:g}u",
             f".ends {CELL}", ""]
    Path(out).write_text("\n".join(lines))
    print(f"{CELL}: {devices} devices and {farads * 1e15:.1f} fF of wiring from Magic, "
          f"isolbox {width:g} by {length:g} um, {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build/gds/wancal_bootstrap.gds"))
    parser.add_argument("out", nargs="?", default=str(ROOT / "build/extracted/wancal_bootstrap.spice"))
    args = parser.parse_args()
    build(args.gds, args.out)


if __name__ == "__main__":
    main()
