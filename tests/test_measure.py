import math

import numpy as np
import pytest

from wancal import deck, measure
from wancal.benches import convert, overrange, overrun, wake_post

HIGH, LOW = 1.2, 0.0


def levels(code):
    return [HIGH if code >> (9 - bit) & 1 else LOW for bit in range(10)]


def test_code_reads_msb_first():
    assert measure.code_from_levels(levels(512), 0.6) == 512
    assert measure.code_from_levels(levels(1), 0.6) == 1
    assert measure.code_from_levels(levels(0b1100000011), 0.6) == 0b1100000011


def test_code_rejects_an_undecided_level_and_a_short_bus():
    undecided = levels(512)
    undecided[3] = 0.62
    with pytest.raises(measure.MeasureError):
        measure.code_from_levels(undecided, 0.6)
    with pytest.raises(measure.MeasureError):
        measure.code_from_levels(levels(512)[:9], 0.6)
    with pytest.raises(measure.MeasureError):
        measure.code_from_levels([math.nan] + levels(512)[1:], 0.6)


def test_best_fit_of_a_straight_line_is_zero():
    inputs = [-460.5, -158.5, 148.5, 450.5]
    codes = [512 + value - 0.5 for value in inputs]
    assert measure.best_fit_error(inputs, codes) == pytest.approx(0, abs=1e-9)


def test_best_fit_error_known_answer_in_both_orders():
    inputs = [0.0, 1.0, 2.0, 3.0]
    # a bump of 4 at one end leaves residuals 0.8, -0.4, -1.6, 1.2 from the least-squares line
    end = measure.best_fit_error(inputs, [0, 0, 0, 4])
    start = measure.best_fit_error(inputs, [4, 0, 0, 0])
    assert end == pytest.approx(1.6)
    assert start == pytest.approx(1.6)
    assert measure.best_fit_error(inputs, [0, 0, 0, 8]) == pytest.approx(3.2)


def test_best_fit_rejects_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.best_fit_error([0, 1, 2], [0, 1])
    with pytest.raises(measure.MeasureError):
        measure.best_fit_error([0, 1, math.nan], [0, 1, 2])
    with pytest.raises(measure.MeasureError):
        measure.best_fit_error([1, 1, 1], [0, 1, 2])


def test_offset_sign_and_scale():
    assert measure.offset_lsb(512, 0.5) == 0
    assert measure.offset_lsb(514, 0.5) == 2
    assert measure.offset_lsb(510, 0.5) == -2
    assert measure.offset_lsb(512, -1.5) == 2


def test_offset_rejects_a_non_code():
    for wrong in (1024, -1, 512.5, "512"):
        with pytest.raises(measure.MeasureError):
            measure.offset_lsb(wrong, 0.5)


def test_worst_phase_bound_known_answer():
    assert measure.worst_phase_bound_ns(340, 300, 500, 100) == 1240
    assert measure.worst_phase_bound_ns(300, 340, 500, 100) == 1240
    with pytest.raises(measure.MeasureError):
        measure.worst_phase_bound_ns(340, 450, 500, 100)
    with pytest.raises(measure.MeasureError):
        measure.worst_phase_bound_ns(math.nan, 300, 500, 100)


def test_average_of_a_ramp_and_a_step():
    time = np.linspace(0, 1e-6, 101)
    assert measure.average(time, time * 2e6, 0, 1e-6) == pytest.approx(1.0)
    step = np.where(time < 0.5e-6, 0.0, 3.0)
    assert measure.average(time, step, 0.6e-6, 0.9e-6) == pytest.approx(3.0)
    with pytest.raises(measure.MeasureError):
        measure.average(time, step, 0.5e-6, 2e-6)


def test_measures_parses_ngspice_lines_and_marks_failures():
    text = "t_done              =  9.123400e-07\nlevel9 = 1.19e+00 at= 1e-07\nt_ready = failed\njunk line\n"
    found = measure.measures(text)
    assert found["t_done"] == pytest.approx(9.1234e-7)
    assert found["level9"] == pytest.approx(1.19)
    assert math.isnan(found["t_ready"])
    with pytest.raises(measure.MeasureError):
        measure.need(found, "t_ready")
    with pytest.raises(measure.MeasureError):
        measure.need(found, "t_absent")


