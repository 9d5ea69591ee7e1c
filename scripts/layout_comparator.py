#!/usr/bin/env python3
"""Draw wancal_comparator from the kit's PCells, with every size read from its schematic."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT))

from wancal.layout import ACTIV, GATPOLY, METAL, NWELL, Drawing, db, flatten, parse_value, um  # noqa: E402

CELL = "wancal_comparator"
SCHEMATIC = ROOT / "spice/wancal_comparator.spice"

DEVICE_GAP = 0.95
GATE_X = -0.55
STUB = 0.22
LINE_PITCH = 0.42
LINE_WIDTH = 0.2
LINE_END = 0.3
TRACK = 0.2
TRACK_PITCH = 0.42
CHANNEL_START = 1.0
ROW_CLEARANCE = 1.0

# Rows from the bottom up, each listed left to right with its routing channel above it.
# Items right of the axis (x = 0) are drawn mirrored. A device named n times is drawn as n
# equal parallel pieces; "dummy:" draws an off piece of that device with every terminal on VSS.
ROWS = [
    ("pmos", ["tap", "xtrim_b5_xp", "xtrim_b4_xp", "xtrim_b3_xp", "xtrim_b2_xp", "xtrim_b1_xp", "xtrim_b0_xp",
              "xtrim_h_xp", "xclock_inv_xp", "xevaluate_xpa", "xevaluate_xpb", "tap", "xevaluate_inv_xp",
              "xprecharge_nor_xpa", "xprecharge_nor_xpb", "xprecharge_inv_xp", "xtrim_t0_xp", "xtrim_t1_xp",
              "xtrim_t2_xp", "xtrim_t3_xp", "xtrim_t4_xp", "xtrim_t5_xp", "tap"]),
    ("nmos", ["tap", "xtrim_b5_xn", "xtrim_b4_xn", "xtrim_b3_xn", "xtrim_b2_xn", "xtrim_b1_xn", "xtrim_b0_xn",
              "xtrim_h_xn", "xclock_inv_xn", "xevaluate_xna", "xevaluate_xnb", "tap", "xevaluate_inv_xn",
              "xprecharge_nor_xna", "xprecharge_nor_xnb", "xprecharge_inv_xn", "xtrim_t0_xn", "xtrim_t1_xn",
              "xtrim_t2_xn", "xtrim_t3_xn", "xtrim_t4_xn", "xtrim_t5_xn", "tap"]),
    # tail mirrors, common centroid on the axis
    ("nmos", ["tap", "dummy:xtail_p", "xtail_p", "xtail_n", "xtail_n", "xtail_p", "dummy:xtail_p", "tap"]),
    ("nmos", ["tap", "xtail_switch_p", "xdegenerate", "xtail_switch_n", "tap"]),
    # trim groups each mirrored by its twin, beside the first half of the input cross-quad. Each
    # piece of the pair keeps two fingers on one drain, so that the integration nodes carry no
    # more drain junction than the schematic's four-finger devices.
    ("nmos", ["tap", "xcap_p5", "xcap_p4", "xcap_p3", "xcap_p2", "xcap_p1", "xcap_p0", "xcap_ph", "tap",
              "dummy:xinput_p", "xinput_p", "xinput_n", "dummy:xinput_p",
              "tap", "xcap_nh", "xcap_n0", "xcap_n1", "xcap_n2", "xcap_n3", "xcap_n4", "xcap_n5", "tap"]),
    ("nmos", ["tap", "xload_p", "dummy:xinput_p", "xinput_n", "xinput_p", "dummy:xinput_p", "xload_n", "tap"]),
    # latch pairs interdigitated on the axis
    ("nmos", ["tap", "xbuffer_p2_xn", "xpark_p", "xpark_latch_p", "xbuffer_p1_xn", "xlatch_ip", "xlatch_np",
              "xlatch_nn", "xlatch_nn", "xlatch_np", "xlatch_in", "xbuffer_n1_xn", "xpark_latch_n", "xpark_n",
              "xbuffer_n2_xn", "tap"]),
    ("pmos", ["tap", "xprecharge_p", "xbuffer_p2_xp", "xbuffer_p1_xp", "xlatch_pp", "xlatch_pn", "xlatch_tail",
              "xlatch_pn", "xlatch_pp", "xbuffer_n1_xp", "xbuffer_n2_xp", "xprecharge_n", "tap"]),
]

PAIRS = [("integ_p", "integ_n"), ("latch_p", "latch_n"), ("latch_pb", "latch_nb"), ("OUTP", "OUTN"),
         ("INP", "INN"), ("source_p", "source_n"), ("mirror_p", "mirror_n")]
PROBED = ["integ_p", "integ_n", "latch_p", "latch_n"]
SENSITIVE = ["integ_p", "integ_n", "latch_p", "latch_n"]
EDGE = {"VSS": -1, "VDD": 1, "evaluate": -1, "evaluate_b": 1, "precharge": 1, "PD": -1, "CLKC": 1,
        "clock_b": 1, "precharge_n": 1}


def read_schematic(path=SCHEMATIC):
    pins, elements = flatten(path, CELL)
    devices = {}
    for instance, model, nets, values, owner in elements:
        if model.startswith("sg13_lv_"):
            devices[instance] = {"kind": model[len("sg13_lv_"):], "nets": nets,
                                 "w": parse_value(values["w"]), "l": parse_value(values["l"]),
                                 "ng": int(values.get("ng", 1))}
        elif model == "rhigh":
            devices[instance] = {"kind": "rhigh", "nets": nets,
                                 "w": parse_value(values["w"]), "l": parse_value(values["l"])}
        else:
            raise SystemExit(f"{path}: {instance}: no layout for {model}")
    return pins, devices


def pieces(devices):
    """Each row item as a drawable piece: kit cell, its parameters and the nets of its terminals."""
    counts = {}
    for _, items in ROWS:
        for item in items:
            counts[item] = counts.get(item, 0) + 1
    missing = set(devices) - set(counts)
    unknown = {item for item in counts if item != "tap" and item.split(":")[-1] not in devices}
    if missing or unknown:
        raise SystemExit(f"layout: not placed {sorted(missing)}, not in the schematic {sorted(unknown)}")

    def piece(item, kind):
        if item == "tap":
            return {"kind": "ptap1" if kind == "nmos" else "ntap1", "net": "VSS" if kind == "nmos" else "VDD"}
        name = item.split(":")[-1]
        device = dict(devices[name])
        if device["kind"] == "rhigh":
            return dict(device, name=name)
        parts = counts[name]
        if device["ng"] % parts and device["ng"] != 1:
            raise SystemExit(f"layout: {name} has {device['ng']} fingers, not divisible into {parts} pieces")
        device.update(name=item, w=device["w"] / parts, ng=max(device["ng"] // parts, 1))
        if item.startswith("dummy:"):
            device.update(w=device["w"] / device["ng"], ng=1, nets=["VSS"] * 4)
        return device

    return [(kind, [piece(item, kind) for item in items]) for kind, items in ROWS]


class Router:
    """Metal1 stubs up to Metal2 lines in each row's channel, Metal3 tracks between channels."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.stubs = []   # (channel, net, x, y_from)

    def stub(self, channel, net, x, y_from):
        self.stubs.append((channel, net, snap(x), snap(y_from)))

    def tracks(self, bounds):
        """One Metal3 track for each net with lines in several channels, as {net: x}.

        Tracks whose channels overlap take different slots. The integration and latch nodes go
        first, nearest their devices, and keep the slot on either side empty; clock and
        power-down nets keep to the edges.
        """
        channels_of = {}
        for channel, net, _, _ in self.stubs:
            channels_of.setdefault(net, set()).add(channel)
        left, right = bounds
        used = {}   # slot: list of (first channel, last channel)
        slots = {}

        def free(slot, reach, spread):
            return all(not (low <= reach[1] and reach[0] <= high)
                       for k in range(-spread, spread + 1)
                       for low, high in used.get(round(slot + k * TRACK_PITCH, 3), []))

        def take(slot, reach, spread):
            for k in range(-spread, spread + 1):
                used.setdefault(round(slot + k * TRACK_PITCH, 3), []).append(reach)

        candidates = [round(TRACK_PITCH * (k + 0.5), 3) for k in range(-200, 200)]
        shared = [net for net in channels_of if len(channels_of[net]) > 1]
        order = sorted(shared, key=lambda net: (net not in SENSITIVE, net))
        partner = {a: b for a, b in PAIRS} | {b: a for a, b in PAIRS}
        for net in order:
            if net in slots:
                continue
            twin = partner.get(net) if partner.get(net) in shared else None
            reach = (min(channels_of[net]), max(channels_of[net]))
            if twin:
                reach = (min(reach[0], min(channels_of[twin])), max(reach[1], max(channels_of[twin])))
            spread = 1 if net in SENSITIVE else 0
            if net in EDGE:
                goal = left - 1.0 if EDGE[net] < 0 else right + 1.0
            else:
                top = [x for channel, name, x, _ in self.stubs if name == net and channel == reach[1]]
                goal = sum(top) / len(top)
            for slot in sorted(candidates, key=lambda s: (abs(s - goal), s)):
                if twin and slot < 0 < goal or twin and slot > 0 > goal:
                    continue
                if free(slot, reach, spread) and (not twin or free(-slot, reach, spread)):
                    break
            else:
                raise SystemExit("layout: no free track")
            slots[net] = slot
            take(slot, reach, spread)
            if twin:
                slots[twin] = -slot
                take(-slot, reach, spread)
        self.slots = slots
        return slots

    def pack(self, channel):
        """This channel's nets on lines from the row upwards, as {net: line}; mirrored pairs share a line."""
        spans = {}
        for ch, net, x, _ in self.stubs:
            if ch == channel:
                low, high = spans.get(net, (x, x))
                spans[net] = (min(low, x), max(high, x))
        for net, slot in self.slots.items():
            if net in spans:
                low, high = spans[net]
                spans[net] = (min(low, slot), max(high, slot))
        for net, (low, high) in spans.items():
            if high - low < 0.4:
                middle = snap((low + high) / 2)
                spans[net] = (middle - 0.2, middle + 0.2)

        # the integration nodes first, taking turns at the lowest line from one channel to the
        # next, then the latch nodes; each keeps the lines beside it free along its length
        partner = {a: b for a, b in PAIRS} | {b: a for a, b in PAIRS}
        groups = []
        for first, second in (("integ_p", "integ_n"), ("latch_p", "latch_n")):
            nets = [net for net in ((second, first) if channel % 2 else (first, second)) if net in spans]
            if len(nets) == 2 and apart(spans[nets[0]], spans[nets[1]]):
                groups.append(tuple(nets))
            else:
                groups += [(net,) for net in nets]
        groups += [(net,) for net in ("VSS", "VDD") if net in spans]
        grouped = {net for group in groups for net in group}
        for net in sorted(spans, key=lambda n: spans[n][0]):
            if net in grouped:
                continue
            twin = partner.get(net)
            group = (net,)
            if twin in spans and twin not in grouped and apart(spans[net], spans[twin]):
                group = (net, twin)
            groups.append(group)
            grouped.update(group)

        occupied = {}
        line_of = {}
        for group in groups:
            quiet = group[0] in SENSITIVE
            wide = [(spans[net][0] - 1, spans[net][1] + 1) for net in group]
            line = 0
            while True:
                here = all(apart(spans[net], span) for net in group for span in occupied.get(line, []))
                beside = not quiet or all(apart(one, span) for one in wide
                                          for side in (line - 1, line + 1) for span in occupied.get(side, []))
                if here and beside:
                    break
                line += 1
            occupied.setdefault(line, []).extend(spans[net] for net in group)
            line_of.update({net: line for net in group})
            if quiet:
                for side in (line - 1, line + 1):
                    occupied.setdefault(side, []).extend(wide)
        return line_of, spans

    def draw_channel(self, channel, base):
        line_of, spans = self.pack(channel)
        ys = {net: base + LINE_PITCH * index for net, index in line_of.items()}
        for net, y in ys.items():
            low, high = spans[net]
            self.drawing.box(METAL[2], low - LINE_END, y - LINE_WIDTH / 2, high + LINE_END, y + LINE_WIDTH / 2)
        for ch, net, x, y_from in self.stubs:
            if ch == channel:
                y = ys[net]
                self.drawing.box(METAL[1], x - STUB / 2, y_from, x + STUB / 2, y + 0.15)
                self.drawing.via(1, x, y)
        return ys, spans


