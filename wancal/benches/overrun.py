"""CLK against the tenth decision: a pilot conversion of two codes, then a sweep of the next rising edge of CLK."""

import os
import sys
from pathlib import Path

from wancal import deck, measure

ENABLE = 100e-9
FIRST_RISE = 400e-9
TRACK = 100e-9
EDGE = 200e-12
# complementary codes near 341 and 682 have mirrored residues, so both conversions take about as long
INPUTS = [(-170.5, 0.500), (170.5, 0.500)]
# the race lies within a few gate delays of the grant, so +-0.5 ns holds it with room
STEPS_NS = [round(-0.5 + 0.1 * k, 1) for k in range(11)]
PARTS = 4
GRANT = "v(xdut.xcore.xsar.ga)"


def source(levels, starts, side):
    points = [f"0 {0.5 + side * levels[0] * measure.LSB / 2:.6f}"]
    for index in range(1, len(levels)):
        before = 0.5 + side * levels[index - 1] * measure.LSB / 2
        after = 0.5 + side * levels[index] * measure.LSB / 2
        points += [f"{starts[index]:.5e} {before:.6f}", f"{starts[index] + EDGE:.5e} {after:.6f}"]
    return " ".join(points)


def clock(starts, stop):
    """CLK high for TRACK from each start; the sample edge is its fall."""
    points = ["0 0"]
    for start in starts:
        points += [f"{start:.5e} 0", f"{start + EDGE:.5e} {{vdd}}",
                   f"{start + TRACK - EDGE:.5e} {{vdd}}", f"{start + TRACK:.5e} 0"]
    # a run that stops where the last tracking ends needs no further point, and a repeated time
    # is one that ngspice warns of
    if stop > starts[-1] + TRACK:
        points.append(f"{stop:.5e} 0")
    return " ".join(points)


def body(inputs, starts, stop):
    lines = [
        f"vclk clk_source 0 pwl({clock(starts, stop)})",
        f"ven en_source 0 pwl(0 0 {ENABLE:.4e} 0 {ENABLE + EDGE:.4e} {{vdd}})",
        f"vinp inp_source 0 pwl({source([level for level, _ in inputs], starts, +1)})",
        f"vinn inn_source 0 pwl({source([level for level, _ in inputs], starts, -1)})",
        ".ic v(ibias)=0.35",
        ".option klu",
        f".tran 100p {stop:.5e} uic",
        f".save v(done) {GRANT} " + " ".join(f"v(d{bit})" for bit in range(10)),
    ]
    # the last start only ends the conversion before it: its own conversion is not simulated, so it
    # has no measures
    for index, start in enumerate(starts[:-1]):
        sample = start + TRACK
        window_end = starts[index + 1] + TRACK
        lines.append(f".meas tran grant{index} when {GRANT}='vdd/2' rise=1 td={sample:.5e}")
        lines.append(f".meas tran done{index} when v(done)='vdd/2' rise=1 td={sample:.5e}")
        lines += [f".meas tran level{index}_{bit} find v(d{bit}) at={window_end - 5e-9:.5e}" for bit in range(9, -1, -1)]
    return "\n".join(lines)


def run(name, inputs, starts, stop):
    # a conversion that CLK abandons raises no DONE, so its measure fails by design
    expected = [f"done{index}" for index in range(len(starts) - 1)]
    text = deck.run(f"wancal overrun {name}", body(inputs, starts, stop), name, may_fail=expected)
    return measure.measures(text)


def judge(found, vdd, starts, codes_expected, first_code):
    """Each conversion: a DONE before the next rising edge with the right code, or no DONE with D unchanged."""
    previous, rows = first_code, []
    for index, start in enumerate(starts[:-1]):
        levels = measure.need(found, *(f"level{index}_{bit}" for bit in range(9, -1, -1)))
        code = measure.code_from_levels(levels, vdd / 2)
        done = found.get(f"done{index}")
        took = done is not None and done == done and done < starts[index + 1] + 5e-9
        right = code == codes_expected[index] if took else code == previous
        rows.append((index, took, code, right))
        previous = code
    return rows


def pilot(vdd):
    """Codes of the two inputs and the grant of their tenth decisions after each sample edge, at a 500 ns period."""
    starts = [FIRST_RISE, FIRST_RISE + 500e-9]
    found = run("pilot", INPUTS, starts + [FIRST_RISE + 1000e-9], FIRST_RISE + 1100e-9)
    codes, grants = [], []
    for index, start in enumerate(starts):
        levels = measure.need(found, *(f"level{index}_{bit}" for bit in range(9, -1, -1)))
        codes.append(measure.code_from_levels(levels, vdd / 2))
        (grant,) = measure.need(found, f"grant{index}")
        grants.append(grant - (start + TRACK))
    return codes, grants


def sweep(vdd, codes, grants, steps):
    starts, inputs, expected, time = [], [], [], FIRST_RISE
    for index, step in enumerate(steps):
        which = index % 2
        starts.append(time)
        inputs.append(INPUTS[which])
        expected.append(codes[which])
        time += TRACK + grants[which] + step * 1e-9
    starts.append(time)
    inputs.append(INPUTS[0])
    # the last swept conversion is judged at the end of the tracking that follows it, so the run
    # stops there and the conversion that this tracking starts is not simulated
    found = run("sweep", inputs, starts, time + TRACK + 10e-9)
    # D starts from reset at zero before the first conversion
    return judge(found, vdd, starts, expected, 0)


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    part = int(float(os.environ.get("SIGNOFF_PART", -1)))
    try:
        if part < 0:
            codes, grants = pilot(vdd)
            print(f"code_a = {codes[0]}")
            print(f"code_b = {codes[1]}")
            print(f"grant_a_ns = {grants[0] * 1e9:.4f}")
            print(f"grant_b_ns = {grants[1] * 1e9:.4f}")
            return
        codes = [int(float(os.environ[f"SIGNOFF_CODE_{name}"])) for name in "AB"]
        grants = [float(os.environ[f"SIGNOFF_GRANT_{name}_NS"]) * 1e-9 for name in "AB"]
        steps = STEPS_NS[part::PARTS]
        rows = sweep(vdd, codes, grants, steps)
    except KeyError as missing:
        sys.exit(f"overrun: {missing} is not set; a sweep part needs the pilot's codes and grants")
    except (deck.SimulationError, measure.MeasureError) as error:
        sys.exit(f"overrun: {error}")

    table = [f"{step:+.1f} {'done' if took else 'none'} {code} {'right' if right else 'wrong'}"
             for (_, took, code, right), step in zip(rows, steps)]
    (Path(os.environ["SIGNOFF_DIR"]) / "steps.txt").write_text("\n".join(table) + "\n")
    print(f"steps = {len(rows)}")
    print(f"steps_done = {sum(took for _, took, _, _ in rows)}")
    print(f"steps_wrong = {sum(not right for *_, right in rows)}")


if __name__ == "__main__":
    main()
