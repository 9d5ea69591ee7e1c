import math

import numpy as np
import pytest

from wancal import model


def figures(**changes):
    found = {"c_top_ff": 1190.0, "c_unit_ff": 2.17, "trip_trimmed_mv": 0.4, "noise_est_uv": 300.0,
             "trip_common475_mv": 0.2, "trip_common525_mv": 0.7}
    found |= {f"ratio{group}": 2**group / 512 / 1.05 for group in range(9)}
    for index, level in enumerate(np.linspace(0, 1, 7)):
        found[f"level{index}_v"] = level
        found[f"error{index}_mv"] = -1.0 + 0.5 * level
    found |= changes
    return found


def test_ideal_array_has_no_dnl_and_no_missing_code():
    found = model.linearity(model.Converter(model.ideal()).transitions())
    assert np.max(np.abs(found.dnl)) < 1e-6
    assert np.max(np.abs(found.inl)) < 1e-6
    assert found.missing == 0
    assert found.gain == pytest.approx(1, abs=1e-9)


def test_one_unit_out_of_the_largest_group_loses_both_midscale_codes():
    # with 255 units in group 8 and 511 in all, group 8 equals the sum of groups 7 to 0, so the
    # bins of 511 (D9 low, all else high) and 512 (D9 high, all else low) close to zero width
    ratios = np.concatenate([[255], model.GROUP_UNITS[1:]]) / 511
    found = model.linearity(model.Converter(model.ideal(ratios)).transitions())
    assert found.dnl[510] == pytest.approx(-1, abs=1e-6)
    assert found.dnl[511] == pytest.approx(-1, abs=1e-6)
    # the 1020 other codes share the width of the two lost ones
    assert found.dnl[509] == pytest.approx(2 / 1020, abs=1e-6)
    assert found.missing == 2


def test_top_plate_parasitic_is_a_gain_error_only():
    converter = model.Converter(model.ideal(model.GROUP_UNITS / 512 / 1.05))
    found = model.linearity(converter.transitions())
    assert found.gain == pytest.approx(1.05, rel=1e-6)
    assert np.max(np.abs(found.dnl)) < 1e-6


def test_offset_shifts_the_midscale_transition():
    parameters = model.ideal()
    shifted = model.Parameters(**{**parameters.__dict__, "offset": 1e-3})
    levels = model.Converter(shifted).transitions()
    assert levels[511] == pytest.approx(1e-3, abs=1e-9)
    assert model.Converter(shifted).convert_differential(0.5e-3) == 511


def test_high_decision_steps_p_down():
    converter = model.Converter(model.ideal())
    assert converter.convert_differential(0.3) == 512 + int(0.3 / model.LSB)
    assert converter.convert_differential(-0.3) == 511 - int(0.3 / model.LSB)


def test_ideal_quantiser_gives_the_textbook_sndr():
    codes = model.tone(model.Converter(model.ideal()), None, amplitude_dbfs=-0.001)
    assert model.sndr_db(codes, 127) == pytest.approx(6.02 * 10 + 1.76, abs=0.1)


def test_sampled_noise_lowers_sndr_by_the_expected_amount():
    # kT/C of half an LSB squared on each plate is 1 LSB rms across both, against 0.29 LSB of
    # quantisation, so the SNDR falls by 10 log10(13)
    kelvin = 27 + 273.15
    c_top = model.BOLTZMANN * kelvin / (model.LSB**2 / 2)
    parameters = model.ideal(c_top=c_top)
    codes = model.tone(model.Converter(parameters), np.random.default_rng(5), amplitude_dbfs=-0.001)
    expected = 61.96 - 10 * math.log10(13)
    assert model.sndr_db(codes, 127) == pytest.approx(expected, abs=0.3)


