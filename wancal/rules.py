"""Latch-up tie distance (LU.b) and wide-metal spacing, measured on a drawn GDS with KLayout's database."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "nSD": (7, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0), "MIM": (36, 0), "GatPoly": (5, 0),
}

TIE_DISTANCE_UM = 20.0

# (layer, wider than, parallel run above, space) in um
WIDE_SPACING = [("Metal1", 0.30, 1.0, 0.22)]
WIDE_SPACING += [(f"Metal{k}", 0.39, 1.0, 0.24) for k in range(2, 6)]
WIDE_SPACING += [(f"Metal{k}", 10.0, 10.0, 0.60) for k in range(1, 6)]
WIDE_SPACING += [("TopMetal2", 5.0, 50.0, 5.0)]


class RuleError(RuntimeError):
    """The layout could not be measured."""


def load(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} cannot be read: {error}") from None
    if cell is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells; name one")
        top = tops[0]
    else:
        top = layout.cell(cell)
        if top is None:
            raise RuleError(f"{path} has no cell {cell}")
    return layout, top


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    merged = db.Region(top.begin_shapes_rec(index))
    merged.merge()
    return merged


def um(layout, value):
    return int(round(value / layout.dbu))


def tie_violations(layout, top):
    """Parts of N+ active outside NWell farther than 20 um from every substrate tie (P+ active outside NWell)."""
    active, psd, nwell = (region(layout, top, name) for name in ("Activ", "pSD", "NWell"))
    if active.is_empty():
        raise RuleError("the layout has no Activ, so LU.b has nothing to measure")
    n_active = (active - psd) - nwell
    ties = (active & psd) - nwell
    # an octagon lies inside the true circle, so the reach is never overstated
    reach = ties.sized(um(layout, TIE_DISTANCE_UM), um(layout, TIE_DISTANCE_UM), 2)
    return n_active - reach


def wide_space_violations(layout, top, name, wider, run, space):
    """Edge pairs of one layer closer than space, over a run above run, beside a part wider than wider."""
    metal = region(layout, top, name)
    half = um(layout, wider / 2) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    pairs = metal.space_check(um(layout, space), False, db.Metrics.Projection, None, um(layout, run) + 1)
    pairs = list(pairs.each())
    inside = metal.notch_check(um(layout, space), False, db.Metrics.Projection, None, um(layout, run) + 1)
    pairs += list(inside.each())
    found = []
    for pair in pairs:
        for edge in (pair.first, pair.second):
            probe = db.Region(db.Box(edge.bbox()).enlarged(1, 1))
            if not wide.interacting(probe).is_empty():
                found.append(pair)
                break
    return found


def measure(path, cell=None, required=("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")):
    layout, top = load(path, cell)
    for name in required:
        if region(layout, top, name).is_empty():
            raise RuleError(f"the layout has no {name}")
    result = {"lu_b_violations": tie_violations(layout, top).count()}
    for name, wider, run, space in WIDE_SPACING:
        key = f"wide_space_{name.lower()}_{str(space).replace('.', 'p')}_violations"
        result[key] = len(wide_space_violations(layout, top, name, wider, run, space))
    result["wide_space_violations"] = sum(v for k, v in result.items() if k.startswith("wide_space_"))
    return result


def netlist_units(path):
    """cap_cmim instances in an extracted netlist, which must hold at least one."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} is missing")
    count = sum(1 for line in path.read_text(errors="replace").splitlines()
                if line[:1].lower() == "x" and line.split()[-1:] and "cap_cmim" in line.split())
    if count == 0:
        raise RuleError(f"{path} holds no cap_cmim")
    return count


def layout_units(path, cell=None):
    layout, top = load(path, cell)
    return db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS["MIM"]))).count() if layout.find_layer(*LAYERS["MIM"]) is not None else 0


def netlist_gates(path):
    """MOS instances in an extracted netlist, which must hold at least one."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path} is missing")
    count = sum(1 for line in path.read_text(errors="replace").splitlines()
                if line[:1].lower() == "x" and any(field in ("sg13_lv_nmos", "sg13_lv_pmos") for field in line.split()))
    if count == 0:
        raise RuleError(f"{path} holds no MOS device")
    return count


def layout_gates(path, cell=None):
    """Gate fingers drawn: GatPoly over Activ, one region a finger."""
    layout, top = load(path, cell)
    return (region(layout, top, "GatPoly") & region(layout, top, "Activ")).merged().count()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--require", default="Metal1,Metal2,Metal3,Metal4,Metal5",
                        help="layers that must be drawn, comma-separated")
    args = parser.parse_args()
    required = [name for name in args.require.split(",") if name]
    unknown = [name for name in required if name not in LAYERS]
    if unknown:
        sys.exit(f"rules: unknown layers {unknown}")
    try:
        result = measure(args.gds, args.cell, required)
        # the sign-off run extracts the same GDS; its MIM units must be the ones measured here
        # the MIM units where the cell has any, else its gate fingers, since Magic writes one
        # device a finger
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if netlist and layout_units(args.gds, args.cell):
            result["mim_units_layout"] = layout_units(args.gds, args.cell)
            result["mim_units_netlist"] = netlist_units(netlist)
            if result["mim_units_layout"] != result["mim_units_netlist"]:
                raise RuleError("the extracted netlist is not the layout that was measured")
        elif netlist:
            result["gates_layout"] = layout_gates(args.gds, args.cell)
            result["gates_netlist"] = netlist_gates(netlist)
            if result["gates_layout"] != result["gates_netlist"]:
                raise RuleError("the extracted netlist is not the layout that was measured")
    except RuleError as error:
        sys.exit(f"rules: {error}")
    for name, value in result.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
