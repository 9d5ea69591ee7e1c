#!/usr/bin/env python3
"""Draw wancal_array from the kit's PCells: the unit array with its ring, and its switches above and below."""

import argparse
import itertools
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
TM1_SPACE = 1.64
# ring centres sit further out than the pitch, because the ring's TopMetal1 (on VSS) must
# clear the top-plate sheet by TM1.b
SHEET_MARGIN = 0.5
RING_OFFSET = PLATE / 2 + SHEET_MARGIN + TM1_SPACE + TM1_WIDTH / 2 + 0.01
# bit-line tracks under each column, Metal3, kept inside the Metal4 shield's holes
SLOTS = (-0.84, -0.42, 0.0, 0.42, 0.84)
TRACK = 0.2

# switch rows
LINE_PITCH = 0.42
LINE_WIDTH = 0.2
COMB = 0.22
DEVICE_GAP = 0.95
GATE_X = -0.55
CLUSTER_GAP = 1.2
SLICE_GAP = 2.0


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

def assign_slots(rows_of, col, upper):
    """(slot, net, upward) for each bit line in a column.

    A track leaves towards its group's switches, below the array or above it. Two tracks that
    leave in opposite directions share a slot where they do not overlap. Where a column holds
    more lanes than slots, some tracks leave the other way and are joined round the array.
    """
    nets = sorted(rows_of, key=lambda net: (net != "VCM", net))
    choices = sorted(itertools.product((False, True), repeat=len(nets)),
                     key=lambda flips: sum(flips))
    for flips in choices:
        upward = {net: (net in upper) != flip for net, flip in zip(nets, flips)}
        ups = sorted((n for n in nets if upward[n]), key=lambda n: min(rows_of[n]))
        free = sorted((n for n in nets if not upward[n]), key=lambda n: max(rows_of[n]), reverse=True)
        lanes = []
        for net in ups:
            below = [other for other in free if max(rows_of[other]) < min(rows_of[net])]
            if below:
                free.remove(below[0])
                lanes.append((below[0], net))
            else:
                lanes.append((None, net))
        lanes += [(net, None) for net in free]
        if len(lanes) <= len(SLOTS):
            lanes.sort(key=lambda lane: nets.index(lane[0] or lane[1]))
            result = []
            for slot, (low, high) in zip(SLOTS, lanes):
                if low:
                    result.append((slot, low, False))
                if high:
                    result.append((slot, high, True))
            return result
    raise SystemExit(f"placement: column {col} holds {len(nets)} bit lines, room for {len(SLOTS)}")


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


def draw_array(drawing, grid, upper):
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
    left, right, bottom, top = xs[0] - half, xs[-1] + half, ys[0] - half, ys[-1] + half

    # top-plate sheet over the core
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

    # Metal4 shield on VSS under every gap between plates, so that no bit-line track sees
    # the top-plate sheet; its holes hold the units' via stacks
    shield = db.Region(db.Box(um(left), um(bottom), um(right), um(top)))
    for row in range(1, grid.rows - 1):
        for col in range(1, grid.cols - 1):
            shield -= db.Region(db.Box(um(xs[col] - half), um(ys[row] - half),
                                       um(xs[col] + half), um(ys[row] + half)))
    drawing.region(METAL[4], shield)
    for k in range(1, grid.cols - 2, 2):
        x = (xs[k] + xs[k + 1]) / 2
        for y in (ys[0], ys[-1]):
            drawing.via(4, x, y)

    def net_of(row, col):
        return unit_net(grid.label(row, col))

    # one via stack a unit, onto its group's track in that column
    stack = drawing.pcell("via_stack", b_layer="Metal3", t_layer="Metal5", vn_columns=1, vn_rows=1)
    tracks = []
    for col in range(1, grid.cols - 1):
        rows_of = {}
        for row in range(1, grid.rows - 1):
            rows_of.setdefault(net_of(row, col), []).append(row)
        for slot, net, upward in assign_slots(rows_of, col, upper):
            x = xs[col] + slot
            for row in rows_of[net]:
                drawing.place(stack, x, ys[row], rotate=1)
                # the stack's own Metal4 is under M4.d's minimum area
                drawing.box(METAL[4], x - TRACK / 2, ys[row] - 0.36, x + TRACK / 2, ys[row] + 0.36)
            end = ys[min(rows_of[net])] - 0.145 if upward else ys[max(rows_of[net])] + 0.145
            tracks.append((net, x, end, upward))
    return tracks, (left, bottom, right, top), xs, ys


