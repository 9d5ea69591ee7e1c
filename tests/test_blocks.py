import math
from pathlib import Path

import pytest

from wancal import blocks, deck, measure
from wancal.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def found(name):
    return measure.measures((CASES / name).read_text())


def without(values, name):
    return {key: value for key, value in values.items() if key != name}


# block runner

PULSE = "vpulse a 0 pulse(0 1 1n 1n 1n 5n 20n)\nrload a 0 1k\n.control\ntran 0.1n 10n\n"


@pytest.fixture
def signoff_folder(tmp_path, monkeypatch):
    for name in ("header", "cells"):
        (tmp_path / f"{name}.spice").write_text(f"* empty {name}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return tmp_path


def test_block_run_returns_its_measures(signoff_folder):
    text = deck.run_block("pulse", PULSE + "meas tran rise_half when v(a)=0.5 rise=1\n.endc", "pulse")
    assert measure.measures(text)["rise_half"] == pytest.approx(1.5e-9, rel=1e-3)
    assert (signoff_folder / "pulse.sp").read_text().startswith("* pulse\n.include ")


def test_block_run_fails_on_a_failed_measure(signoff_folder):
    with pytest.raises(deck.SimulationError):
        deck.run_block("pulse", PULSE + "meas tran never when v(a)=2 rise=1\n.endc", "pulse")


def test_block_run_needs_the_signoff_settings(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(deck.SimulationError):
        deck.run_block("pulse", PULSE + ".endc", "pulse")


# array netlist

def test_only_array_units_lose_their_mismatch():
    text, count = blocks.without_unit_mismatch((CASES / "blocks_cells.spice").read_text())
    lines = text.splitlines()
    assert count == 3
    assert "X0 TOP bl8 cap_cmim l=1.15u w=1.15u mm_ok=0" in lines
    assert "X1 VSS VSS cap_cmim l=1.15u w=1.15u mm_ok=0" in lines
    assert "x3 TOP bl8 cap_cmim w=1.15u l=1.15u mm_ok=0" in lines
    assert "xboost ct cb cap_cmim w=12u l=12u" in lines
    assert not any("mm_ok" in line for line in lines if "sg13_lv_pmos" in line or line.startswith("Cw"))


def test_a_unit_that_already_sets_mm_ok_fails():
    with pytest.raises(MeasureError):
        blocks.without_unit_mismatch((CASES / "blocks_cells_mm.spice").read_text())


def test_an_array_short_of_units_fails(tmp_path):
    with pytest.raises(MeasureError):
        blocks.array_netlist(tmp_path, CASES / "blocks_cells.spice")


def test_the_schematic_stands_in_for_a_missing_array(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt wancal_bootstrap VIN VOUT\nxboost ct cb cap_cmim w=12u l=12u\n.ends wancal_bootstrap\n")
    text = blocks.array_netlist(tmp_path, netlist).read_text()
    units = (blocks.ROOT / "spice/wancal_array.spice").read_text().count(" cap_cmim ")
    assert units > 512
    assert text.count("cap_cmim w=1.15u l=1.15u mm_ok=0") == units
    assert "xboost ct cb cap_cmim w=12u l=12u\n" in text
    assert ".subckt wancal_cdac " in text


# array figures

def test_parasitic_known_answer():
    ratios = [0.25, 0.125, 0.0625, 0.03125, 0.015625, 0.0078125, 0.00390625, 0.001953125, 0.0009765625]
    share = sum(ratios)
    assert blocks.parasitic_ff(1000.0, ratios) == pytest.approx(1000 * (1 - share * 512 / 511))
    assert blocks.parasitic_ff(2000.0, ratios) == pytest.approx(2 * blocks.parasitic_ff(1000.0, ratios))


def test_parasitic_rejects_garbled_ratios():
    ratios = [0.47, 0.23, 0.12, 0.06, 0.03, 0.015, 0.007, 0.004, 0.002]
    with pytest.raises(MeasureError):
        blocks.parasitic_ff(1300.0, ratios[:8])
    with pytest.raises(MeasureError):
        blocks.parasitic_ff(math.nan, ratios)
    with pytest.raises(MeasureError):
        blocks.parasitic_ff(1300.0, [0.6] + ratios[1:])
    with pytest.raises(MeasureError):
        blocks.parasitic_ff(1300.0, ratios[:8] + [-0.002])


def test_array_figures_from_a_log():
    figures = blocks.array_figures(found("blocks_array.log"))
    assert figures["ratio8"] == pytest.approx(0.47391635387)
    assert figures["ratio0"] == pytest.approx(0.00186680071)
    assert figures["ratio_n0"] == pytest.approx(0.0017766565854 + 8.923338254e-05)
    assert figures["ratio_sum"] == pytest.approx(0.946284, abs=1e-6)
    assert figures["cp_ff"] == pytest.approx(1402.0018565 * (1 - figures["ratio_sum"] * 512 / 511))
    assert figures["c_unit_ff"] == pytest.approx(2.3655755337)


def test_array_baseline_is_taken_off_every_group():
    values = found("blocks_array.log")
    plain = blocks.array_figures(values)
    shifted = dict(values, baseline=values["baseline"] + 1e-4, baseline_n=values["baseline_n"] - 2e-4)
    for group in range(9):
        shifted[f"ratio{group}"] = values[f"ratio{group}"] + 1e-4
        shifted[f"ratio_n{group}"] = values[f"ratio_n{group}"] - 2e-4
    moved = blocks.array_figures(shifted)
    for name in ("ratio8", "ratio0", "ratio_n8", "ratio_n0", "ratio_sum", "cp_ff", "cp_n_ff"):
        assert moved[name] == pytest.approx(plain[name], rel=1e-9)
    heavier = blocks.array_figures(dict(values, baseline=values["baseline"] - 1e-4))
    assert heavier["ratio0"] == pytest.approx(plain["ratio0"] + 1e-4)
    assert heavier["ratio_sum"] == pytest.approx(plain["ratio_sum"] + 9e-4)


def test_array_figures_need_every_ratio():
    values = found("blocks_array.log")
    for name in ("ratio4", "ratio_n0", "c_top_ff", "c_unit_ff", "baseline", "baseline_n"):
        with pytest.raises(MeasureError):
            blocks.array_figures(without(values, name))


# trim search

def test_trim_code_follows_the_controller():
    assert blocks.trim_code([1, 1, 1, 1, 1, 1]) == 63
    assert blocks.trim_code([0, 0, 0, 0, 0, 0]) == 0
    assert blocks.trim_code([0, 1, 1, 1, 1, 1]) == 31
    assert blocks.trim_code([1, 0, 0, 0, 0, 0]) == 32
    assert blocks.trim_code([0, 0, 0, 0, 0, 1]) == 1
    assert blocks.trim_code([1, 0, 1, 0, 1, 0]) == 42
    assert blocks.trim_code([0, 1, 0, 1, 0, 1]) == 21


def test_trim_code_rejects_garbled_decisions():
    with pytest.raises(MeasureError):
        blocks.trim_code([1, 0, 1, 0, 1])
    with pytest.raises(MeasureError):
        blocks.trim_code([1, 0, 2, 0, 1, 0])
    with pytest.raises(MeasureError):
        blocks.trim_code([1, 0, 0.5, 0, 1, 0])


def test_window_steps_reach_the_resolution():
    assert blocks.window_steps(-0.0128, 0.0128) == 9
    assert blocks.window_steps(-0.1024, 0.1024) == 12
    assert blocks.window_steps(-0.00256, 0.00256) == 7
    with pytest.raises(MeasureError):
        blocks.window_steps(0.01, -0.01)


def bracket(start, end, low, high):
    return {"trip_from": start, "trip_to": end, "trip_low": low, "trip_high": high}


def test_trip_is_the_centre_of_the_bracket():
    assert blocks.trip_mv(bracket(-0.0128, 0.0128, 0.001, 0.00105), "trip") == pytest.approx(1.025)
    assert blocks.trip_mv(bracket(-0.0128, 0.0128, -0.00105, -0.001), "trip") == pytest.approx(-1.025)


def test_trip_on_an_end_of_its_window_fails():
    with pytest.raises(MeasureError):
        blocks.trip_mv(bracket(-0.0128, 0.0128, -0.0128, -0.01275), "trip")
    with pytest.raises(MeasureError):
        blocks.trip_mv(bracket(-0.0128, 0.0128, 0.01275, 0.0128), "trip")


def test_trip_with_a_coarse_or_garbled_bracket_fails():
    with pytest.raises(MeasureError):
        blocks.trip_mv(bracket(-0.0128, 0.0128, 0.001, 0.0011), "trip")
    with pytest.raises(MeasureError):
        blocks.trip_mv(bracket(-0.0128, 0.0128, 0.00105, 0.001), "trip")
    with pytest.raises(MeasureError):
        blocks.trip_mv(bracket(-0.0128, 0.0128, 0.02, 0.02005), "trip")
    with pytest.raises(MeasureError):
        blocks.trip_mv(without(bracket(-0.0128, 0.0128, 0.001, 0.00105), "trip_high"), "trip")


# comparator figures

def test_comparator_figures_from_a_log():
    figures = blocks.comparator_figures(found("blocks_comparator.log"))
    assert figures["final_code"] == 31
    assert [figures[f"decision{bit}"] for bit in range(5, -1, -1)] == [0, 1, 1, 1, 1, 1]
    assert figures["trip_trimmed_mv"] == pytest.approx(-0.025)
    assert figures["trip_final_mv"] == pytest.approx(-1.025)
    assert figures["trip_untrimmed_mv"] == pytest.approx(1.025)
    assert figures["half_step_mv"] == pytest.approx(1.0)
    assert figures["decision_margin_mv"] == pytest.approx(1077.87)
    assert figures["noise_est_uv"] == pytest.approx(266.522)


def test_comparator_figures_check_the_final_code():
    values = found("blocks_comparator.log")
    values["final_code"] = 47.0
    with pytest.raises(MeasureError):
        blocks.comparator_figures(values)


def test_comparator_figures_need_every_result():
    values = found("blocks_comparator.log")
    for name in ("decision3", "latch0", "untrimmed_low", "common525_high", "noise_est_uv"):
        with pytest.raises(MeasureError):
            blocks.comparator_figures(without(values, name))


def test_comparator_circuit_is_the_bench_without_its_control():
    circuit = blocks.comparator_circuit()
    assert "xdut inp inn clkc outp outn" in circuit
    assert ".control" not in circuit and ".end" not in circuit.split()


# sampling errors

def test_sampling_errors_from_a_log():
    errors = blocks.sampling_errors(found("blocks_bootstrap.log"))
    assert errors["level0_v"] == 0.0 and errors["level8_v"] == 1.0
    assert errors["error0_mv"] == pytest.approx(-2.700659)
    assert errors["error8_mv"] == pytest.approx((0.9944904 - 1.0) * 1e3)


def test_sampling_error_sign_and_scale():
    values = {"edge0": 110.3e-9, "held0": 0.502, "level0_v": 0.5, "edge1": 110.3e-9, "held1": 0.249, "level1_v": 0.25}
    errors = blocks.sampling_errors(values, [0.5, 0.25])
    assert errors["error0_mv"] == pytest.approx(2.0)
    assert errors["error1_mv"] == pytest.approx(-1.0)


def test_sampling_errors_reject_a_wrong_level_or_edge():
    values = found("blocks_bootstrap.log")
    with pytest.raises(MeasureError):
        blocks.sampling_errors(values, [0.0, 0.25] + blocks.LEVELS[2:])
    early = dict(values, edge3=60e-9)
    with pytest.raises(MeasureError):
        blocks.sampling_errors(early)
    with pytest.raises(MeasureError):
        blocks.sampling_errors(without(values, "held5"))


# runs stopped by the time step

STOPPED = "doAnalyses: TRAN:  Timestep too small; time = 1.17742e-07, timestep = 1.25e-22\ntran simulation(s) aborted\n"


def fake_ngspice(monkeypatch, answer):
    """ngspice replaced by answer(deck text), which gives the log's text."""
    def run(command, cwd, stdout, **options):
        stdout.write(answer((Path(cwd) / command[-1]).read_text()))
        return type("Done", (), {"returncode": 0})()
    monkeypatch.setattr(deck.subprocess, "run", run)


def test_a_stopped_run_is_run_again_with_the_trapezoidal_rule(signoff_folder, monkeypatch):
    fake_ngspice(monkeypatch, lambda text: "x = 1\n" if ".option method=trap" in text else STOPPED)
    text = deck.simulate("wake", ["vsource a 0 1"], "run", retry=True)
    assert measure.measures(text)["x"] == 1
    assert deck.stops() == 1
    assert "Timestep too small" in (signoff_folder / "run.stop1.log").read_text()
    assert (signoff_folder / "run.sp").read_text().splitlines()[-2] == ".option method=trap"


def test_a_run_that_stops_under_every_setting_fails(signoff_folder, monkeypatch):
    fake_ngspice(monkeypatch, lambda text: STOPPED)
    with pytest.raises(deck.SimulationError, match="(?i)timestep too small"):
        deck.simulate("wake", ["vsource a 0 1"], "run", retry=True)
    assert deck.stops() == 2
    assert (signoff_folder / "run.sp").read_text().splitlines()[-2] == ".option reltol=1e-4"


def test_other_errors_and_block_runs_are_not_run_again(signoff_folder, monkeypatch):
    fake_ngspice(monkeypatch, lambda text: "Error: measure  t_done  when(WHEN) : out of interval\n")
    with pytest.raises(deck.SimulationError):
        deck.simulate("wake", ["vsource a 0 1"], "run", retry=True)
    assert deck.stops() == 0
    fake_ngspice(monkeypatch, lambda text: "x = 1\n" if ".option method=trap" in text else STOPPED)
    with pytest.raises(deck.SimulationError):
        deck.simulate("block", ["vsource a 0 1"], "block")
    assert deck.stops("block") == 0


def test_a_later_option_replaces_the_headers_method(signoff_folder):
    ring = "vstep a 0 pulse(0 1 1n 10p 10p 5n 10n)\nr1 a b 1\nl1 b c 1n\nc1 c 0 1p\n"
    control = ".control\ntran 50p 20n\nmeas tran peak max v(c)\n.endc"
    peaks = {}
    for name, options in (("gear", [".option method=gear"]), ("trap", [".option method=trap"]),
                          ("both", [".option method=gear", ".option method=trap"])):
        peaks[name] = measure.measures(deck.simulate("ring", [ring, *options, control], name))["peak"]
    assert peaks["gear"] != pytest.approx(peaks["trap"], rel=1e-4)
    assert peaks["both"] == pytest.approx(peaks["trap"], rel=1e-9)


def test_whole_converter_decks_carry_the_tolerance_before_their_body(signoff_folder, monkeypatch):
    fake_ngspice(monkeypatch, lambda text: "x = 1\n" if ".option method=trap" in text else STOPPED)
    deck.run("wake", "* the body\n.control\n.endc")
    lines = (signoff_folder / "run.sp").read_text().splitlines()
    assert lines.count(deck.TOLERANCE) == 1
    assert lines.index(deck.TOLERANCE) < lines.index("* the body") < lines.index(".option method=trap")


def test_give_way_lowers_only_its_own_priority():
    import os
    import subprocess
    import sys
    own = os.nice(0)
    code = "import os; from wancal import deck; before = os.nice(0); deck.give_way(); print(os.nice(0) - before)"
    done = subprocess.run([sys.executable, "-c", code], cwd=deck.ROOT, capture_output=True, text=True, check=True)
    assert int(done.stdout) == min(deck.YIELD, 19 - own)
    assert os.nice(0) == own


def test_echoed_figures_leave_out_ngspice_measures():
    text = "delay_p             =  3.415700e-09\ntrim_low_mv = -62.9219\nwidened_searches = 0\n"
    assert deck.echoed(text) == {"trim_low_mv": -62.9219, "widened_searches": 0.0}


def test_echoed_figures_reject_a_garbled_value_or_none():
    with pytest.raises(deck.SimulationError, match="trim_low_mv"):
        deck.echoed("trim_low_mv = -62.9x\n")
    with pytest.raises(deck.SimulationError):
        deck.echoed("delay_p             =  3.415700e-09\n")


def test_a_deck_body_drops_its_title_includes_and_end():
    lines = deck.body("benches/comparator.sp").splitlines()
    title = (deck.ROOT / "benches/comparator.sp").read_text().splitlines()[0]
    assert title not in lines
    assert ".end" not in [line.strip().lower() for line in lines]
    assert ".endc" in lines
    assert not any(line.lower().startswith(".include") for line in lines)
