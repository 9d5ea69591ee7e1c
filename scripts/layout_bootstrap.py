#!/usr/bin/env python3
"""Draw wancal_bootstrap from the kit's PCells and standard cells: the devices in one row below a
channel of Metal2 lines, one line a net, the capacitors above it and the kit cells below the row."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT))

from wancal.layout import ACTIV, GATPOLY, METAL, NWELL, VIA, Drawing, db, flatten, parse_value, um  # noqa: E402

CELL = "wancal_bootstrap"
SCHEMATIC = ROOT / "spice/wancal_bootstrap.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"

# channel, um
LINE_PITCH = 0.42
LINE_WIDTH = 0.2
COMB = 0.22
TRACK = 0.2
DEVICE_GAP = 0.95
GATE_X = -0.55
# isolbox ring width and the space kept inside its hole; the ring's contacts close it on Metal1
RING = 1.05
HOLE_MARGIN = 1.0
WELL_GAP = 2.5
# TopMetal1 must be 1.64 um wide (TM1.a)
TM1_WIDTH = 1.64
TM1_SPACE = 1.64
TOP_VIA = 0.42
GRID = 0.005
# kit cells, up to the top of their NWell
CELL_HEIGHT = 4.17
# the switch's gate, kept short
BOOSTED = "gate"


# schematic

def snap(value):
    return round(value / GRID) * GRID


def kit_pins():
    pins = {}
    for line in (KIT_CELLS / "spice/sg13g2_stdcell.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    return pins


def read_schematic(path=SCHEMATIC):
    """The MOS devices, capacitors, isolbox and kit cells of wancal_bootstrap."""
    ports, elements = flatten(path, CELL, leaf=lambda model: model.startswith("sg13g2_"))
    pins_of = kit_pins()
    devices, capacitors, gates, wells = [], [], [], []
    for instance, model, nets, values, owner in elements:
        if model.startswith("sg13_lv_"):
            devices.append({
                "name": instance, "drain": nets[0], "gate": nets[1], "source": nets[2],
                "bulk": nets[3], "kind": model[len("sg13_lv_"):],
                "w": parse_value(values["w"]), "l": parse_value(values["l"]),
                "ng": int(values.get("ng", 1)),
            })
        elif model == "cap_cmim":
            capacitors.append({"name": instance, "top": nets[0], "bottom": nets[1],
                               "w": parse_value(values["w"]), "l": parse_value(values["l"])})
        elif model == "isolbox":
            wells.append({"name": instance, "inside": nets[0], "ring": nets[1], "bulk": nets[2],
                          "w": parse_value(values["w"]), "l": parse_value(values["l"])})
        elif model in pins_of:
            gates.append({"name": instance, "cell": model, "nets": dict(zip(pins_of[model], nets))})
        else:
            raise SystemExit(f"{path}: {instance}: no layout for {model}")
    if len(wells) != 1:
        raise SystemExit(f"{path}: {len(wells)} isolbox devices, the layout holds one")
    return ports, devices, capacitors, gates, wells[0]


# channel

class Channel:
    """Horizontal Metal2 lines, one for each net. Devices below reach them by Metal1 combs, kit
    cells and capacitors above by Metal3 and Metal4 drops."""

    def __init__(self, drawing, bottom, nets, wide):
        self.drawing = drawing
        self.rows, y = {}, bottom
        for net in nets:
            self.rows[net] = y
            y += 2 * LINE_PITCH if net in wide else LINE_PITCH
        self.top = self.rows[nets[-1]]
        self.spans = {}
        self.hop = None
        self.risers = []

    def reach(self, net, x):
        x = snap(x)
        low, high = self.spans.get(net, (x, x))
        self.spans[net] = (min(low, x), max(high, x))
        return self.rows[net]

    def from_below(self, net, x, y_from):
        x = snap(x)
        y = self.reach(net, x)
        if self.hop:
            # over the ring's Metal1 on Metal2
            low, high = self.hop
            self.drawing.box(METAL[1], x - COMB / 2, y_from, x + COMB / 2, low + 0.15)
            self.drawing.via(1, x, low)
            self.drawing.box(METAL[2], x - TRACK / 2, low - 0.15, x + TRACK / 2, high + 0.15)
            self.drawing.via(1, x, high)
            y_from = high - 0.15
        self.drawing.box(METAL[1], x - COMB / 2, y_from, x + COMB / 2, y + 0.15)
        self.drawing.via(1, x, y)

    def riser(self, net, x, y_from):
        """Metal3 from a kit cell's Metal1 pin at (x, y_from) up to the line."""
        x, y_from = snap(x), snap(y_from)
        y = self.reach(net, x)
        self.drawing.via(1, x, y_from)
        self.drawing.box(METAL[2], x - 0.1, y_from - 0.4, x + 0.1, y_from + 0.4)
        self.drawing.via(2, x, y_from)
        self.drawing.box(METAL[3], x - TRACK / 2, y_from - 0.15, x + TRACK / 2, y + 0.15)
        self.drawing.via(2, x, y)
        self.risers.append((x, y))

    def free(self, net, x, step):
        """The first x from here, in steps, where no riser passes this net's line."""
        y = self.rows[net]
        while any(abs(x - other) < 0.5 and top > y - 0.5 for other, top in self.risers):
            x += step
        return snap(x)

    def up_to_metal5(self, net, x, y_to):
        """Metal4 from the line up to a Metal5 shape at (x, y_to)."""
        x = snap(x)
        y = self.reach(net, x)
        self.drawing.via(2, x, y)
        self.drawing.box(METAL[3], x - 0.1, y - 0.4, x + 0.1, y + 0.4)
        self.drawing.via(3, x, y)
        self.drawing.box(METAL[4], x - TRACK / 2, y - 0.15, x + TRACK / 2, y_to + 0.15)
        self.drawing.via(4, x, y_to)

    def draw(self):
        for net, (low, high) in self.spans.items():
            y = self.rows[net]
            # a line with one drop still needs Metal2's minimum area (M2.d)
            high = max(high, low + 0.4)
            self.drawing.box(METAL[2], low - 0.3, y - LINE_WIDTH / 2, high + 0.3, y + LINE_WIDTH / 2)
            self.drawing.text(2, net, low - 0.2, y)


