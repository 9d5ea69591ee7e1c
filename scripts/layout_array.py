#!/usr/bin/env python3
"""Draw wancal_array from the kit's PCells: the unit array with its ring, over rows of switch slices."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT))

from wancal import placement  # noqa: E402
from wancal.layout import ACTIV, GATPOLY, METAL, NWELL, TEXT, VIA, VIA_SIZE, Drawing, db, flatten, parse_value, um  # noqa: E402,F401

CELL = "wancal_array"
SCHEMATIC = ROOT / "spice/wancal_array.spice"

# unit array, um
PITCH = 2.6
PLATE = 2.35
MIM = 1.15
TM1_WIDTH = 1.64
SHEET_MARGIN = 0.5
# ring centres sit further out than the pitch, because the ring's TopMetal1 (on VSS) keeps well
# beyond TM1.b from the top-plate sheet, to hold the top plate's coupling to the ring low
RING_SPACE = 2.6
RING_OFFSET = PLATE / 2 + SHEET_MARGIN + RING_SPACE + TM1_WIDTH / 2
# bit-line tracks under each column, Metal3 at its minimum pitch, all under the column's plates
SLOTS = (-0.82, -0.41, 0.0, 0.41, 0.82)
TRACK = 0.2
TRACK_END = 0.145
# switch rows
LINE_PITCH = 0.42
LINE_WIDTH = 0.2
COMB = 0.22
DEVICE_GAP = 0.95
GATE_X = -0.55
CLUSTER_GAP = 1.2
SLICE_GAP = 2.0
ROW_GAP = 1.0

# groups of each switch row, from the array's top edge down. The rows lie under the array and
# below it, and this order keeps at most five tracks side by side in any column
ROWS = ((4, 3), (8, 7), (6, 5), (2, 1), (0,))

# groups 3 and 4 have a unit or two in most columns, so their bit lines also run in every row
# under the array, and each track only reaches the nearest of them
SPREAD = (3, 4)

# Metal3 columns under the left ring column that join each net's lines in every row
JOINS = {"bl3": -1.0, "bl4": -0.55, "VCM": -0.1, "VSS": 0.35, "VDD": 0.8, "RUN": 1.25,
         "VREFN": 1.7, "VREFP": 2.15}


# schematic

def read_schematic(path=SCHEMATIC):
    """Flatten wancal_array into its MOS devices and capacitors, names as in the netlist."""
    pins, elements = flatten(path, CELL)
    devices, capacitors = [], []
    for instance, model, nets, values, owner in elements:
        if model == "cap_cmim":
            capacitors.append((instance, nets[0], nets[1]))
        elif model.startswith("sg13_lv_"):
            devices.append({
                "name": instance, "drain": nets[0], "gate": nets[1], "source": nets[2],
                "bulk": nets[3], "kind": model[len("sg13_lv_"):],
                "w": parse_value(values["w"]), "l": parse_value(values["l"]),
                "ng": int(values.get("ng", 1)), "group": group_of(owner),
            })
        else:
            raise SystemExit(f"{path}: {instance}: no layout for {model}")
    return pins, devices, capacitors


def group_of(instance):
    match = re.search(r"(\d+)(_\d+)?$", instance)
    return int(match.group(1)) if match else None


# unit array

def assign_slots(spans, col):
    """Slot of each track in a column, taken from the lowest start up.

    Among the free slots, each track takes the one farthest from the tracks beside which it
    runs, to keep the bit lines' coupling to each other low.
    """
    busy = []
    placed = []
    for span in sorted(spans):
        low, high = span[0] - TRACK_END, span[1] + TRACK_END
        beside = [slot for slot, end in busy if end + 0.3 > low]
        free = [slot for slot in SLOTS if slot not in beside]
        if not free:
            raise SystemExit(f"placement: column {col} needs more than {len(SLOTS)} tracks side by side")
        slot = max(free, key=lambda s: (min([abs(s - other) for other in beside] + [9.0]), -abs(s)))
        busy = [(other, end) for other, end in busy if end + 0.3 > low] + [(slot, high)]
        placed.append((slot, span))
    return placed


def centres(count):
    """Centre of each row or column, the ring lines first and last."""
    core = [RING_OFFSET + PITCH * k for k in range(count - 2)]
    return [0.0] + core + [core[-1] + RING_OFFSET]


def unit_net(label):
    if label == placement.RING:
        return "VSS"
    if label == placement.DUMMY:
        return "VCM"
    return f"bl{label}"


def draw_array(drawing, grid, line_ys):
    """Units, top-plate sheet and ring, and one track a bit line in each column down to that net's nearest line."""
    xs, ys = centres(grid.cols), centres(grid.rows)
    for row in range(grid.rows):
        for col in range(grid.cols):
            ring = row in (0, grid.rows - 1) or col in (0, grid.cols - 1)
            if ring != (grid.label(row, col) == placement.RING):
                raise SystemExit(f"placement: ring dummies must fill the border, not ({row}, {col})")

    unit = drawing.pcell("cmim", w=MIM * 1e-6, l=MIM * 1e-6)
    for row in range(grid.rows):
        for col in range(grid.cols):
            drawing.place(unit, xs[col] - MIM / 2, ys[row] - MIM / 2)

    half = PLATE / 2

    # top plates: one TopMetal1 sheet over the core
    sheet = (xs[1] - half - SHEET_MARGIN, ys[1] - half - SHEET_MARGIN,
             xs[-2] + half + SHEET_MARGIN, ys[-2] + half + SHEET_MARGIN)
    drawing.box(METAL[6], *sheet)
    drawing.text(6, "TOP", (sheet[0] + sheet[2]) / 2, (sheet[1] + sheet[3]) / 2)

    # ring: both plates on VSS, Metal5 and TopMetal1 bands joined by TopVia1 between units
    def band(width):
        outer = db.Region(db.Box(um(xs[0] - width / 2), um(ys[0] - width / 2),
                                 um(xs[-1] + width / 2), um(ys[-1] + width / 2)))
        inner = db.Region(db.Box(um(xs[0] + width / 2), um(ys[0] + width / 2),
                                 um(xs[-1] - width / 2), um(ys[-1] - width / 2)))
        return outer - inner

    drawing.region(METAL[5], band(PLATE))
    drawing.region(METAL[6], band(TM1_WIDTH))
    tv1 = 0.42 / 2
    for k in range(1, grid.cols - 2, 4):
        x = (xs[k] + xs[k + 1]) / 2
        for y in (ys[0], ys[-1]):
            drawing.box(VIA[6], x - tv1, y - tv1, x + tv1, y + tv1)
    for k in range(1, grid.rows - 2, 4):
        y = (ys[k] + ys[k + 1]) / 2
        for x in (xs[0], xs[-1]):
            drawing.box(VIA[6], x - tv1, y - tv1, x + tv1, y + tv1)

    # Metal4 on VSS under the ring only. The core has no shield, because each column holds one
    # group and its own track, and a shield under the gaps loaded the bit lines with about 170 fF
    drawing.region(METAL[4], band(PLATE))
    for k in range(1, grid.cols - 2, 2):
        x = (xs[k] + xs[k + 1]) / 2
        for y in (ys[0], ys[-1]):
            drawing.via(4, x, y)

    def net_of(row, col):
        return unit_net(grid.label(row, col))

    # one via stack a unit, onto its net's track in that column
    stack = drawing.pcell("via_stack", b_layer="Metal3", t_layer="Metal5", vn_columns=1, vn_rows=1)
    drops = []
    for col in range(1, grid.cols - 1):
        rows_of = {}
        for row in range(1, grid.rows - 1):
            rows_of.setdefault(net_of(row, col), []).append(row)
        spans = []
        for net, rows in rows_of.items():
            low, high = ys[min(rows)], ys[max(rows)]
            target = min(line_ys[net], key=lambda y: max(low - y, y - high, 0))
            low, high = min(low, target), max(high, target)
            # a lone unit on its own line still needs M3.d's minimum area
            pad = max(0.0, round(0.4 - (high - low) / 2 + 0.0025, 2))
            spans.append((low - pad, high + pad, net, target))
        for slot, (low, high, net, target) in assign_slots(spans, col):
            x = xs[col] + slot
            for row in rows_of[net]:
                drawing.place(stack, x, ys[row], rotate=1)
                # the stack's own Metal4 is under M4.d's minimum area
                drawing.box(METAL[4], x - TRACK / 2, ys[row] - 0.36, x + TRACK / 2, ys[row] + 0.36)
            drawing.box(METAL[3], x - TRACK / 2, low - TRACK_END, x + TRACK / 2, high + TRACK_END)
            drawing.via(2, x, target)
            drops.append((net, x, target))
    return drops, (xs[0] - half, ys[0] - half, xs[-1] + half, ys[-1] + half), xs, ys


