#!/usr/bin/env python3
"""Draw wancal_array from the kit's PCells: the unit array with its ring, and the switch row below."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(ROOT), str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401


from wancal import placement  # noqa: E402

CELL = "wancal_array"
SCHEMATIC = ROOT / "spice/wancal_array.spice"

# layers
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 6: (125, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}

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
VIA_SIZE = 0.19

def assign_slots(rows_of, col):
    """(slot, net, upward) for each bit line in a column.

    Tracks leave downwards to the switch row. Where a column holds more bit lines than
    slots, the nets highest in the column leave upwards instead, each sharing a slot with a
    downward net that ends below its lowest unit.
    """
    nets = sorted(rows_of, key=lambda net: (net != "VCM", net))
    if len(nets) <= len(SLOTS):
        return [(slot, net, False) for slot, net in zip(SLOTS, nets)]
    by_low = sorted(nets, key=lambda net: min(rows_of[net]), reverse=True)
    for count in range(1, len(nets)):
        up, down = by_low[:count], by_low[count:]
        pairs, free = [], sorted(down, key=lambda net: max(rows_of[net]), reverse=True)
        for net in sorted(up, key=lambda net: min(rows_of[net])):
            below = [other for other in free if max(rows_of[other]) < min(rows_of[net])]
            if below:
                free.remove(below[0])
                pairs.append((below[0], net))
        paired = {net for pair in pairs for net in pair}
        lanes = pairs + [(net, None) for net in down if net not in paired] + \
            [(None, net) for net in up if net not in paired]
        if len(lanes) <= len(SLOTS):
            result = []
            for slot, (low, high) in zip(SLOTS, lanes):
                if low:
                    result.append((slot, low, False))
                if high:
                    result.append((slot, high, True))
            return result
    raise SystemExit(f"placement: column {col} holds {len(nets)} bit lines, room for {len(SLOTS)}")


# switch row
LINE_PITCH = 0.42
LINE_WIDTH = 0.2
COMB = 0.22
DEVICE_GAP = 0.95
GATE_X = -0.55
CLUSTER_GAP = 1.2
SLICE_GAP = 2.0


def um(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.pcells = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, x1, y1, x2, y2):
        self.top.shapes(self.layer(spec)).insert(
            db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def region(self, spec, region):
        self.top.shapes(self.layer(spec)).insert(region)

    def via(self, level, x, y):
        half = VIA_SIZE / 2
        self.box(VIA[level], x - half, y - half, x + half, y + half)

    def text(self, level, name, x, y):
        self.top.shapes(self.layer(TEXT[level])).insert(db.Text(name, db.Trans(um(x), um(y))))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, cell, x, y, rotate=0):
        trans = db.Trans(rotate, False, um(x), um(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

    def shapes_of(self, cell, spec):
        return sorted((box for box in db.Region(cell.begin_shapes_rec(self.layer(spec))).merged().each()),
                      key=lambda polygon: polygon.bbox().left)


# schematic

def parse_value(text):
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    match = re.fullmatch(r"([0-9.]+)([unm]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_schematic(path=SCHEMATIC):
    """Flatten wancal_array into its MOS devices and capacitors, names as in the netlist."""
    subcircuits, current = {}, None
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            pins = [f for f in fields[2:] if "=" not in f]
            defaults = dict(f.split("=") for f in fields[2:] if "=" in f)
            current = subcircuits[fields[1]] = {"pins": pins, "defaults": defaults, "body": []}
        elif fields[0].lower() == ".ends":
            current = None
        elif current is not None:
            current["body"].append(fields)
    if CELL not in subcircuits:
        raise SystemExit(f"{path}: no subcircuit {CELL}")

    devices, capacitors = [], []

    def expand(name, nets, params, prefix, group):
        for fields in subcircuits[name]["body"]:
            nodes = [f for f in fields[1:] if "=" not in f]
            values = dict(f.split("=") for f in fields[1:] if "=" in f)
            model, nodes = nodes[-1], nodes[:-1]
            mapped = [nets.get(node, f"{prefix}{node}") for node in nodes]
            instance = prefix + fields[0]
            if model in subcircuits:
                inner = subcircuits[model]
                local = dict(inner["defaults"], **values)
                local = {k: params.get(v.strip("{}"), v) if v.startswith("{") else v for k, v in local.items()}
                expand(model, dict(zip(inner["pins"], mapped)), local, instance + "_", group if group is not None else group_of(fields[0]))
                continue
            values = {k: params.get(v.strip("{}"), v) if v.startswith("{") else v for k, v in values.items()}
            if model == "cap_cmim":
                capacitors.append((instance, mapped[0], mapped[1]))
            elif model.startswith("sg13_lv_"):
                devices.append({
                    "name": instance, "drain": mapped[0], "gate": mapped[1], "source": mapped[2],
                    "bulk": mapped[3], "kind": model[len("sg13_lv_"):],
                    "w": parse_value(values["w"]), "l": parse_value(values["l"]),
                    "ng": int(values.get("ng", 1)), "group": group if group is not None else group_of(fields[0]),
                })
            else:
                raise SystemExit(f"{path}: {instance}: no layout for {model}")

    top = subcircuits[CELL]
    expand(CELL, {pin: pin for pin in top["pins"]}, {}, "", None)
    return top["pins"], devices, capacitors


def group_of(instance):
    match = re.search(r"(\d+)(_\d+)?$", instance)
    return int(match.group(1)) if match else None


# unit array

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


def draw_array(drawing, grid):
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
        for slot, net, upward in assign_slots(rows_of, col):
            x = xs[col] + slot
            for row in rows_of[net]:
                drawing.place(stack, x, ys[row], rotate=1)
                # the stack's own Metal4 is under M4.d's minimum area
                drawing.box(METAL[4], x - TRACK / 2, ys[row] - 0.36, x + TRACK / 2, ys[row] + 0.36)
            end = ys[min(rows_of[net])] - 0.145 if upward else ys[max(rows_of[net])] + 0.145
            tracks.append((net, x, end, upward))
    return tracks, (left, bottom, right, top), xs, ys


# switch row

class Channel:
    """Horizontal Metal2 lines below the array, reached by Metal3 from above and Metal1 from below."""

    def __init__(self, drawing, top, bit_lines, global_nets, local_nets):
        self.drawing = drawing
        # bit lines at twice the pitch, to halve their coupling to each other
        self.rows = {net: top - 2 * LINE_PITCH * k for k, net in enumerate(bit_lines)}
        top -= 2 * LINE_PITCH * len(bit_lines)
        self.rows.update({net: top - LINE_PITCH * k for k, net in enumerate(global_nets)})
        self.local_rows = {net: top - LINE_PITCH * (len(global_nets) + k) for k, net in enumerate(local_nets)}
        self.bottom = top - LINE_PITCH * (len(global_nets) + len(local_nets) - 1)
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

    def from_below(self, net, x, y_from, local=None):
        y = self.reach(net, x, local)
        self.drawing.box(METAL[1], x - COMB / 2, y_from, x + COMB / 2, y + 0.15)
        self.drawing.via(1, x, y)

    def from_above(self, net, x, y_from, local=None):
        y = self.reach(net, x, local)
        self.drawing.box(METAL[3], x - TRACK / 2, y_from, x + TRACK / 2, y - 0.15)
        self.drawing.via(2, x, y)

    def draw(self):
        ends = {}
        for (net, y), (low, high) in self.spans.items():
            self.drawing.box(METAL[2], low - 0.3, y - LINE_WIDTH / 2, high + 0.3, y + LINE_WIDTH / 2)
            ends[net] = (low, y)
        return ends


def draw_device(drawing, channel, device, x, y, locals_of):
    kind = device["kind"]
    fingers = device["ng"]
    cell = drawing.pcell(kind, w=device["w"] * 1e-6, l=device["l"] * 1e-6, ng=fingers)
    drawing.place(cell, x, y)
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
        channel.from_below(net, centre, y + strip.bottom / 1000, locals_of(net))

    # gates joined by a poly bar below the device, contacted at its left
    polys = [p.bbox() for p in drawing.shapes_of(cell, GATPOLY)]
    low = min(p.bottom for p in polys) / 1000
    gx = x + GATE_X
    drawing.box(GATPOLY, gx - 0.15, y + low - 0.3, x + polys[-1].right / 1000, y + low + 0.02)
    contact = drawing.pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)
    drawing.place(contact, gx, y + low - 0.14)
    channel.from_below(device["gate"], gx, y + low - 0.22, locals_of(device["gate"]))
    return width


def draw_switches(drawing, devices, tracks, array_box):
    # small groups first, under the array, so that their bit lines stay short
    groups = sorted({d["group"] for d in devices})
    bit_lines = [f"bl{g}" for g in groups] + ["VCM"]
    supplies = ["VREFP", "VREFN", "RUN", "VDD", "VSS"]

    def locals_for(group):
        names = sorted({net for d in devices if d["group"] == group
                        for net in (d["drain"], d["gate"], d["source"])
                        if net not in bit_lines + supplies})
        return names

    local_count = max(len(locals_for(g)) for g in groups)
    channel = Channel(drawing, array_box[1] - 1.5, bit_lines, supplies, [f"local{k}" for k in range(local_count)])

    for net, x, y, upward in tracks:
        if not upward:
            channel.from_above(net, x, y, None)

    device_top = channel.bottom - 0.8
    tallest = max(d["w"] / d["ng"] for d in devices)
    y = device_top - tallest
    x = array_box[0] + 1.0
    wells = []
    ties = drawing.pcell("ptap1", w=0.5e-6, l=0.5e-6)
    well_tie = drawing.pcell("ntap1", w=1e-6, l=1e-6)
    ports = []
    for group in groups:
        names = locals_for(group)
        slot_of = {net: f"local{k}" for k, net in enumerate(names)}

        def locals_of(net):
            return slot_of.get(net)

        mine = [d for d in devices if d["group"] == group]
        drawing.place(ties, x, y)
        channel.from_below("VSS", x + 0.25, y + 0.1)
        x += 0.5 + DEVICE_GAP
        for device in [d for d in mine if d["kind"] == "nmos"]:
            x += draw_device(drawing, channel, device, x, y, locals_of) + DEVICE_GAP
        x += CLUSTER_GAP
        well_left = x - 0.5
        drawing.place(well_tie, x, y)
        channel.from_below("VDD", x + 0.5, y + 0.5)
        x += 1.0 + DEVICE_GAP
        for device in [d for d in mine if d["kind"] == "pmos"]:
            x += draw_device(drawing, channel, device, x, y, locals_of) + DEVICE_GAP
        drawing.place(well_tie, x, y)
        channel.from_below("VDD", x + 0.5, y + 0.5)
        x += 1.0
        wells.append((well_left, y - 0.9, x + 0.5, y + tallest + 0.5))
        x += 0.5 + SLICE_GAP
        ports += [(net, slot_of[net]) for net in names if re.fullmatch(r"[PNM]\d", net)]

    for well in wells:
        drawing.box(NWELL, *well)

    return channel, x, ports


def draw_upper(drawing, channel, tracks, array_box):
    """Lines above the array for the tracks that leave upwards, each taken down the left side."""
    nets = sorted({net for net, x, y, upward in tracks if upward})
    for index, net in enumerate(nets):
        y = array_box[3] + 1.5 + 2 * LINE_PITCH * index
        jumper = array_box[0] - 2.0 - 2 * LINE_PITCH * index
        ends = [x for name, x, end, upward in tracks if upward and name == net]
        for x, end in [(x, end) for name, x, end, upward in tracks if upward and name == net]:
            drawing.box(METAL[3], x - TRACK / 2, end, x + TRACK / 2, y + 0.15)
            drawing.via(2, x, y)
        drawing.box(METAL[2], jumper - 0.3, y - LINE_WIDTH / 2, max(ends) + 0.3, y + LINE_WIDTH / 2)
        low = channel.reach(net, jumper)
        drawing.box(METAL[3], jumper - TRACK / 2, low - 0.15, jumper + TRACK / 2, y + 0.15)
        drawing.via(2, jumper, y)
        drawing.via(2, jumper, low)


def join_shield(drawing, channel, xs, ys):
    """Metal3 from the VSS line up to the shield under the bottom ring row, at both ends."""
    for x in (xs[0], xs[-1]):
        y = channel.reach("VSS", x)
        drawing.box(METAL[3], x - TRACK / 2, y - 0.15, x + TRACK / 2, ys[0] + 0.15)
        drawing.via(2, x, y)
        drawing.via(3, x, ys[0])


def build(out):
    grid = placement.best()
    ports, devices, capacitors = read_schematic()
    drawing = Drawing()
    tracks, array_box, xs, ys = draw_array(drawing, grid)
    channel, right, ports = draw_switches(drawing, devices, tracks, array_box)
    draw_upper(drawing, channel, tracks, array_box)
    join_shield(drawing, channel, xs, ys)
    ends = channel.draw()
    for net, slot in ports:
        low, high = channel.spans[(net, channel.local_rows[slot])]
        drawing.text(2, net, low, channel.local_rows[slot])
    for net in ["VREFP", "VREFN", "RUN", "VDD", "VSS", "VCM"]:
        drawing.text(2, net, *ends[net])
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(out))
    box = drawing.top.dbbox()
    print(f"{CELL}: {box.width():.2f} x {box.height():.2f} um, {len(devices)} MOS, {len(capacitors)} units, {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", nargs="?", default=str(ROOT / "build/gds/wancal_array.gds"))
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