def wake_log(code=512, t_done=910e-9, trim=37):
    lines = ["tclk_ns = 500", "tsamp_ns = 100", "tfirst_ns = 100", "vin_in_lsb = 0.5",
             "t_en = 2.01e-08", "t_ready = 3.01e-07", f"t_done = {t_done}", "residue_mv = -0.42"]
    lines += [f"level{9 - bit} = {value}" for bit, value in enumerate(levels(code))]
    lines += [f"trim{5 - bit} = {HIGH if trim >> (5 - bit) & 1 else LOW}" for bit in range(6)]
    return "\n".join(lines)


def test_wake_figures_known_answer():
    found = wake_post.figures(measure.measures(wake_log(code=513)), 1.2)
    assert found["code"] == 513
    assert found["trim_code"] == 37
    assert found["offset_lsb"] == 1
    assert found["residue_mv"] == pytest.approx(-0.42)
    assert found["t_ready_ns"] == pytest.approx(280.9)
    assert found["t_conv_ns"] == pytest.approx(910 - 700.1)
    assert found["t_valid_max_ns"] == pytest.approx(280.9 + 600 + 209.9)


def test_wake_figures_fail_without_done():
    text = "\n".join(line for line in wake_log().split("\n") if not line.startswith("t_done"))
    with pytest.raises(measure.MeasureError):
        wake_post.figures(measure.measures(text), 1.2)


def test_conversion_time_takes_the_last_sample_edge():
    assert wake_post.conversion_time_ns(1410e-9, 100e-9, 100e-9, 500e-9) == pytest.approx(209.9)
    with pytest.raises(measure.MeasureError):
        wake_post.conversion_time_ns(150e-9, 100e-9, 100e-9, 500e-9)


def convert_found(times, codes):
    found = {"i_vdd_avg": 25e-6, "q_vrefp": 3e-12}
    for index, (time, code) in enumerate(zip(times, codes)):
        found[f"t_done{index}"] = time
        found |= {f"level{index}_{9 - bit}": value for bit, value in enumerate(levels(code))}
    return found


def test_convert_figures_pick_the_slowest_conversion_in_both_orders():
    period, track, starts = 500e-9, 100e-9, [600e-9, 1100e-9, 1600e-9, 2100e-9]
    codes = [51, 353, 660, 962]
    slow_first = convert.figures(convert_found([1000e-9, 1400e-9, 1900e-9, 2400e-9], codes), 1.2, period, track, starts)
    slow_last = convert.figures(convert_found([900e-9, 1400e-9, 1900e-9, 2500e-9], codes), 1.2, period, track, starts)
    assert slow_first["t_conv_ns"] == pytest.approx(299.9)
    assert slow_last["t_conv_ns"] == pytest.approx(299.9)
    assert slow_first["p_vdd_uw"] == pytest.approx(30.0)
    assert slow_first["q_ref_pc"] == pytest.approx(1.0)
    assert slow_first["code_err_lsb"] == pytest.approx(0, abs=1e-9)


def test_convert_figures_fail_on_a_missing_done():
    period, track, starts = 500e-9, 100e-9, [600e-9, 1100e-9, 1600e-9, 2100e-9]
    found = convert_found([900e-9, 1400e-9, 1900e-9, 2400e-9], [51, 353, 660, 962])
    found["t_done3"] = math.nan
    with pytest.raises(measure.MeasureError):
        convert.figures(found, 1.2, period, track, starts)
    found["t_done3"] = 2700e-9
    with pytest.raises(measure.MeasureError):
        convert.figures(found, 1.2, period, track, starts)


def test_overrange_figures_known_answer_in_both_orders():
    period, track, starts = 500e-9, 100e-9, [600e-9, 1100e-9, 1600e-9, 2100e-9, 2600e-9]
    times = [900e-9, 1400e-9, 1900e-9, 2400e-9, 2900e-9]
    found = overrange.figures(convert_found(times, [660, 1023, 662, 0, 662]), 1.2, period, track, starts)
    assert (found["code_before"], found["code_high"], found["code_low"], found["code_after"]) == (660, 1023, 0, 662)
    assert found["recovery_err_lsb"] == 2
    later = overrange.figures(convert_found(times, [662, 1023, 662, 0, 659]), 1.2, period, track, starts)
    assert later["recovery_err_lsb"] == 3