def test_comparator_noise_is_drawn_at_each_decision():
    # one sigma above the midscale transition the first decision is high 84.1% of the time, and
    # every later residue lies nine sigma from its threshold
    sigma = 0.1 * model.LSB
    parameters = model.Parameters(**{**model.ideal().__dict__, "noise": sigma, "c_top": 1.0})
    converter = model.Converter(parameters)
    codes = converter.convert_differential(np.full(20000, sigma), rng=np.random.default_rng(7))
    assert set(np.unique(codes)) == {511, 512}
    assert np.mean(codes == 512) == pytest.approx(0.841, abs=0.01)


def test_drawn_mismatch_follows_the_unit_sigma():
    parameters = model.ideal()
    rng = np.random.default_rng(3)
    ratios = np.array([model.drawn_ratios(parameters, rng) for _ in range(400)])
    # group 8 against the whole: sigma of its share is about sigma_unit sqrt(256 * 256) / 512 / 2
    spread = ratios[:, 0].std() / 0.5
    assert spread == pytest.approx(model.UNIT_SIGMA * math.sqrt(256 * 256 / 512) / 256, rel=0.15)


def test_worst_is_picked_in_both_orders():
    assert model.worst([0.31, -0.42, 0.05]) == (0.31, -0.42)
    assert model.worst([0.05, -0.42, 0.31]) == (0.31, -0.42)


def test_parameters_from_figures():
    parameters = model.Parameters.from_figures(figures(), temperature=-40)
    assert parameters.offset == pytest.approx(0.4e-3)
    assert parameters.offset_slope == pytest.approx(0.01)
    assert parameters.c_top == pytest.approx(1.19e-12)
    assert parameters.boot_levels.size == 7
    assert parameters.ratios[0] == pytest.approx(256 / 512 / 1.05)


@pytest.mark.parametrize("name", ["ratio8", "c_top_ff", "trip_trimmed_mv", "noise_est_uv", "trip_common525_mv"])
def test_missing_parameter_fails(name):
    found = figures()
    del found[name]
    with pytest.raises(model.ParameterError):
        model.Parameters.from_figures(found, temperature=27)


@pytest.mark.parametrize("change", [{"ratio3": "nan"}, {"ratio8": -0.5}, {"c_unit_ff": 5000.0},
                                    {"trip_trimmed_mv": "x"}, {"level3_v": 2.0}])
def test_garbled_parameter_fails(change):
    with pytest.raises(model.ParameterError):
        model.Parameters.from_figures(figures(**change), temperature=27)


def test_linearity_rejects_a_short_or_garbled_record():
    with pytest.raises(model.ParameterError):
        model.linearity(np.arange(100.0))
    levels = model.Converter(model.ideal()).transitions()
    levels[5] = math.nan
    with pytest.raises(model.ParameterError):
        model.linearity(levels)
    with pytest.raises(model.ParameterError):
        model.sndr_db(np.zeros(4096), 127)


def test_agreement_in_both_orders_and_on_garbled_input():
    assert model.agreement([10, 500, 990], [11, 500, 988]) == 2
    assert model.agreement([11, 500, 988], [10, 500, 990]) == 2
    with pytest.raises(model.ParameterError):
        model.agreement([10, 500], [10, 500, 990])
    with pytest.raises(model.ParameterError):
        model.agreement([], [])


def test_convert_bench_gives_the_model_the_pin_voltages_of_its_inputs():
    from wancal.benches import convert

    codes = convert.model_codes(model.Converter(model.ideal()))
    assert list(codes) == [51, 353, 660, 962]


def test_trip_follows_the_common_mode_of_the_top_plates():
    parameters = model.Parameters(**{**model.ideal().__dict__, "offset_slope": 0.01})
    converter = model.Converter(parameters)
    # at a common mode 50 mV above VCM the trip lies 0.5 mV above zero
    assert converter.convert_differential(0.4e-3, common=0.55) == 511
    assert converter.convert_differential(0.6e-3, common=0.55) == 512
    assert converter.convert_differential(0.4e-3, common=0.45) == 512
