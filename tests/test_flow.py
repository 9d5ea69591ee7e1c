from pathlib import Path

import pytest

from wancal import orfs

CASES = Path(__file__).parent / "cases/flow"


def case(name):
    return (CASES / name).read_text()


# timing

def test_worst_slack_of_each_session():
    assert orfs.worst_slack(case("timing_max.log"), "max") == pytest.approx(0.1492)
    assert orfs.worst_slack(case("timing_min.log"), "min") == pytest.approx(0.1339)


def test_worst_slack_is_the_summary_not_the_first_path():
    # the first path printed (rst_n, 0.3382 ns) is not the worst one
    assert "0.3382   slack (MET)" in case("timing_max.log")
    assert orfs.worst_slack(case("timing_max.log"), "max") < 0.3382


def test_worst_slack_keeps_its_sign():
    text = case("timing_max.log").replace("worst slack max 0.1492", "worst slack max -0.0928")
    assert orfs.worst_slack(text, "max") == pytest.approx(-0.0928)


def test_worst_slack_of_the_other_check_or_of_nothing_fails():
    with pytest.raises(orfs.FlowError):
        orfs.worst_slack(case("timing_min.log"), "max")
    with pytest.raises(orfs.FlowError):
        orfs.worst_slack(case("timing_max.log").replace("0.1492", "INF"), "max")
    with pytest.raises(orfs.FlowError):
        orfs.worst_slack(case("timing_max.log").replace("0.1492", "1e+30"), "max")
    with pytest.raises(orfs.FlowError):
        orfs.worst_slack(case("timing_max.log").replace("0.1492", "0.1x"), "max")
    with pytest.raises(orfs.FlowError):
        orfs.worst_slack(case("timing_max.log") + "worst slack max 0.2000\n", "max")


def test_parasitics_on_every_driver():
    orfs.check_annotated(case("timing_max.log"))
    with pytest.raises(orfs.FlowError):
        orfs.check_annotated(case("timing_max.log").replace("Found 0 unannotated", "Found 2 unannotated"))
    with pytest.raises(orfs.FlowError):
        orfs.check_annotated(case("timing_max.log").replace("Found 0 partially", "Found 1 partially"))
    with pytest.raises(orfs.FlowError):
        orfs.check_annotated(case("timing_max.log").replace("Found 0 unannotated drivers.\n", ""))


def test_check_setup_must_be_silent():
    orfs.check_constrained(case("timing_max.log"))
    warned = case("timing_max.log").replace(
        "check_setup begin\n", "check_setup begin\nWarning: There are 8 unconstrained endpoints.\n")
    with pytest.raises(orfs.FlowError):
        orfs.check_constrained(warned)
    with pytest.raises(orfs.FlowError):
        orfs.check_constrained(case("timing_max.log").replace("check_setup end\n", ""))


# routing

def test_clean_route():
    assert orfs.route_violations(case("route_clean.json"), "") == 0


def test_route_violations_counted_from_both():
    assert orfs.drc_count(case("route_drc_10.rpt")) == 10
    assert orfs.route_violations(case("route_10.json"), case("route_drc_10.rpt")) == 10


def test_route_counts_that_disagree_fail():
    with pytest.raises(orfs.FlowError):
        orfs.route_violations(case("route_clean.json"), case("route_drc_10.rpt"))
    with pytest.raises(orfs.FlowError):
        orfs.route_violations(case("route_10.json"), "")


def test_garbled_route_reports_fail():
    with pytest.raises(orfs.FlowError):
        orfs.route_violations(case("route_clean.json")[:-20], "")
    with pytest.raises(orfs.FlowError):
        orfs.route_violations('{"detailedroute__route__drc_errors__iter:0": 3}', "")
    with pytest.raises(orfs.FlowError):
        orfs.route_violations('{"detailedroute__route__drc_errors": "0"}', "")
    with pytest.raises(orfs.FlowError):
        orfs.drc_count("Segmentation fault\n")


def test_missing_report_fails(tmp_path):
    with pytest.raises(orfs.FlowError):
        orfs.read(tmp_path / "5_route_drc.rpt")


# final netlist

def subcircuit(netlist):
    return orfs.spice_subcircuit(netlist, case("cells.spice"), case("cells.lib"), "stamp")


def test_subcircuit_ports_and_cells():
    lines = subcircuit(case("netlist.v")).splitlines()
    assert lines[0] == "* stamp"
    assert lines[2] == (".subckt startup_ctrl clk rst_n cmp cal ready "
                        "trim5 trim4 trim3 trim2 trim1 trim0 VDD VSS")
    assert lines[-1] == ".ends startup_ctrl"
    cells = lines[3:-1]
    assert len(cells) == 10
    assert "x_01_ _00_ stage_0 VDD VSS sg13g2_inv_1" in cells
    assert "xoutput3 trim5 stage_0 VDD VSS sg13g2_buf_1" in cells
    assert "xoutput8 trim0 _00_ VDD VSS sg13g2_buf_1" in cells


def test_flop_pins_in_kit_order_with_an_open_output():
    cells = subcircuit(case("netlist.v")).splitlines()
    flop = [line for line in cells if line.endswith("sg13g2_dfrbp_1")]
    assert flop == ["xstage_0__DFF_PN0_ stage_0 xstage_0__DFF_PN0__Q_N_open clk cmp rst_n VDD VSS sg13g2_dfrbp_1"]


def test_cells_without_devices_are_left_out():
    assert "FILLER" not in subcircuit(case("netlist.v"))


def test_open_input_fails():
    with pytest.raises(orfs.FlowError):
        subcircuit(case("netlist.v").replace(".D(cmp)", ".D()"))
    with pytest.raises(orfs.FlowError):
        subcircuit(case("netlist.v").replace(".D(cmp),\n", ""))


def test_unknown_cell_constant_or_join_fails():
    with pytest.raises(orfs.FlowError):
        subcircuit(case("netlist.v").replace("sg13g2_inv_1 _01_", "nokit_inv_1 _01_"))
    with pytest.raises(orfs.FlowError):
        subcircuit(case("netlist.v").replace(".D(cmp)", ".D(1'b0)"))
    with pytest.raises(orfs.FlowError):
        subcircuit(case("netlist.v").replace(" wire net1;", " wire net1;\n assign net1 = cmp;"))


def test_other_module_or_ports_fail():
    with pytest.raises(orfs.FlowError):
        subcircuit(case("netlist.v").replace("module startup_ctrl", "module wancal_sar"))
    with pytest.raises(orfs.FlowError):
        subcircuit(case("netlist.v").replace("output [5:0] trim;", "output [4:0] trim;"))
    with pytest.raises(orfs.FlowError):
        subcircuit(case("netlist.v").replace("endmodule", ""))
