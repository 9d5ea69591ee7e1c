"""Shared pieces of the layout scripts: the kit's layers, the KLayout drawing and the schematic reader."""

import atexit
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

# the kit's PCell library writes and removes fixed file names in the temporary folder while it
# loads, so two layout scripts started together (the planted faults' builds) broke each other;
# each script gets a folder of its own
tempfile.tempdir = tempfile.mkdtemp(prefix="wancal-pcells-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

# layers
ACTIV, GATPOLY, NWELL = (1, 0), (5, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 6: (125, 0)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}
VIA_SIZE = 0.19


def um(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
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

    def place(self, cell, x, y, rotate=0, mirror=False):
        trans = db.Trans(rotate, mirror, um(x), um(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

    def shapes_of(self, cell, spec):
        return sorted((box for box in db.Region(cell.begin_shapes_rec(self.layer(spec))).merged().each()),
                      key=lambda polygon: polygon.bbox().left)

    def write(self, out):
        Path(out).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(out))


# schematic

def parse_value(text):
    """A SPICE length in um: 0.13u, 130n, 1.5 (metres are not used here)."""
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    match = re.fullmatch(r"([0-9.]+)([unm]?)", text)
    if match is None:
        raise ValueError(f"cannot read the size {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1e6)


def read_subcircuits(path):
    """Every .subckt of a SPICE file: its pins, parameter defaults and element lines as fields."""
    subcircuits, current = {}, None
    for line in Path(path).read_text().splitlines():
        fields = line.split("$")[0].split()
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
    return subcircuits


def flatten(path, cell, leaf=lambda model: False):
    """Flatten CELL into (instance, model, nets, values, owner) elements, names joined with '_'.

    Subcircuits of the file are expanded unless leaf(model) is true; parameters given as
    {name} take the value passed down. Kit devices and kit cells stay as elements. The owner
    is the instance in CELL itself that holds the element.
    """
    subcircuits = read_subcircuits(path)
    if cell not in subcircuits:
        raise SystemExit(f"{path}: no subcircuit {cell}")
    elements = []

    def expand(name, nets, params, prefix, owner):
        for fields in subcircuits[name]["body"]:
            nodes = [f for f in fields[1:] if "=" not in f]
            values = dict(f.split("=") for f in fields[1:] if "=" in f)
            model, nodes = nodes[-1], nodes[:-1]
            mapped = [nets.get(node, f"{prefix}{node}") for node in nodes]
            instance = prefix + fields[0]
            holder = owner or fields[0]
            if model in subcircuits and not leaf(model):
                inner = subcircuits[model]
                local = dict(inner["defaults"], **values)
                local = {k: params.get(v.strip("{}"), v) if v.startswith("{") else v for k, v in local.items()}
                expand(model, dict(zip(inner["pins"], mapped)), local, instance + "_", holder)
                continue
            values = {k: params.get(v.strip("{}"), v) if v.startswith("{") else v for k, v in values.items()}
            elements.append((instance, model, mapped, values, holder))

    top = subcircuits[cell]
    expand(cell, {pin: pin for pin in top["pins"]}, {}, "", None)
    return top["pins"], elements