def apart(one, other):
    gap = 2 * LINE_END + 0.25
    return one[0] > other[1] + gap or one[1] < other[0] - gap


def snap(value):
    return round(value / 0.005) * 0.005


def draw_mos(drawing, router, channel, piece, x, top, flip):
    kind, fingers = piece["kind"], piece["ng"]
    cell = drawing.pcell(kind, w=piece["w"] * 1e-6, l=piece["l"] * 1e-6, ng=fingers)
    width = drawing.shapes_of(cell, ACTIV)[-1].bbox().right / 1000
    height = piece["w"] / fingers
    base = top - height

    def at(local):
        return x + width - local if flip else x + local

    trans = db.Trans(2, True, um(x + width), um(base)) if flip else db.Trans(0, False, um(x), um(base))
    drawing.top.insert(db.CellInstArray(cell.cell_index(), trans))
    strips = sorted((p.bbox() for p in drawing.shapes_of(cell, METAL[1]) if p.bbox().height() >= um(height) - 10),
                    key=lambda box: box.left)
    if len(strips) != fingers + 1:
        raise SystemExit(f"{piece['name']}: {len(strips)} contact strips for {fingers} fingers")
    drain, gate, source = piece["nets"][:3]
    for k, strip in enumerate(strips):
        router.stub(channel, source if k % 2 == 0 else drain, at((strip.left + strip.right) / 2000), top - 0.2)

    # gates joined by a poly bar on the channel side, contacted beside the device
    polys = [p.bbox() for p in drawing.shapes_of(cell, GATPOLY)]
    poly_top = base + max(p.top for p in polys) / 1000
    ends = (at(GATE_X - 0.15), at(max(p.right for p in polys) / 1000))
    drawing.box(GATPOLY, ends[0], poly_top - 0.02, ends[1], poly_top + 0.3)
    contact = drawing.pcell("via_stack", b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)
    drawing.place(contact, at(GATE_X), poly_top + 0.14)
    router.stub(channel, gate, at(GATE_X), poly_top + 0.06)
    return width, height + 0.18


