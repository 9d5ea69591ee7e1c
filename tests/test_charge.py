from pathlib import Path

import pytest

from wancal import charge
from wancal.charge import ChargeError

CASE = Path(__file__).parent / "cases/charge_array.spice"


def test_known_netlist_splits_fixed_and_between():
    fixed, between, pairs = charge.split(charge.read_capacitors(CASE))
    # bl8 to VSS, VCM and a switch node; TOP, VSS to VDD and the line outside the cell are left out
    assert fixed == pytest.approx(100.5)
    assert between == pytest.approx(50.0)
    assert pairs == {("bl7", "bl8"): pytest.approx(50.0)}


def test_coupling_between_bit_lines_counts_twice():
    assert charge.weighted_ff(100.5, 50.0) == pytest.approx(200.5)
    assert charge.estimate_pc(100.5, 50.0) == pytest.approx(0.56 + 0.53e-3 * 200.5)
    assert charge.estimate_pc(0.0, 100.0) == pytest.approx(charge.estimate_pc(200.0, 0.0))


def test_fitted_drawings_are_reproduced():
    # first drawing 678 fF and 1,067 fF, redrawn array 523 fF and 579 fF
    assert charge.estimate_pc(678, 1067) == pytest.approx(2.05, abs=0.02)
    assert charge.estimate_pc(523, 579) == pytest.approx(1.446, abs=0.01)


def test_cli_prints_the_estimate(capsys):
    assert charge.main([str(CASE)]) == 0
    out = capsys.readouterr().out
    assert "weighted 200 fF" in out
    assert "q_ref estimate 0.666 pC" in out


@pytest.mark.parametrize("text, message", [
    ("", "no complete subcircuit"),
    (".subckt other A B\nC1 bl8 VSS 1f\n.ends other\n", "no complete subcircuit"),
    (".subckt wancal_array A B\nC1 bl8 VSS 1f\n", "no complete subcircuit"),
    (".subckt wancal_array A B\nC1 bl8 VSS one\n.ends wancal_array\n", "cannot read"),
    (".subckt wancal_array A B\nC1 bl8 VSS\n.ends wancal_array\n", "too short"),
    (".subckt wancal_array A B\nC1 bl8 VSS -2f\n.ends wancal_array\n", "negative"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "array.spice"
    path.write_text(text)
    with pytest.raises(ChargeError, match=message):
        charge.split(charge.read_capacitors(path))


def test_no_bit_line_capacitance_fails(tmp_path):
    path = tmp_path / "array.spice"
    path.write_text(".subckt wancal_array A B\nC1 VDD VSS 1f\n.ends wancal_array\n")
    with pytest.raises(ChargeError, match="no capacitance"):
        charge.split(charge.read_capacitors(path))


def test_missing_netlist_fails(tmp_path, capsys):
    with pytest.raises(ChargeError, match="no extracted netlist"):
        charge.read_capacitors(tmp_path / "absent.spice")
    assert charge.main([str(tmp_path / "absent.spice")]) == 1
    assert "no extracted netlist" in capsys.readouterr().err