# device row

def draw_device(drawing, channel, device, x):
    """One MOS with its strips combed up to the lines and its gates joined by poly below."""
    fingers = device["ng"]
    cell = drawing.pcell(device["kind"], w=device["w"] * 1e-6, l=device["l"] * 1e-6, ng=fingers)
    drawing.place(cell, x, 0)
    strips = [p.bbox() for p in drawing.shapes_of(cell, METAL[1])
              if p.bbox().bottom <= um(0.05) and p.bbox().height() >= um(0.2)]
    if len(strips) != fingers + 1:
        raise SystemExit(f"{device['name']}: {len(strips)} contact strips for {fingers} fingers")
    for k, strip in enumerate(strips):
        net = device["source"] if k % 2 == 0 else device["drain"]
        channel.from_below(net, x + (strip.left + strip.right) / 2000, strip.bottom / 1000)

    polys = [p.bbox() for p in drawing.shapes_of(cell, GATPOLY)]
    low = min(p.bottom for p in polys) / 1000
    gx = x + GATE_X
    drawing.box(GATPOLY, gx - 0.15, low - 0.3, x + polys[-1].right / 1000, low + 0.02)
    contact = drawing.pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)
    drawing.place(contact, gx, low - 0.14)
    channel.from_below(device["gate"], gx, low - 0.22)
    return drawing.shapes_of(cell, ACTIV)[-1].bbox().right / 1000


def draw_tap(drawing, channel, kind, net, x):
    size = 0.5 if kind == "ptap1" else 1.0
    drawing.place(drawing.pcell(kind, w=size * 1e-6, l=size * 1e-6), x, 0)
    channel.from_below(net, x + size / 2, 0.1)
    return size