# switch rows

class Channel:
    """Horizontal Metal2 lines of one switch row, reached by Metal3 tracks from the array above
    and by Metal1 combs from the devices below."""

    def __init__(self, drawing, edge, bit_lines, global_nets, local_nets):
        self.drawing = drawing
        # bit lines at twice the pitch, to halve their coupling to each other
        self.rows = {net: edge - 2 * LINE_PITCH * k for k, net in enumerate(bit_lines)}
        base = 2 * LINE_PITCH * len(bit_lines)
        self.rows.update({net: edge - (base + LINE_PITCH * k) for k, net in enumerate(global_nets)})
        base += LINE_PITCH * len(global_nets)
        self.local_rows = {net: edge - (base + LINE_PITCH * k) for k, net in enumerate(local_nets)}
        self.outer = edge - (base + LINE_PITCH * (len(local_nets) - 1))
        self.spans = {}

    def y(self, net, local=None):
        if net in self.rows:
            return self.rows[net]
        return self.local_rows[local]

    def reach(self, net, x, local=None):
        y = self.y(net, local)
        key = (net, y)
        low, high = self.spans.get(key, (x, x))
        self.spans[key] = (min(low, x), max(high, x))
        return y

    def from_device(self, net, x, y_from, local=None):
        y = self.reach(net, x, local)
        self.drawing.box(METAL[1], x - COMB / 2, y_from, x + COMB / 2, y + 0.15)
        self.drawing.via(1, x, y)

    def draw(self):
        ends = {}
        for (net, y), (low, high) in self.spans.items():
            self.drawing.box(METAL[2], low - 0.3, y - LINE_WIDTH / 2, high + 0.3, y + LINE_WIDTH / 2)
            ends[net] = (low, y)
        return ends