def test_overrange_figures_fail_without_the_last_done():
    period, track, starts = 500e-9, 100e-9, [600e-9, 1100e-9, 1600e-9, 2100e-9, 2600e-9]
    found = convert_found([900e-9, 1400e-9, 1900e-9, 2400e-9, 2900e-9], [660, 1023, 662, 0, 662])
    del found["t_done4"]
    with pytest.raises(measure.MeasureError):
        overrange.figures(found, 1.2, period, track, starts)


def test_overrange_inputs_put_a_normal_input_after_each_side():
    assert overrange.INPUTS[0] == overrange.INPUTS[2] == overrange.INPUTS[4] == overrange.NORMAL
    # 1.05 V differential is 537.6 LSB of 2 V / 1024
    assert overrange.INPUTS[1][0] == pytest.approx(537.6)
    assert overrange.INPUTS[3][0] == pytest.approx(-537.6)


def test_expected_measure_failures_are_told_apart():
    names = ["done3"]
    assert deck.expected_failure("Error: measure  done3  when(WHEN) : out of interval", names)
    assert deck.expected_failure(" .meas tran done3 when v(done)='vdd/2' rise=1 failed!", names)
    assert not deck.expected_failure("Error: measure  done4  when(WHEN) : out of interval", names)
    assert not deck.expected_failure("Error: no such vector v(x)", names)
    assert not deck.expected_failure(" .meas tran level0_9 find v(d9) at=1e-6 failed!", names)


def test_overrun_judge_takes_either_outcome_and_catches_a_mixed_code():
    vdd, starts = 1.2, [400e-9, 660e-9, 920e-9, 1180e-9]
    found = {f"level{i}_{9 - b}": v for i, c in enumerate([341, 341, 682]) for b, v in enumerate(levels(c))}
    found |= {"done0": 650e-9, "done1": math.nan}
    rows = overrun.judge(found, vdd, starts, [341, 682, 341], 0)
    assert [(took, right) for _, took, _, right in rows] == [(True, True), (False, True), (False, False)]
    found["done1"] = 910e-9
    rows = overrun.judge(found, vdd, starts, [341, 682, 341], 0)
    assert rows[1][1] and not rows[1][3]


def test_overrun_deck_measures_only_the_simulated_conversions_and_clk_times_rise():
    starts = [400e-9, 900e-9, 1400e-9]
    text = overrun.body(overrun.INPUTS + [overrun.INPUTS[0]], starts, 1500e-9)
    assert "grant1 " in text and "done1 " in text and "level1_0 " in text
    assert "grant2 " not in text and "done2 " not in text and "level2_0 " not in text
    times = [float(value) for value in overrun.clock(starts, 1500e-9).split()[0::2]]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert times[-1] == 1500e-9
    times = [float(value) for value in overrun.clock(starts, 1510e-9).split()[0::2]]
    assert times[-1] == 1510e-9


def conversion(residues, gain=-8.0, trip=-0.3e-3, supply=1.2, step=20e-9, dt=0.05e-9):
    """CLKC, integration nodes and top plates of decisions whose outputs follow gain * (residue - trip)."""
    time = np.arange(0, step * (len(residues) + 1), dt)
    clock = np.zeros_like(time)
    common = np.full_like(time, supply)
    output = np.zeros_like(time)
    top = np.zeros_like(time)
    for index, residue in enumerate(residues):
        rise = step * (index + 0.5)
        inside = (time >= rise) & (time < rise + step / 2)
        clock[inside] = supply
        fall = np.clip((time[inside] - rise) / 3e-9, 0, 1) * supply
        common[inside] = supply - fall
        output[inside] = gain * (residue - trip) * fall / 0.15
        top[time >= rise - step / 4] = residue
    return time, clock, common + output / 2, common - output / 2, 0.5 + top / 2, 0.5 - top / 2


RESIDUES = [300e-3, -200e-3, 100e-3, 50e-3, -20e-3, 10e-3, 6e-3, -3e-3, 1.5e-3, -0.45e-3]


def test_decision_trip_known_answer():
    waves = conversion(RESIDUES)
    found = measure.decision_trip(*waves, 0, waves[0][-1], 1.2)
    assert found["first_stage_trip_mv"] == pytest.approx(-0.3, abs=1e-3)
    assert found["lsb_top_mv"] == pytest.approx(1.95, abs=1e-3)
    assert found["first_stage_trip_lsb"] == pytest.approx(-0.3 / 1.95, abs=1e-3)
    assert found["first_stage_gain"] == pytest.approx(-8.0, rel=1e-3)
    moved = measure.decision_trip(*conversion(RESIDUES, trip=0.6e-3), 0, waves[0][-1], 1.2)
    assert moved["first_stage_trip_mv"] == pytest.approx(0.6, abs=1e-3)