# switch rows

class Channel:
    """Horizontal Metal2 lines beside the array, reached by Metal3 tracks from the array and by
    Metal1 combs from the devices on the far side. Side -1 lies below the array, +1 above."""

    def __init__(self, drawing, edge, side, bit_lines, global_nets, local_nets):
        self.drawing = drawing
        self.side = side
        # bit lines at twice the pitch, to halve their coupling to each other
        offsets = [2 * LINE_PITCH * k for k in range(len(bit_lines))]
        base = 2 * LINE_PITCH * len(bit_lines)
        self.rows = {net: edge + side * offset for net, offset in zip(bit_lines, offsets)}
        self.rows.update({net: edge + side * (base + LINE_PITCH * k) for k, net in enumerate(global_nets)})
        base += LINE_PITCH * len(global_nets)
        self.local_rows = {net: edge + side * (base + LINE_PITCH * k) for k, net in enumerate(local_nets)}
        self.outer = edge + side * (base + LINE_PITCH * (len(local_nets) - 1))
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
        self.drawing.box(METAL[1], x - COMB / 2, y_from, x + COMB / 2, y - self.side * 0.15)
        self.drawing.via(1, x, y)

    def from_array(self, net, x, y_from):
        y = self.reach(net, x)
        self.drawing.box(METAL[3], x - TRACK / 2, y_from, x + TRACK / 2, y + self.side * 0.15)
        self.drawing.via(2, x, y)

    def draw(self):
        ends = {}
        for (net, y), (low, high) in self.spans.items():
            self.drawing.box(METAL[2], low - 0.3, y - LINE_WIDTH / 2, high + 0.3, y + LINE_WIDTH / 2)
            ends[net] = (low, y)
        return ends


def draw_device(drawing, channel, device, x, y, sense, locals_of):
    """One MOS with its channel side towards the lines; sense -1 mirrors it for the upper row."""
    kind = device["kind"]
    fingers = device["ng"]
    cell = drawing.pcell(kind, w=device["w"] * 1e-6, l=device["l"] * 1e-6, ng=fingers)
    drawing.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, sense < 0, um(x), um(y))))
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
        channel.from_device(net, centre, y + sense * strip.bottom / 1000, locals_of(net))

    # gates joined by a poly bar on the far side, contacted at the device's left
    polys = [p.bbox() for p in drawing.shapes_of(cell, GATPOLY)]
    low = min(p.bottom for p in polys) / 1000
    gx = x + GATE_X
    drawing.box(GATPOLY, gx - 0.15, y + sense * (low - 0.3), x + polys[-1].right / 1000, y + sense * (low + 0.02))
    contact = drawing.pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)
    drawing.place(contact, gx, y + sense * (low - 0.14))
    channel.from_device(device["gate"], gx, y + sense * (low - 0.22), locals_of(device["gate"]))
    return width


BIT_LINES = [f"bl{group}" for group in range(9)] + ["VCM"]
SUPPLIES = ["VREFP", "VREFN", "RUN", "VDD", "VSS"]