def draw_device(drawing, channel, device, x, y, locals_of):
    """One MOS with its contact strips reaching up to the lines."""
    kind = device["kind"]
    fingers = device["ng"]
    cell = drawing.pcell(kind, w=device["w"] * 1e-6, l=device["l"] * 1e-6, ng=fingers)
    drawing.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, False, um(x), um(y))))
    strips = [p.bbox() for p in drawing.shapes_of(cell, METAL[1])
              if p.bbox().bottom <= um(0.05) and p.bbox().height() >= um(0.2)]
    strips = sorted(strips, key=lambda b: b.left)
    if len(strips) != fingers + 1:
        raise SystemExit(f"{device['name']}: {len(strips)} contact strips for {fingers} fingers")
    width = drawing.shapes_of(cell, ACTIV)[-1].bbox().right / 1000

    # every strip to its line: sources on even strips, drains on odd
    for k, strip in enumerate(strips):
        net = device["source"] if k % 2 == 0 else device["drain"]
        centre = x + (strip.left + strip.right) / 2000
        channel.from_device(net, centre, y + strip.bottom / 1000, locals_of(net))

    # gates joined by a poly bar below, contacted at the device's left
    polys = [p.bbox() for p in drawing.shapes_of(cell, GATPOLY)]
    low = min(p.bottom for p in polys) / 1000
    gx = x + GATE_X
    drawing.box(GATPOLY, gx - 0.15, y + low - 0.3, x + polys[-1].right / 1000, y + low + 0.02)
    contact = drawing.pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)
    drawing.place(contact, gx, y + low - 0.14)
    channel.from_device(device["gate"], gx, y + low - 0.22, locals_of(device["gate"]))
    return width


BIT_LINES = [f"bl{group}" for group in range(9)] + ["VCM"]
SUPPLIES = ["VREFP", "VREFN", "RUN", "VDD", "VSS"]


def local_nets(devices, group):
    return sorted({net for d in devices if d["group"] == group
                   for net in (d["drain"], d["gate"], d["source"])
                   if net not in BIT_LINES + SUPPLIES})


def plan_rows(drawing, devices, top, bottom):
    """Channel and device height of each row, from the top edge down."""
    rows = []
    edge = top
    for groups in ROWS:
        count = max(len(local_nets(devices, g)) for g in groups)
        spread = [g for g in SPREAD if g not in groups] if edge > bottom else []
        channel = Channel(drawing, edge, [f"bl{g}" for g in list(groups) + spread] + ["VCM"], SUPPLIES,
                          [f"local{k}" for k in range(count)])
        tallest = max(d["w"] / d["ng"] for d in devices if d["group"] in groups)
        y = channel.outer - 0.8 - tallest
        rows.append((groups, channel, y))
        edge = y - 0.9 - ROW_GAP
    return rows


