"""Whole converter: wake, trim and four DC inputs at three common modes; codes, conversion time and power."""

import os
import sys

from wancal import deck, measure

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


def stimulus(period, track, starts, inputs=INPUTS):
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

    # the last conversion may take up to the 400 ns limit
    stop = starts[-1] + track + 410e-9
    lines = [
        f"vclk clk_source 0 pulse(0 {{vdd}} {FIRST_RISE:.4e} 200p 200p {track - 200e-12:.4e} {period:.4e})",
        f"ven en_source 0 pwl(0 0 {ENABLE:.4e} 0 {ENABLE + 200e-12:.4e} {{vdd}})",
        f"vinp inp_source 0 pwl({source(+1)})",
        f"vinn inn_source 0 pwl({source(-1)})",
        ".ic v(ibias)=0.35",
        ".option klu",
        f".tran 100p {stop:.4e} uic",
        ".save v(done) v(ready) " + " ".join(f"v(d{bit})" for bit in range(10)) + " i(vvdd) i(vvrefp)",
        ".meas tran t_ready when v(ready)='vdd/2' rise=1",
    ]
    for index, start in enumerate(starts):
        after = start + track
        lines.append(f".meas tran t_done{index} when v(done)='vdd/2' rise=1 td={after:.4e}")
        lines += [f".meas tran level{index}_{bit} find v(d{bit}) when v(done)='vdd/2' rise=1 td={after:.4e}"
                  for bit in range(9, -1, -1)]
    window = f"from={starts[0]:.4e} to={starts[0] + len(starts) * period:.4e}"
    lines.append(f".meas tran i_vdd_avg avg par('-i(vvdd)') {window}")
    lines.append(f".meas tran q_vrefp integ par('-i(vvrefp)') {window}")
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
        "q_ref_pc": q_ref / len(starts) * 1e12,
    }
    return result


def main():
    period, track, starts = timing()
    try:
        text = deck.run("wancal convert", stimulus(period, track, starts))
        vdd = float(os.environ["SIGNOFF_VDD"])
        found = figures(measure.measures(text), vdd, period, track, starts)
    except (deck.SimulationError, measure.MeasureError) as error:
        sys.exit(f"convert: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