def draw_resistor(drawing, router, channel, piece, x, top):
    cell = drawing.pcell("rhigh", w=piece["w"] * 1e-6, l=piece["l"] * 1e-6)
    rotate = db.Trans(1, False, 0, 0)
    box = cell.bbox().transformed(rotate)
    shift = db.Trans(um(x) - box.left, um(top) - box.top)
    drawing.top.insert(db.CellInstArray(cell.cell_index(), shift * rotate))
    pads = sorted((p.bbox().transformed(shift * rotate) for p in drawing.shapes_of(cell, METAL[1])),
                  key=lambda b: b.left)
    for pad, net in zip(pads, piece["nets"][:2]):
        router.stub(channel, net, pad.center().x / 1000, pad.bottom / 1000)
    return box.width() / 1000, box.height() / 1000


def draw_tap(drawing, router, channel, piece, x, top, height):
    size = 0.5 if piece["kind"] == "ptap1" else 1.0
    length = max(height, size)
    cell = drawing.pcell(piece["kind"], w=size * 1e-6, l=length * 1e-6)
    drawing.place(cell, x, top - length)
    router.stub(channel, piece["net"], x + size / 2, top - length / 2)
    return size


def width_of(drawing, piece):
    if piece["kind"] in ("ptap1", "ntap1"):
        return 0.5 if piece["kind"] == "ptap1" else 1.0
    if piece["kind"] == "rhigh":
        cell = drawing.pcell("rhigh", w=piece["w"] * 1e-6, l=piece["l"] * 1e-6)
        return cell.bbox().height() / 1000
    cell = drawing.pcell(piece["kind"], w=piece["w"] * 1e-6, l=piece["l"] * 1e-6, ng=piece["ng"])
    return drawing.shapes_of(cell, ACTIV)[-1].bbox().right / 1000