def draw_row(drawing, devices, groups, channel, y, left):
    """Group slices side by side, each its NMOS then its PMOS in one well, facing the channel above."""
    tallest = max(d["w"] / d["ng"] for d in devices if d["group"] in groups)
    x = left
    ties = drawing.pcell("ptap1", w=0.5e-6, l=0.5e-6)
    well_tie = drawing.pcell("ntap1", w=1e-6, l=1e-6)
    ports = []
    for group in groups:
        names = local_nets(devices, group)
        slot_of = {net: f"local{k}" for k, net in enumerate(names)}

        def locals_of(net):
            return slot_of.get(net)

        mine = [d for d in devices if d["group"] == group]
        drawing.place(ties, x, y)
        channel.from_device("VSS", x + 0.25, y + 0.1)
        x += 0.5 + DEVICE_GAP
        for device in [d for d in mine if d["kind"] == "nmos"]:
            x += draw_device(drawing, channel, device, x, y, locals_of) + DEVICE_GAP
        # a second tie closes the cluster, because the large groups' NMOS run past LU.b's 20 um
        drawing.place(ties, x, y)
        channel.from_device("VSS", x + 0.25, y + 0.1)
        x += 0.5 + CLUSTER_GAP
        well_left = x - 0.5
        for device in [None] + [d for d in mine if d["kind"] == "pmos"] + [None]:
            if device is None:
                drawing.place(well_tie, x, y)
                channel.from_device("VDD", x + 0.5, y + 0.5)
                x += 1.0 + DEVICE_GAP
            else:
                x += draw_device(drawing, channel, device, x, y, locals_of) + DEVICE_GAP
        x -= DEVICE_GAP
        drawing.box(NWELL, well_left, y - 0.9, x + 0.5, y + tallest + 0.5)
        x += 0.5 + SLICE_GAP
        ports += [(net, slot_of[net]) for net in names if re.fullmatch(r"[PNM]\d", net)]
    return ports


def join_rows(drawing, channels, xs, ys):
    """Metal3 under the left ring column for every net with lines in several rows, and the ring onto VSS."""
    for net, x in JOINS.items():
        lines = [channel.reach(net, x) for channel in channels if net in channel.rows]
        if len(lines) < 2:
            continue
        drawing.box(METAL[3], x - TRACK / 2, min(lines) - 0.15, x + TRACK / 2, max(lines) + 0.15)
        for y in lines:
            drawing.via(2, x, y)

    # the ring's Metal5 band onto the VSS column, between ring units
    stack = drawing.pcell("via_stack", b_layer="Metal3", t_layer="Metal5", vn_columns=1, vn_rows=1)
    x = JOINS["VSS"]
    lines = [channel.rows["VSS"] for channel in channels]
    for k in range(1, len(ys) - 2, 2):
        y = (ys[k] + ys[k + 1]) / 2
        if min(lines) + 0.5 < y < max(lines) - 0.5:
            drawing.place(stack, x, y, rotate=1)
            drawing.box(METAL[4], x - TRACK / 2, y - 0.36, x + TRACK / 2, y + 0.36)


def build(out):
    grid = placement.best()
    ports, devices, capacitors = read_schematic()
    drawing = Drawing(CELL)
    xs, ys = centres(grid.cols), centres(grid.rows)
    left, top = xs[0] - PLATE / 2, ys[-1] + PLATE / 2
    rows = plan_rows(drawing, devices, top - 0.6, ys[0])
    channels = [channel for _, channel, _ in rows]

    # each bit line's lines
    line_ys = {}
    for channel in channels:
        for net in BIT_LINES:
            if net in channel.rows:
                line_ys.setdefault(net, []).append(channel.rows[net])
    drops, box, xs, ys = draw_array(drawing, grid, line_ys)
    for net, x, y in drops:
        owner = next(channel for channel in channels if channel.rows.get(net) == y)
        owner.reach(net, x)

    names = []
    for groups, channel, y in rows:
        names += [(channel, net, slot) for net, slot in draw_row(drawing, devices, groups, channel, y, left + 0.3)]
    join_rows(drawing, channels, xs, ys)
    ends = [channel.draw() for channel in channels]
    for channel, net, slot in names:
        low, high = channel.spans[(net, channel.local_rows[slot])]
        drawing.text(2, net, low, channel.local_rows[slot])
    for net in SUPPLIES + ["VCM"]:
        drawing.text(2, net, *ends[0][net])
    drawing.write(out)
    box = drawing.top.dbbox()
    print(f"{CELL}: {box.width():.2f} x {box.height():.2f} um, {len(devices)} MOS, {len(capacitors)} units, {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", nargs="?", default=str(ROOT / "build/gds/wancal_array.gds"))
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