def draw_row(drawing, channel, devices, well):
    """Substrate NMOS, the isolbox with the NMOS on its well, then one NWell for each PMOS bulk.
    Devices on the gate net sit next to the boundary between the isolbox and the PMOS."""
    gate_last = sorted(devices, key=lambda d: well["inside"] == d["bulk"] and BOOSTED in (d["gate"], d["drain"]))
    substrate = [d for d in devices if d["kind"] == "nmos" and d["bulk"] != well["inside"]]
    inside = [d for d in gate_last if d["kind"] == "nmos" and d["bulk"] == well["inside"]]
    pmos = [d for d in reversed(gate_last) if d["kind"] == "pmos"]
    if any(d["bulk"] not in (well["bulk"],) for d in substrate):
        raise SystemExit("placement: an NMOS bulk is neither the substrate nor the isolbox")

    x = 0.0
    x += draw_tap(drawing, channel, "ptap1", well["bulk"], x) + DEVICE_GAP
    for device in substrate:
        x += draw_device(drawing, channel, device, x) + DEVICE_GAP
    x += draw_tap(drawing, channel, "ptap1", well["bulk"], x)

    # isolbox: the hole starts HOLE_MARGIN left of and below the first device
    x += WELL_GAP + RING
    hole_left, hole_bottom = x, -HOLE_MARGIN
    drawing.place(drawing.pcell("isolbox", w=well["w"] * 1e-6, l=well["l"] * 1e-6, cont_ring="O"),
                  hole_left, hole_bottom)
    x += HOLE_MARGIN
    channel.hop = (hole_bottom + well["w"] - 2 * RING + 0.05, hole_bottom + well["w"] - RING)
    x += draw_tap(drawing, channel, "ptap1", well["inside"], x) + DEVICE_GAP
    for device in inside:
        x += draw_device(drawing, channel, device, x) + DEVICE_GAP
    hole_right = hole_left + well["l"] - 2 * RING
    hole_top = hole_bottom + well["w"] - 2 * RING
    tallest = max(d["w"] / d["ng"] for d in inside)
    if x - DEVICE_GAP + HOLE_MARGIN > hole_right or tallest + HOLE_MARGIN > hole_top:
        raise SystemExit(f"placement: the devices need {x - DEVICE_GAP + HOLE_MARGIN - hole_left:.2f} by "
                         f"{tallest + 2 * HOLE_MARGIN:.2f} um inside the isolbox, its hole is "
                         f"{hole_right - hole_left:.2f} by {hole_top - hole_bottom:.2f} um")
    # the ring's left arm up to its line
    channel.hop = None
    channel.from_below(well["ring"], hole_left - RING / 2 - 0.015, hole_top)

    x = hole_right + RING + WELL_GAP
    for bulk in sorted({d["bulk"] for d in pmos}):
        members = [d for d in pmos if d["bulk"] == bulk]
        well_left = x - 0.6
        for device in members:
            x += draw_device(drawing, channel, device, x) + DEVICE_GAP
        x += draw_tap(drawing, channel, "ntap1", bulk, x)
        height = max(d["w"] / d["ng"] for d in members)
        drawing.box(NWELL, well_left, -0.9, x + 0.5, max(height, 1.0) + 0.5)
        x += 0.5 + WELL_GAP


# kit cells

def load_kit_cells(drawing, names):
    library = db.Layout()
    library.read(str(KIT_CELLS / "gds/sg13g2_stdcell.gds"))
    cells = {}
    for name in names:
        source = library.cell(name)
        target = drawing.layout.create_cell(name)
        target.copy_tree(source)
        cells[name] = target
    return cells


def pin_centre(drawing, cell, pin):
    """Centre of the Metal1 pin shape under a kit cell's label."""
    label = next(s.text for s in cell.shapes(drawing.layout.layer(8, 25)).each() if s.is_text() and s.text.string == pin)
    point = db.Point(label.x, label.y)
    for shape in cell.shapes(drawing.layer((8, 2))).each():
        if shape.bbox().contains(point):
            box = shape.bbox()
            return box.center().x / 1000, box.center().y / 1000
    raise SystemExit(f"{cell.name}: no pin shape under {pin}")