def test_decision_trip_in_both_orders():
    flipped = RESIDUES[:8] + [-1.5e-3, 0.45e-3]
    waves = conversion(flipped, trip=0.2e-3)
    found = measure.decision_trip(*waves, 0, waves[0][-1], 1.2)
    assert found["first_stage_trip_mv"] == pytest.approx(0.2, abs=1e-3)
    first, second = (1.5e-3, -8.0 * 1.8e-3), (-0.45e-3, 8.0 * 0.15e-3)
    assert measure.trip_from_decisions(first, second)[1] == pytest.approx(-0.3e-3)
    assert measure.trip_from_decisions(second, first)[1] == pytest.approx(-0.3e-3)


def test_decision_trip_sign_follows_the_top_plates():
    time, clock, integ_p, integ_n, top_p, top_n = conversion(RESIDUES)
    swapped = measure.decision_trip(time, clock, integ_p, integ_n, top_n, top_p, 0, time[-1], 1.2)
    assert swapped["first_stage_trip_mv"] == pytest.approx(0.3, abs=1e-3)


def test_decision_trip_rejects_garbled_input():
    time, clock, integ_p, integ_n, top_p, top_n = conversion(RESIDUES)
    with pytest.raises(measure.MeasureError):
        measure.decision_trip(time, clock, integ_p, integ_n, top_p, top_n, 30e-9, time[-1], 1.2)
    with pytest.raises(measure.MeasureError):
        measure.decision_trip(time, clock, np.full_like(time, 1.2), integ_n * 0 + 1.2, top_p, top_n, 0, time[-1], 1.2)
    broken = integ_p.copy()
    broken[100] = math.nan
    with pytest.raises(measure.MeasureError):
        measure.decision_trip(time, clock, broken, integ_n, top_p, top_n, 0, time[-1], 1.2)
    with pytest.raises(measure.MeasureError):
        measure.decision_trip(time, clock, integ_p, integ_n, top_p, top_n[:-1], 0, time[-1], 1.2)
    with pytest.raises(measure.MeasureError):
        measure.trip_from_decisions((1e-3, 2e-3), (1e-3, 3e-3))


def decisions_table(waves, extra=0):
    columns = np.vstack([np.array(waves), np.full((extra, len(waves[0])), 1.2)])
    rows = [" ".join(f"{value:.7e}" for value in row) for row in columns.T]
    names = list(wake_post.DECISION_COLUMNS) + [f"v(xdut.trim{bit})" for bit in range(extra)]
    return "\n".join([" " + " ".join(names)] + rows)


def test_wake_trip_figures_from_a_table():
    time, *rest = conversion(RESIDUES)
    waves = (time + 200.2e-9, *rest)
    found = measure.measures("tclk_ns = 500\ntsamp_ns = 100\ntfirst_ns = 100\nt_done = 4.1e-07")
    figures = wake_post.trip_figures(decisions_table(waves), found, 1.2)
    assert figures["first_stage_trip_mv"] == pytest.approx(-0.3, abs=2e-3)
    extended = wake_post.trip_figures(decisions_table(waves, extra=3), found, 1.2)
    assert extended["first_stage_trip_mv"] == figures["first_stage_trip_mv"]
    with pytest.raises(measure.MeasureError):
        wake_post.trip_figures(decisions_table(waves).replace("v(xdut.xcore.topn)", ""), found, 1.2)
    with pytest.raises(measure.MeasureError):
        wake_post.trip_figures(decisions_table(waves).replace("topn", "topp"), found, 1.2)
    with pytest.raises(measure.MeasureError):
        wake_post.trip_figures(decisions_table(waves).replace("e-", "x-", 1), found, 1.2)




def test_convert_deck_halves_its_largest_step_at_ff_only():
    period, track, starts = convert.timing()

    def step(vdd):
        return next(line for line in convert.stimulus(period, track, starts, vdd).splitlines()
                    if line.startswith("tran ")).split()[1]

    assert step(1.32) == "50p"
    assert step(1.2) == step(1.08) == "100p"
