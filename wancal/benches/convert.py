"""Whole converter: wake, trim and four DC inputs at three common modes; codes, conversion time and power."""

import os
import sys

from wancal import deck, measure, model
from wancal.benches import model as model_bench

# bin centres over 0.9 of full scale, at the three allowed common modes
INPUTS = [(-460.5, 0.500), (-158.5, 0.475), (148.5, 0.525), (450.5, 0.500)]
ENABLE = 100e-9
# READY came 125 to 194 ns after EN over the corners and samples of the wake bench; the
# first sampling edge at 400 ns leaves room for that, and the last conversion then ends
# within 2.5 us
FIRST_RISE = 400e-9


def timing(inputs=INPUTS):
    period = float(os.environ.get("SIGNOFF_TCLK", 500e-9))
    track = float(os.environ.get("SIGNOFF_TSAMP", 100e-9))
    return period, track, [FIRST_RISE + index * period for index in range(len(inputs))]


def stimulus(period, track, starts, vdd, inputs=INPUTS, step=None):
    """The sources and the control section of a run that ends about 3.5 ns after the last DONE.

    The largest step is 100 ps, and 50 ps at ff (VDD above 1.3 V), where a 100 ps step could span
    most of the latch's regeneration and Newton then never converged again.

    A copy of DONE behind 5 kOhm and 1 pF stops the transient once it passes half the supply after
    the last sampling phase. A last conversion that never ends runs on to the 400 ns limit and
    10 ns beyond, where its missing DONE fails the bench.
    """
    def source(side):
        points, previous = [], None
        for index, (bin_centre, common) in enumerate(inputs):
            level = common + side * bin_centre * measure.LSB / 2
            if index == 0:
                points.append(f"0 {level:.6f}")
            else:
                points += [f"{starts[index]:.4e} {previous:.6f}", f"{starts[index] + 200e-12:.4e} {level:.6f}"]
            previous = level
        return " ".join(points)

    if step is None:
        step = "50p" if vdd > 1.3 else "100p"
    half = vdd / 2
    last_track_end = starts[-1] + track
    stop = last_track_end + 410e-9
    lines = [
        f"vclk clk_source 0 pulse(0 {{vdd}} {FIRST_RISE:.4e} 200p 200p {track - 200e-12:.4e} {period:.4e})",
        f"ven en_source 0 pwl(0 0 {ENABLE:.4e} 0 {ENABLE + 200e-12:.4e} {{vdd}})",
        f"vinp inp_source 0 pwl({source(+1)})",
        f"vinn inn_source 0 pwl({source(-1)})",
        "edone_copy done_copy 0 done 0 1",
        "rdone_late done_copy done_late 5k",
        "cdone_late done_late 0 1p",
        ".ic v(ibias)=0.35",
        ".option klu",
        ".control",
        "save done done_late ready " + " ".join(f"d{bit}" for bit in range(10)) + " i(vvdd) i(vvrefp)",
        f"stop when time > {last_track_end:.4e} when v(done_late) > {half:.6g}",
        f"tran {step} {stop:.4e} uic",
        f"meas tran t_ready when v(ready)={half:.6g} rise=1",
    ]
    for index, start in enumerate(starts):
        after = start + track
        lines.append(f"meas tran t_done{index} when v(done)={half:.6g} rise=1 td={after:.4e}")
        lines += [f"meas tran level{index}_{bit} find v(d{bit}) when v(done)={half:.6g} rise=1 td={after:.4e}"
                  for bit in range(9, -1, -1)]
    # whole periods from the first sampling edge to the last, so the run need not go on after the last DONE
    window = f"from={starts[0]:.4e} to={starts[-1]:.4e}"
    lines += ["let supply_current = -i(vvdd)", "let reference_current = -i(vvrefp)"]
    lines.append(f"meas tran i_vdd_avg avg supply_current {window}")
    lines.append(f"meas tran q_vrefp integ reference_current {window}")
    lines.append(".endc")
    return "\n".join(lines)


def conversions(found, vdd, period, track, starts):
    """Code and conversion time in ns of each conversion, D read at the rising edge of its DONE."""
    codes, conversion = [], []
    for index, start in enumerate(starts):
        levels = measure.need(found, *(f"level{index}_{bit}" for bit in range(9, -1, -1)))
        (t_done,) = measure.need(found, f"t_done{index}")
        if not start + track < t_done < start + period:
            raise measure.MeasureError(f"conversion {index} ended at {t_done:.4g} s, outside its period")
        codes.append(measure.code_from_levels(levels, vdd / 2))
        conversion.append((t_done - (start + track + 100e-12)) * 1e9)
    return codes, conversion


def figures(found, vdd, period, track, starts):
    codes, conversion = conversions(found, vdd, period, track, starts)
    inputs = [bin_centre for bin_centre, _ in INPUTS]
    i_vdd, q_ref = measure.need(found, "i_vdd_avg", "q_vrefp")
    result = {f"code{index}": code for index, code in enumerate(codes)}
    result |= {
        "code_err_lsb": measure.best_fit_error(inputs, codes),
        "t_conv_ns": max(conversion),
        "p_vdd_uw": i_vdd * vdd * 1e6,
        "q_ref_pc": q_ref / (len(starts) - 1) * 1e12,
    }
    return result


def model_codes(adc, inputs=INPUTS):
    """The model's codes for the pin voltages of the transistor run."""
    vin_p = [common + bin_centre * measure.LSB / 2 for bin_centre, common in inputs]
    vin_n = [common - bin_centre * measure.LSB / 2 for bin_centre, common in inputs]
    return adc.convert(vin_p, vin_n)


def main():
    period, track, starts = timing()
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        # the corners of this bench draw no mismatch, so neither does the model
        adc, _ = model_bench.converter()
        text = deck.run("wancal convert", stimulus(period, track, starts, vdd))
        found = figures(measure.measures(text), vdd, period, track, starts)
        predicted = model_codes(adc)
        found |= {f"model_code{index}": int(code) for index, code in enumerate(predicted)}
        found["model_err_lsb"] = model.agreement(predicted, [found[f"code{index}"] for index in range(len(INPUTS))])
        found["stops"] = deck.stops()
    except (deck.SimulationError, measure.MeasureError, model.ParameterError, KeyError, ValueError) as error:
        sys.exit(f"convert: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