def draw_rows(drawing, router, rows, tops):
    """Every row centred on the axis with its devices' tops at TOPS; returns each row's half width."""
    halves = []
    for channel, ((kind, row), top) in enumerate(zip(rows, tops)):
        widths = [width_of(drawing, piece) for piece in row]
        total = sum(widths) + DEVICE_GAP * (len(row) - 1)
        height = row_height(row)
        x = snap(-total / 2)
        for piece, width in zip(row, widths):
            if piece["kind"] in ("ptap1", "ntap1"):
                draw_tap(drawing, router, channel, piece, x, top, height)
            elif piece["kind"] == "rhigh":
                draw_resistor(drawing, router, channel, piece, x, top)
            else:
                draw_mos(drawing, router, channel, piece, x, top, x + width / 2 > 1e-3)
            x += width + DEVICE_GAP
        if kind == "pmos":
            drawing.box(NWELL, -total / 2 - 0.5, top - height - 0.6, total / 2 + 0.5, top + 0.5)
        halves.append(total / 2)
    return halves


def row_height(row):
    return max(piece["w"] / piece["ng"] for piece in row if piece["kind"] in ("nmos", "pmos"))


def build(out):
    pins, devices = read_schematic()
    rows = pieces(devices)

    # a first pass finds the stubs, the tracks and each channel's lines, which set the rows' heights
    trial = Router(Drawing(CELL))
    halves = draw_rows(trial.drawing, trial, rows, [0.0] * len(rows))
    slots = trial.tracks((-max(halves), max(halves)))
    tops, y = [], 0.0
    for channel, (_, row) in enumerate(rows):
        top = snap(y + row_height(row))
        tops.append(top)
        line_of, _ = trial.pack(channel)
        y = top + CHANNEL_START + LINE_PITCH * max(line_of.values()) + ROW_CLEARANCE

    drawing = Drawing(CELL)
    router = Router(drawing)
    draw_rows(drawing, router, rows, tops)
    router.slots = slots
    ys_of = {}
    for channel, top in enumerate(tops):
        ys, spans = router.draw_channel(channel, top + CHANNEL_START)
        for net, y in ys.items():
            ys_of.setdefault(net, []).append((y, spans[net]))

    # tracks between channels
    for net, x in slots.items():
        ys = [y for y, _ in ys_of[net]]
        drawing.box(METAL[3], x - TRACK / 2, min(ys) - 0.15, x + TRACK / 2, max(ys) + 0.15)
        for y in ys:
            drawing.via(2, x, y)

    # ports and probed nets, labelled on their lowest line
    for net in pins + PROBED:
        if net not in ys_of:
            raise SystemExit(f"layout: {net} has no line")
        y, (low, _) = min(ys_of[net])
        drawing.text(2, net, low, y)

    drawing.write(out)
    box = drawing.top.dbbox()
    count = sum(len(row) for _, row in rows)
    print(f"{CELL}: {box.width():.2f} x {box.height():.2f} um, {count} pieces, {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", nargs="?", default=str(ROOT / "build/gds/wancal_comparator.gds"))
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