def draw_gates(drawing, channel, gates, supply, ground, y):
    """The kit cells abutted in one row, in schematic order; every pin raised to its line."""
    cells = load_kit_cells(drawing, sorted({g["cell"] for g in gates}))
    x = 0.0
    rail = None
    for gate in gates:
        cell = cells[gate["cell"]]
        width = cell.bbox().width() / 1000 - 0.48
        drawing.place(cell, x, y)
        for pin, net in gate["nets"].items():
            if pin in ("VDD", "VSS"):
                continue
            px, py = pin_centre(drawing, cell, pin)
            channel.riser(net, x + px, y + py)
        # rails joined to their lines where the first wide cell has room between its pins
        if rail is None and width > 4:
            rail = x
        x += width
    if rail is None:
        raise SystemExit("placement: no kit cell wide enough to drop the rails")
    channel.riser(ground, rail + 1.6, y)
    channel.riser(supply, rail + 2.6, y + 3.78)
    return x


# capacitors

def draw_capacitors(drawing, channel, capacitors, x, y):
    """Each cap_cmim with its Metal5 plate and its TopMetal1 reached by Metal4 from the lines."""
    # the larger first, over the devices on its bottom plate's net, and the smaller over the latch
    strip = None
    for capacitor in sorted(capacitors, key=lambda one: -one["w"] * one["l"]):
        w, l = capacitor["w"], capacitor["l"]
        cell = drawing.pcell("cmim", w=w * 1e-6, l=l * 1e-6)
        cx = x + 0.6
        if strip is not None:
            # this plate's TopMetal1 clears the last strip by TM1.b
            cx = max(cx, strip + TM1_SPACE - cell.dbbox_per_layer(drawing.layer(METAL[6])).left)
        drawing.place(cell, cx, y)
        # TopMetal1 leaves the plate to the right, onto a Metal5 island clear of the bottom plate
        island = channel.free(capacitor["top"], cx + l + 1.4, 0.5)
        drawing.box(METAL[6], cx + l - 1.0, y + 0.5, island + 0.65, y + 0.5 + TM1_WIDTH)
        via_y = y + 0.5 + TM1_WIDTH / 2
        drawing.box(METAL[5], island - 0.5, via_y - 0.5, island + 0.5, via_y + 0.5)
        drawing.box(VIA[6], island - TOP_VIA / 2, via_y - TOP_VIA / 2, island + TOP_VIA / 2, via_y + TOP_VIA / 2)
        channel.up_to_metal5(capacitor["top"], island, via_y)
        # the bottom plate's drop anywhere under the plate where no riser passes
        channel.up_to_metal5(capacitor["bottom"], channel.free(capacitor["bottom"], cx + 0.3, 0.5), y + 0.3)
        strip = island + 0.65
        x = island + 0.5 + 0.3
    return x


def build(out):
    ports, devices, capacitors, gates, well = read_schematic()
    supply, ground = well["ring"], well["bulk"]
    drawing = Drawing(CELL)

    # lines: nets of the devices first, the logic's own above them
    nets = []
    for device in devices:
        for net in (device["gate"], device["drain"], device["source"], device["bulk"]):
            if net not in nets:
                nets.append(net)
    for net in [ground, supply] + [n for g in gates for n in g["nets"].values()]:
        if net not in nets:
            nets.append(net)
    for capacitor in capacitors:
        nets += [n for n in (capacitor["top"], capacitor["bottom"]) if n not in nets]

    # the lines of the analog nets at twice the pitch, to halve the coupling between the latch's
    # nodes that the kick capacitor must pull apart
    analog = {net for device in devices for net in (device["gate"], device["drain"], device["source"])}
    hole_top = -HOLE_MARGIN + well["w"] - 2 * RING
    channel = Channel(drawing, hole_top + RING + 0.6, nets, analog)
    draw_row(drawing, channel, devices, well)
    # the kit cells' NWell (VDD) 1.5 um below the isolbox ring, which is on VDD too
    cells_y = snap(-HOLE_MARGIN - RING - 1.5 - CELL_HEIGHT)
    draw_gates(drawing, channel, gates, supply, ground, cells_y)
    draw_capacitors(drawing, channel, capacitors, 0.0, channel.top + 1.2)
    channel.draw()
    missing = [port for port in ports if port not in channel.spans]
    if missing:
        raise SystemExit(f"placement: ports {missing} reach no line")
    drawing.write(out)
    box = drawing.top.dbbox()
    print(f"{CELL}: {box.width():.2f} x {box.height():.2f} um, {len(devices)} MOS, {len(gates)} kit cells, {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", nargs="?", default=str(ROOT / "build/gds/wancal_bootstrap.gds"))
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
