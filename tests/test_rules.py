import klayout.db as db
import pytest

from wancal import rules
from wancal.rules import RuleError

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def write(tmp_path, boxes, cell="probe", active=True):
    """boxes: (layer name, x1, y1, x2, y2) in um; every metal gets a small box far away, and a tie."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    shapes = list(boxes) + [(name, 200, 200, 201, 201) for name in METALS]
    if active:
        shapes += [("Activ", 300, 300, 301, 301), ("pSD", 299.8, 299.8, 301.2, 301.2)]
    for name, x1, y1, x2, y2 in shapes:
        index = layout.layer(*rules.LAYERS[name])
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / "probe.gds"
    layout.write(str(path))
    return path


def n_plus(x, y):
    return [("Activ", x, y, x + 1, y + 1)]


def tie(x, y):
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.2, y - 0.2, x + 1.2, y + 1.2)]


def test_tie_within_reach_passes(tmp_path):
    assert rules.measure(write(tmp_path, n_plus(0, 0) + tie(15, 0)))["lu_b_violations"] == 0


def test_tie_too_far_is_found(tmp_path):
    assert rules.measure(write(tmp_path, n_plus(0, 0) + tie(25, 0)))["lu_b_violations"] == 1


def test_long_n_plus_is_found_beyond_reach(tmp_path):
    # 40 um of N+ with a tie at one end: the far 19 um lie out of reach
    boxes = [("Activ", 0, 0, 40, 1)] + tie(-3, 0)
    assert rules.measure(write(tmp_path, boxes))["lu_b_violations"] == 1


def test_n_plus_inside_nwell_needs_no_tie(tmp_path):
    boxes = n_plus(0, 0) + [("NWell", -1, -1, 3, 3)] + tie(60, 0)
    assert rules.measure(write(tmp_path, boxes))["lu_b_violations"] == 0


def pair(layer, width, space, run, other=0.2):
    """A wide line and a parallel line beside it, space apart, facing over run um."""
    return [(layer, 0, 0, run, width), (layer, 0, width + space, run, width + space + other)]


@pytest.mark.parametrize("layer, width, space, run, expected", [
    ("Metal1", 0.5, 0.20, 5, 1),
    ("Metal1", 0.5, 0.23, 5, 0),
    ("Metal1", 0.5, 0.20, 0.9, 0),
    ("Metal1", 0.28, 0.20, 5, 0),
    ("Metal3", 0.5, 0.23, 5, 1),
    ("Metal3", 0.5, 0.25, 5, 0),
    ("Metal5", 0.38, 0.23, 5, 0),
])
def test_wide_line_spacing(tmp_path, layer, width, space, run, expected):
    found = rules.measure(write(tmp_path, pair(layer, width, space, run)))
    key = f"wide_space_{layer.lower()}_{'0p22' if layer == 'Metal1' else '0p24'}_violations"
    assert found[key] == expected


def test_ten_micron_lines(tmp_path):
    tight = rules.measure(write(tmp_path, pair("Metal2", 12, 0.5, 12, other=12)))
    assert tight["wide_space_metal2_0p6_violations"] == 1
    assert tight["wide_space_metal2_0p24_violations"] == 0
    loose = rules.measure(write(tmp_path, pair("Metal2", 12, 0.65, 12, other=12)))
    assert loose["wide_space_violations"] == 0


def test_top_metal2(tmp_path):
    assert rules.measure(write(tmp_path, pair("TopMetal2", 6, 4, 60, other=6)))["wide_space_topmetal2_5p0_violations"] == 1
    assert rules.measure(write(tmp_path, pair("TopMetal2", 6, 5.5, 60, other=6)))["wide_space_violations"] == 0
    assert rules.measure(write(tmp_path, pair("TopMetal2", 6, 4, 40, other=6)))["wide_space_violations"] == 0


def test_notch_in_one_shape_is_found(tmp_path):
    # a U of Metal1 whose wide arms face each other 0.2 um apart over 5 um
    boxes = [("Metal1", 0, 0, 5, 0.5), ("Metal1", 0, 0.7, 5, 1.2), ("Metal1", 5, 0, 6, 1.2)]
    assert rules.measure(write(tmp_path, boxes))["wide_space_metal1_0p22_violations"] >= 1


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuleError):
        rules.measure(tmp_path / "none.gds")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(RuleError):
        rules.measure(path)


def test_missing_layer_fails(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("probe")
    top.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 1, 1))
    path = tmp_path / "nometal.gds"
    layout.write(str(path))
    with pytest.raises(RuleError):
        rules.measure(path)


def test_missing_active_fails(tmp_path):
    with pytest.raises(RuleError):
        rules.measure(write(tmp_path, [], active=False))


def test_netlist_units_are_counted(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell TOP B\nX0 TOP B cap_cmim l=1.15u w=1.15u\nX1 B B cap_cmim l=1.15u w=1.15u\n"
                    "X2 A B C D sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    assert rules.netlist_units(path) == 2


def test_netlist_without_units_or_file_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A B\nX2 A B A B sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(RuleError):
        rules.netlist_units(path)
    with pytest.raises(RuleError):
        rules.netlist_units(tmp_path / "none.spice")


def test_layout_units_are_counted(tmp_path):
    boxes = [("MIM", 0, 0, 1.15, 1.15), ("MIM", 3, 0, 4.15, 1.15)]
    assert rules.layout_units(write(tmp_path, boxes)) == 2


def test_netlist_gates_are_counted(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A B\nX0 A B A B sg13_lv_nmos w=1u l=0.13u\nX1 A B A B sg13_lv_pmos w=1u l=0.13u\n"
                    "X2 A B B rhigh w=0.5u l=1u\nX3 A B cap_cmim l=1.15u w=1.15u\n.ends\n")
    assert rules.netlist_gates(path) == 2


def test_netlist_without_gates_or_file_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A B\nX0 A B cap_cmim l=1.15u w=1.15u\n.ends\n")
    with pytest.raises(RuleError):
        rules.netlist_gates(path)
    with pytest.raises(RuleError):
        rules.netlist_gates(tmp_path / "none.spice")


def test_layout_gates_are_counted_finger_by_finger(tmp_path):
    # one device of two fingers and one of a single finger; poly off the active counts nothing
    boxes = [("Activ", 0, 0, 2, 1), ("GatPoly", 0.5, -0.2, 0.65, 1.2), ("GatPoly", 1.2, -0.2, 1.35, 1.2),
             ("Activ", 4, 0, 5, 1), ("GatPoly", 4.4, -0.2, 4.55, 1.2), ("GatPoly", 8, 0, 9, 1)]
    assert rules.layout_gates(write(tmp_path, boxes)) == 3