def draw_switches(drawing, devices, groups, tracks, edge, side, left):
    """A row of group slices beside the array, each its NMOS then its PMOS in one well."""

    def locals_for(group):
        return sorted({net for d in devices if d["group"] == group
                       for net in (d["drain"], d["gate"], d["source"])
                       if net not in BIT_LINES + SUPPLIES})

    local_count = max(len(locals_for(g)) for g in groups)
    channel = Channel(drawing, edge + side * 1.5, side, BIT_LINES, SUPPLIES,
                      [f"local{k}" for k in range(local_count)])
    for net, x, end, upward in tracks:
        if upward == (side > 0):
            channel.from_array(net, x, end)

    sense = -side
    tallest = max(d["w"] / d["ng"] for d in devices if d["group"] in groups)
    y = channel.outer + side * (0.8 + tallest)
    x = left + 1.0
    ties = drawing.pcell("ptap1", w=0.5e-6, l=0.5e-6)
    well_tie = drawing.pcell("ntap1", w=1e-6, l=1e-6)
    ports = []
    for group in groups:
        names = locals_for(group)
        slot_of = {net: f"local{k}" for k, net in enumerate(names)}

        def locals_of(net):
            return slot_of.get(net)

        mine = [d for d in devices if d["group"] == group]
        drawing.place(ties, x, y if sense > 0 else y - 0.5)
        channel.from_device("VSS", x + 0.25, y + sense * 0.1)
        x += 0.5 + DEVICE_GAP
        for device in [d for d in mine if d["kind"] == "nmos"]:
            x += draw_device(drawing, channel, device, x, y, sense, locals_of) + DEVICE_GAP
        # a second tie closes the cluster, because the large groups' NMOS run past LU.b's 20 um
        drawing.place(ties, x, y if sense > 0 else y - 0.5)
        channel.from_device("VSS", x + 0.25, y + sense * 0.1)
        x += 0.5 + CLUSTER_GAP
        well_left = x - 0.5
        for device in [None] + [d for d in mine if d["kind"] == "pmos"] + [None]:
            if device is None:
                drawing.place(well_tie, x, y if sense > 0 else y - 1.0)
                channel.from_device("VDD", x + 0.5, y + sense * 0.5)
                x += 1.0 + DEVICE_GAP
            else:
                x += draw_device(drawing, channel, device, x, y, sense, locals_of) + DEVICE_GAP
        x -= DEVICE_GAP
        drawing.box(NWELL, well_left, y - sense * 0.9, x + 0.5, y + sense * (tallest + 0.5))
        x += 0.5 + SLICE_GAP
        ports += [(net, slot_of[net]) for net in names if re.fullmatch(r"[PNM]\d", net)]
    return channel, ports


def join_channels(drawing, lower, upper, left):
    """Metal3 down the left side for every net that has a line in both channels."""
    shared = [net for net in BIT_LINES + SUPPLIES
              if any(key[0] == net for key in lower.spans) and any(key[0] == net for key in upper.spans)]
    for index, net in enumerate(shared):
        x = left - 2.0 - 2 * LINE_PITCH * index
        bottom, top = lower.reach(net, x), upper.reach(net, x)
        drawing.box(METAL[3], x - TRACK / 2, bottom - 0.15, x + TRACK / 2, top + 0.15)
        drawing.via(2, x, bottom)
        drawing.via(2, x, top)


def join_shield(drawing, channel, xs, ys):
    """Metal3 from the VSS line up to the shield under the bottom ring row, at both ends."""
    for x in (xs[0], xs[-1]):
        y = channel.reach("VSS", x)
        drawing.box(METAL[3], x - TRACK / 2, y - 0.15, x + TRACK / 2, ys[0] + 0.15)
        drawing.via(2, x, y)
        drawing.via(3, x, ys[0])


# the large groups' switches sit above the array, the small ones below, to halve the width
UPPER_GROUPS = (5, 6, 7, 8)


def build(out):
    grid = placement.best()
    ports, devices, capacitors = read_schematic()
    drawing = Drawing(CELL)
    upper = {f"bl{group}" for group in UPPER_GROUPS}
    tracks, (left, bottom, right, top), xs, ys = draw_array(drawing, grid, upper)
    groups = sorted({d["group"] for d in devices})
    lower, lower_ports = draw_switches(drawing, devices, [g for g in groups if g not in UPPER_GROUPS],
                                       tracks, bottom, -1, left)
    higher, upper_ports = draw_switches(drawing, devices, [g for g in groups if g in UPPER_GROUPS],
                                        tracks, top, 1, left)
    join_channels(drawing, lower, higher, left)
    join_shield(drawing, lower, xs, ys)
    ends = lower.draw()
    higher.draw()
    for channel, names in ((lower, lower_ports), (higher, upper_ports)):
        for net, slot in names:
            low, high = channel.spans[(net, channel.local_rows[slot])]
            drawing.text(2, net, low, channel.local_rows[slot])
    for net in SUPPLIES + ["VCM"]:
        drawing.text(2, net, *ends[net])
    drawing.write(out)
    box = drawing.top.dbbox()
    print(f"{CELL}: {box.width():.2f} x {box.height():.2f} um, {len(devices)} MOS, {len(capacitors)} units, {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", nargs="?", default=str(ROOT / "build/gds/wancal_array.gds"))
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
