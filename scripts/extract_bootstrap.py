#!/usr/bin/env python3
"""Extract wancal_bootstrap with Magic (devices and capacitance) and put its isolbox back in.

Magic's rules for the kit hold no isolbox device, so the isolated p-well comes back as an isolbox
element with the width and length of the marker drawn in the GDS, on the nets traced from the
inner p-well, the ring and the substrate to their labelled lines.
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
    return boxes[0]


def well_nets(layout, top, box):
    """Nets of the isolbox's inner p-well, ring and outer substrate, traced through the taps,
    contacts, Metal1, Via1 and the labelled Metal2 lines."""
    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def drawn(spec, name):
        return tracer.make_layer(layout.layer(*spec), name)

    nwell, active, psd, poly = drawn((31, 0), "nwell"), drawn((1, 0), "active"), drawn((14, 0), "psd"), drawn((5, 0), "poly")
    contact, metal1, via1, metal2 = drawn((6, 0), "contact"), drawn((8, 0), "metal1"), drawn((19, 0), "via1"), drawn((10, 0), "metal2")
    labels = tracer.make_text_layer(layout.layer(10, 25), "labels")
    pwell = tracer.make_layer("pwell")
    pwell.insert(db.Region(top.bbox().enlarged(1000)) - nwell)
    ntap = (active & nwell) - psd - poly
    ptap = (active & psd) - nwell - poly
    for name, region in (("ntap", ntap), ("ptap", ptap)):
        tracer.register(region, name)
    for region in (nwell, pwell, ntap, ptap, contact, metal1, via1, metal2):
        tracer.connect(region)
    for lower, upper in ((nwell, ntap), (pwell, ptap), (ntap, contact), (ptap, contact), (contact, metal1),
                         (metal1, via1), (via1, metal2)):
        tracer.connect(lower, upper)
    tracer.connect(metal2, labels)
    tracer.extract_netlist()

    def net_at(region, x, y):
        net = tracer.probe_net(region, db.DPoint(x, y))
        if net is None:
            raise SystemExit(f"{CELL}: nothing at ({x:.2f}, {y:.2f}) um")
        return net.name or f"unlabelled{net.cluster_id}"

    box = box.to_dtype(layout.dbu)
    middle = box.center().y
    return (net_at(pwell, box.center().x, middle), net_at(nwell, box.left + 0.3, middle),
            net_at(pwell, box.left - 0.5, middle))


def magic(folder):
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(cell=CELL))
    (folder / "magic.spice").unlink(missing_ok=True)
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), script.name],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    if "EXTRACTED" not in result.stdout or not (folder / "magic.spice").exists():
        raise SystemExit(f"Magic extracted nothing; see {folder / 'extract.log'}")
    text = (folder / "magic.spice").read_text()
    # a device with a missing terminal is in the .ext file but not in the netlist
    found = len(re.findall(r"^device \S+ (?!Ignore|None)", (folder / f"{CELL}.ext").read_text(), re.M))
    written = len(re.findall(r"^X", text, re.M))
    if found != written:
        raise SystemExit(f"Magic found {found} devices and wrote {written}; see {folder / 'extract.log'}")
    return text


def build(gds, out):
    folder = Path(out).parent / f"{CELL}.magic"
    folder.mkdir(parents=True, exist_ok=True)
    layout, top = read(gds)
    box = drawn_isolbox(layout, top)
    width, length = box.height() * layout.dbu, box.width() * layout.dbu
    inside, ring, bulk = well_nets(layout, top, box)
    flat_copy(gds, folder / "flat.gds")
    text = magic(folder)

    ports, elements = flatten(SCHEMATIC, CELL, leaf=lambda model: model.startswith("sg13g2_"))
    wells = [instance for instance, model, nets, values, owner in elements if model == "isolbox"]
    if len(wells) != 1:
        raise SystemExit(f"{SCHEMATIC}: {len(wells)} isolbox devices, one expected")
    body = [line.split("$")[0].rstrip() for line in text.splitlines()
            if line and not line.startswith(("*", ".subckt", ".ends", ".end"))]
    nets = {word for line in body if line[0] in "XC" for word in line.split()[1:3]}
    missing = [net for net in ports if net not in nets]
    if missing:
        raise SystemExit(f"{CELL}: Magic's netlist has no net {', '.join(missing)}; are they labelled?")
    # Magic numbers and orders its elements differently from one run to the next, and the order
    # moved the time steps of the whole-converter runs, so the elements are sorted and renumbered
    body = [f"{kind}{index} {fields}" for kind in "XC"
            for index, fields in enumerate(sorted(line.split(None, 1)[1] for line in body if line[0] == kind))]
    devices = sum(line.startswith("X") for line in body)
    farads = sum(float(re.sub(r"f$", "e-15", line.split()[3])) for line in body if line.startswith("C"))

    lines = [f"* {CELL}, extracted by Magic from {Path(gds).name}, with its isolbox put back in",
             f".subckt {CELL} {' '.join(ports)}", *body,
             f"{wells[0]} {inside} {ring} {bulk} isolbox w={width:g}u l={length:g}u",
             f".ends {CELL}", ""]
    Path(out).write_text("\n".join(lines))
    print(f"{CELL}: {devices} devices and {farads * 1e15:.1f} fF of wiring from Magic, "
          f"isolbox {width:g} by {length:g} um on {inside}, {ring} and {bulk}, {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build/gds/wancal_bootstrap.gds"))
    parser.add_argument("out", nargs="?", default=str(ROOT / "build/extracted/wancal_bootstrap.spice"))
    args = parser.parse_args()
    build(args.gds, args.out)


if __name__ == "__main__":
    main()
