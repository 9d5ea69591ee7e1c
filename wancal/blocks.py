"""Block simulations at the sign-off tool's corner and mismatch sample, whose figures parameterise the converter's model."""

import math
import re
import sys
from pathlib import Path

from wancal import deck, measure

ROOT = Path(__file__).resolve().parent.parent
GROUPS = range(8, -1, -1)
UNITS = 512
FREQUENCY = 1e6
TRIM_BITS = 6
TRIM_START = 32
RESOLUTION = 50e-6
TRIMMED_WINDOW = (-0.0128, 0.0128)
UNTRIMMED_WINDOW = (-0.1024, 0.1024)
# the searches at the ends of the common-mode range start from the one at VCM. The trip point
# moved by 0.5 mV at most there on the comparator's schematic, and by up to 2.3 mV and more on the
# drawn comparator (ss_cold, mismatch sample 3)
COMMON_WINDOW = (-0.00512, 0.00512)
COMMON_MODES = (0.475, 0.525)
# at tt a 50 ps step gave the same brackets as the comparator bench's 20 ps, for 40% less CPU
DECISION_STEP = "50p"
LEVELS = [0.0, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875, 1.0]
# at tt a 200 ps step held the same voltages as 100 ps and 500 ps within 1 uV, and as 20 ps
# within 15 uV for a sixth of its CPU
SAMPLING_STEP = "200p"
TRACK_START = 10e-9
TRACK = 100e-9
HOLD = 20e-9


def without_unit_mismatch(text):
    """The netlist with mm_ok=0 on every cap_cmim inside wancal_array, and how many instances were changed."""
    lines, inside, count = [], False, 0
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == "wancal_array":
            inside = True
        elif words and words[0].lower() == ".ends":
            inside = False
        elif inside and words and words[0][0] in "xX" and "cap_cmim" in (word.lower() for word in words):
            if re.search(r"\bmm_ok\s*=", line, re.I):
                raise measure.MeasureError(f"a unit of wancal_array already sets mm_ok: {line.strip()}")
            line = f"{line} mm_ok=0"
            count += 1
        lines.append(line)
    return "\n".join(lines) + "\n", count


def array_netlist(folder, netlist):
    """A copy of the cells in the run folder whose array units carry no mismatch, followed by wancal_cdac.

    The extracted array stands in SIGNOFF_NETLIST when the bench lists wancal_array, and its schematic
    is appended otherwise.
    """
    text = Path(netlist).read_text()
    if not re.search(r"^\s*\.subckt\s+wancal_array\s", text, re.I | re.M):
        text += (ROOT / "spice/wancal_array.spice").read_text()
    text, count = without_unit_mismatch(text)
    if count < UNITS:
        raise measure.MeasureError(f"wancal_array holds {count} cap_cmim instances, fewer than its {UNITS} units")
    copy = Path(folder) / "cells_array.spice"
    copy.write_text(text + (ROOT / "spice/wancal_cdac.spice").read_text())
    return copy


def hold_nodesets(instance):
    """The hold state of a bootstrap switch with CKS low, on the nets that its layout labels.

    Its chains of delay cells keep a plain Newton start from converging, so every operating point
    otherwise falls back on gmin stepping at about 300 iterations. The nets inside the kit's delay
    cells have no names in the extracted switch, so only their outputs are set.
    """
    high = [f"{instance}.{node}" for node in ("pdb", "trkb", "discharge", "restore1", "restore2", "restore3",
                                                "ct", "x", "kick")]
    low = [f"{instance}.{node}" for node in ("reset", "cb", "gate", "xb")]
    return ".nodeset " + " ".join([f"v({node})={{vdd}}" for node in high] + [f"v({node})=0" for node in low])


def array_deck():
    commands = " ".join(f"up{group} dn{group} cm{group}" for group in GROUPS)
    trims = " ".join(f"trim{bit}" for bit in range(TRIM_BITS - 1, -1, -1))
    sweep = f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"
    lines = [
        "* supplies, references and static controls",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "vvrefp vrefp 0 dc {vref} ac 0",
        "vvcm vcm 0 {vcm}",
        "vvrefn vrefn 0 dc 0 ac 0 180",
        "vrun run 0 {vdd}",
        "vcalsh calsh 0 0",
        "vcks cks 0 0",
        "vclkc clkc 0 0",
        "ven en 0 {vdd}",
        "vhalf half 0 0",
        "iibias 0 ibias 1u",
        *(f"vtrim{bit} trim{bit} 0 {{vdd}}" if TRIM_START >> bit & 1 else f"vtrim{bit} trim{bit} 0 0"
          for bit in range(TRIM_BITS - 1, -1, -1)),
        "",
        "* bottom-plate commands, every group on VCM",
        *(f"vgup{group} up{group} 0 0\nvgdn{group} dn{group} 0 0\nvgcm{group} cm{group} 0 {{vdd}}"
          for group in GROUPS),
        "",
        "* top-plate structure of wancal_core",
        "xbias ibias en pd nbias vdd vss wancal_bias",
        "rinp vcm inp 1k",
        "rinn vcm inn 1k",
        "xbootp inp topp cks pd vdd vss wancal_bootstrap",
        "xbootn inn topn cks pd vdd vss wancal_bootstrap",
        f"xcdac topp topn {commands} calsh run vrefp vcm vrefn vdd vss wancal_cdac",
        f"xcmp topp topn clkc outp outn {trims} half nbias pd vdd vss wancal_comparator",
        "",
        "* top plates held at VCM for dc",
        "* each hold is shorted while the capacitance of its plate is measured",
        "rholdp topp holdp 1e9",
        "vholdp holdp 0 dc {vcm} ac 0",
        "rholdn topn holdn 1e9",
        "vholdn holdn 0 dc {vcm} ac 0",
        "",
        "* one unit alone",
        "vunit unit 0 dc 0 ac 1",
        "xunit unit 0 cap_cmim w=1.15u l=1.15u mm_ok=0",
        "",
        "* at ss_cold a plain Newton start fails on every operating point and then costs more than",
        "* the gmin stepping that follows, so the stepping starts at once",
        ".option noopiter",
        ".csparam supply={vdd}",
        ".control",
        "save topp topn vholdp#branch vholdn#branch vunit#branch",
        f"let omega = 2*pi*{FREQUENCY:g}",
        "",
        "* each group in turn from VCM to VREFP on the p side and to VREFN on the n side, with VREFP",
        "* and VREFN in antiphase, so the plates move apart as they do in a conversion and the",
        "* comparator's tail holds still. A single plate driven alone moves the tail with it and sees",
        "* less of the input pair's gate capacitance, which read 0.19% more step than a transient",
        "* step of group 8 at tt. The part in phase with VREFP is the capacitive division. VREFP also",
        "* reaches the plates through the switches that are off and the bit lines that the VCM",
        "* switches hold, in quadrature.",
        "alter vvrefp acmag = 1",
        "alter vvrefn acmag = 1",
        "",
        "* the plates' response with every group on VCM: the reference lines under the sheet and the",
        "* switches that are off couple it in phase, as no conversion sees, so it is taken off every",
        "* group's response",
        sweep,
        "let baseline = real(v(topp))",
        "let baseline_n = -real(v(topn))",
        "print baseline baseline_n",
        "destroy all",
        f"foreach group {' '.join(str(group) for group in GROUPS)}",
        "  alter vgcm$group dc = 0",
        "  alter vgup$group dc = $&supply",
        f"  {sweep}",
        "  let ratio$group = real(v(topp))",
        "  let ratio_n$group = -real(v(topn))",
        "  print ratio$group ratio_n$group",
        "  destroy all",
        "  alter vgup$group dc = 0",
        "  alter vgcm$group dc = $&supply",
        "end",
        "",
        "* capacitance of each top plate and of one unit",
        "alter vvrefp acmag = 0",
        "alter vvrefn acmag = 0",
        "alter rholdp = 1e-3",
        "alter vholdp ac = 1",
        sweep,
        "let c_top_ff = imag(-i(vholdp))/omega*1e15",
        "let c_unit_ff = imag(-i(vunit))/omega*1e15",
        "print c_top_ff c_unit_ff",
        "destroy all",
        "alter rholdp = 1e9",
        "alter vholdp ac = 0",
        "alter rholdn = 1e-3",
        "alter vholdn ac = 1",
        sweep,
        "let c_top_n_ff = imag(-i(vholdn))/omega*1e15",
        "print c_top_n_ff",
        ".endc",
    ]
    return "\n".join(lines)


def parasitic_ff(c_top_ff, ratios):
    """Top-plate capacitance less its 512 units, each worth the mean of the 511 switched units."""
    if len(ratios) != len(GROUPS):
        raise measure.MeasureError(f"the array has {len(GROUPS)} groups, got {len(ratios)} ratios")
    share = sum(ratios)
    if not math.isfinite(c_top_ff) or c_top_ff <= 0 or not 0 < share < 1 or min(ratios) <= 0:
        raise measure.MeasureError("the ratios and the top-plate capacitance give no parasitic")
    return c_top_ff * (1 - share * UNITS / (UNITS - 1))


def array_figures(found):
    baseline, baseline_n = measure.need(found, "baseline", "baseline_n")
    ratios = [value - baseline for value in measure.need(found, *(f"ratio{group}" for group in GROUPS))]
    ratios_n = [value - baseline_n for value in measure.need(found, *(f"ratio_n{group}" for group in GROUPS))]
    c_top, c_top_n, c_unit = measure.need(found, "c_top_ff", "c_top_n_ff", "c_unit_ff")
    result = {f"ratio{group}": value for group, value in zip(GROUPS, ratios)}
    result |= {f"ratio_n{group}": value for group, value in zip(GROUPS, ratios_n)}
    result |= {
        "ratio_sum": sum(ratios),
        "ratio_n_sum": sum(ratios_n),
        "c_top_ff": c_top,
        "c_top_n_ff": c_top_n,
        "c_unit_ff": c_unit,
        "cp_ff": parasitic_ff(c_top, ratios),
        "cp_n_ff": parasitic_ff(c_top_n, ratios_n),
    }
    return result


def array():
    """Each group's share of the top-plate capacitance, from an .ac on VREFP, and the plate's capacitance."""
    settings = deck.environment()
    netlist = array_netlist(settings["dir"], settings["netlist"])
    text = deck.run_block("wancal blocks: array weights on the top plates", array_deck(), "array", netlist)
    return array_figures(measure.measures(text))


def comparator_circuit():
    """The circuit of benches/comparator.sp without its title and control section."""
    lines = (ROOT / "benches/comparator.sp").read_text().splitlines()
    try:
        end = next(index for index, line in enumerate(lines) if line.strip().lower() == ".control")
    except StopIteration:
        raise measure.MeasureError("benches/comparator.sp holds no control section") from None
    circuit = lines[1:end]
    names = {line.split()[0].lower() for line in circuit if line.split()}
    for element in ("vdiff_p", "vdiff_n", "vcommon", "vclock", "vhold", "vhalf", "rtop_p", "rtop_n",
                    *(f"vtrim{bit}" for bit in range(TRIM_BITS))):
        if element not in names:
            raise measure.MeasureError(f"benches/comparator.sp has no element {element}")
    return "\n".join(circuit)


def set_trim(code):
    """Control lines that put a code, a number or a control vector, on the six trim sources."""
    lines = [f"let bits = {code}"]
    for bit in range(TRIM_BITS - 1, -1, -1):
        lines += [f"let level = (floor(bits/{1 << bit}) - 2*floor(bits/{2 << bit}))*supply",
                  f"alter vtrim{bit} dc = $&level"]
    return lines


# the latch is read when either of its nodes passes 0.8 of the supply, where the sign is settled,
# or at 6 ns at the latest: a decision at ff takes up to 4.5 ns, and a latch read at 4 ns before
# it had resolved gave a trip point more than 1 mV off in the comparator bench (design notes,
# "Comparator noise at the fast crossings" and "Comparator bench cost")
SAVED = "save outp outn clkc xdut.latch_p xdut.latch_n"
STOPS = ["stop when v(xdut.latch_p) > $&settled", "stop when v(xdut.latch_n) > $&settled"]


def decide():
    """One decision at the input difference in the vector middle; outcome is positive when INP won."""
    return [
        "let plus = middle/2",
        "let minus = -middle/2",
        "alter vdiff_p dc = $&plus",
        "alter vdiff_n dc = $&minus",
        f"tran {DECISION_STEP} 6n",
        "let result = v(xdut.latch_p)[length(time)-1] - v(xdut.latch_n)[length(time)-1]",
        "set outcome = $&result",
        "destroy all",
    ]


def indent(lines):
    return [f"  {line}" for line in lines]


def window_steps(low, high):
    """Bisections that shrink the window from low to high to RESOLUTION or finer."""
    if not high > low:
        raise measure.MeasureError("a search window needs its high end above its low end")
    return max(1, math.ceil(math.log2((high - low) / RESOLUTION) - 1e-9))


def search(name, low, high, centre="0"):
    """Bisection of the trip point over centre + low to centre + high, in volts; prints the window and the final bracket."""
    lines = [f"let {name}_from = {centre} + {low}", f"let {name}_to = {centre} + {high}",
             f"let low = {name}_from", f"let high = {name}_to", "let step = 0",
             f"while step < {window_steps(low, high)}", "  let middle = (low + high)/2"]
    lines += indent(decide())
    lines += ["  if $outcome > 0", "    let high = middle", "  else", "    let low = middle", "  end",
              "  let step = step + 1", "end",
              f"let {name}_low = low", f"let {name}_high = high",
              f"print {name}_from {name}_to {name}_low {name}_high"]
    return lines


def trip_mv(found, name):
    """Centre of a bisection's final bracket in mV.

    A bracket that still touches an end of its window means the trip point lies outside the window.
    """
    start, end, bottom, top = measure.need(found, f"{name}_from", f"{name}_to", f"{name}_low", f"{name}_high")
    tolerance = 1e-9
    if not start - tolerance <= bottom < top <= end + tolerance:
        raise measure.MeasureError(f"the search {name} ended outside its window")
    if top - bottom > RESOLUTION * (1 + 1e-6):
        raise measure.MeasureError(f"the search {name} ended on a bracket of {(top - bottom) * 1e6:.3g} uV")
    if bottom - start < tolerance or end - top < tolerance:
        raise measure.MeasureError(f"the trip point of {name} lies outside {start * 1e3:.4g} to {end * 1e3:.4g} mV")
    return (bottom + top) / 2 * 1e3


def trim_code(decisions):
    """Code that rtl/startup_ctrl.sv reaches from six decisions, MSB first; a high decision keeps the probe bit."""
    if len(decisions) != TRIM_BITS or any(decision not in (0, 1) for decision in decisions):
        raise measure.MeasureError(f"the trim search needs {TRIM_BITS} decisions of 0 or 1, got {decisions!r}")
    code, probe = TRIM_START, TRIM_START
    for decision in decisions:
        if not decision:
            code &= ~probe
        probe >>= 1
        code |= probe
    return code


def comparator_deck():
    lines = [
        comparator_circuit(),
        "",
        ".control",
        SAVED,
        "let half = supply/2",
        "let tenth = supply/10",
        "let settled = 0.8*supply",
        *STOPS,
        "",
        "* start-up search with both inputs at VCM",
        f"let code = {TRIM_START}",
        f"let probe = {TRIM_START}",
        f"let bit = {TRIM_BITS - 1}",
        "let middle = 0",
        "while probe >= 1",
        *indent(set_trim("code")),
        *indent(decide()),
        "  if $outcome > 0",
        "    let decision = 1",
        "  else",
        "    let decision = 0",
        "    let code = code - probe",
        "  end",
        "  echo \"decision$&bit = $&decision\"",
        "  echo \"latch$&bit = $outcome\"",
        "  let probe = floor(probe/2)",
        "  let code = code + probe",
        "  let bit = bit - 1",
        "end",
        "let final_code = code",
        "print final_code",
        "",
        "* final code with the half step, at each common mode",
        *set_trim("final_code"),
        "alter vhalf dc = $&supply",
        *search("trimmed", *TRIMMED_WINDOW),
        "let trip_trimmed = (trimmed_low + trimmed_high)/2",
        "",
        "* integration time of the trimmed comparator, 1 mV above its trip point at each common mode",
        "let t_int_ns = 0",
    ]
    for common in COMMON_MODES:
        lines += [
            f"alter vcommon dc = {common}",
            *search(f"common{round(common * 1000)}", *COMMON_WINDOW, centre="trip_trimmed"),
            "let middle = (low + high)/2 + 0.001",
            "let plus = middle/2",
            "let minus = -middle/2",
            "alter vdiff_p dc = $&plus",
            "alter vdiff_n dc = $&minus",
            "* the whole 8 ns with no stop; delete all also clears the save list",
            "delete all",
            SAVED,
            "tran 20p 8n",
            "meas tran integrate_p trig v(clkc) val=$&half rise=1 targ v(xdut.latch_p) val=$&tenth rise=1",
            "set integrate_value = $&integrate_p",
            "destroy all",
            *STOPS,
            "if $integrate_value*1e9 > t_int_ns",
            "  let t_int_ns = $integrate_value*1e9",
            "end",
        ]
    lines += [
        "alter vcommon dc = $&common_mode",
        "",
        "* final code without the half step",
        "alter vhalf dc = 0",
        *search("final", *TRIMMED_WINDOW),
        "",
        "* start code",
        *set_trim(TRIM_START),
        *search("untrimmed", *UNTRIMMED_WINDOW),
    ]
    lines += [
        "print t_int_ns",
        "delete all",
        "",
        "* noise estimate from .noise, made as in the comparator bench",
        "* the first stage is held in evaluation with both integration nodes 0.25 V below the",
        "* supply, and the input-referred noise is integrated from 100 kHz to 1/(2 t_int)",
        "alter vcommon dc = $&common_mode",
        "alter vdiff_p dc = 0",
        "alter vdiff_n dc = 0",
        "alter rtop_p = 1",
        "alter rtop_n = 1",
        "alter vclock dc = $&supply",
        "let level = supply - 0.25",
        "alter vhold dc = $&level",
        "let bandwidth = 1/(2*t_int_ns*1e-9)",
        "save all",
        "noise v(xdut.integ_p, xdut.integ_n) vdiff_p dec 20 1e5 $&bandwidth",
        "setplot noise2",
        "set noise_value = $&inoise_total",
        "setplot const",
        "let noise_est_uv = $noise_value*1e6",
        "print noise_est_uv",
        ".endc",
    ]
    return "\n".join(lines)


def comparator_figures(found):
    bits = range(TRIM_BITS - 1, -1, -1)
    decisions = measure.need(found, *(f"decision{bit}" for bit in bits))
    latches = measure.need(found, *(f"latch{bit}" for bit in bits))
    (final_code,) = measure.need(found, "final_code")
    code = trim_code(decisions)
    decisions = [int(decision) for decision in decisions]
    if code != final_code:
        raise measure.MeasureError(f"the deck ended the trim search on code {final_code:g}, its decisions give {code}")
    result = {"final_code": code}
    result |= {f"decision{bit}": decision for bit, decision in zip(bits, decisions)}
    result["decision_margin_mv"] = min(abs(value) for value in latches) * 1e3
    result["trip_trimmed_mv"] = trip_mv(found, "trimmed")
    result["trip_final_mv"] = trip_mv(found, "final")
    result["trip_untrimmed_mv"] = trip_mv(found, "untrimmed")
    result["half_step_mv"] = result["trip_trimmed_mv"] - result["trip_final_mv"]
    for common in COMMON_MODES:
        name = f"common{round(common * 1000)}"
        result[f"trip_{name}_mv"] = trip_mv(found, name)
    result["t_int_ns"], result["noise_est_uv"] = measure.need(found, "t_int_ns", "noise_est_uv")
    return result


def comparator():
    """The start-up trim search with both inputs at VCM, trip points around it, and the noise estimate."""
    text = deck.run_block("wancal blocks: comparator trim search, trip points and noise", comparator_deck(),
                          "comparator")
    return comparator_figures(measure.measures(text))


def bootstrap_deck(levels=LEVELS, array_ff=1110.0, parasitic_ff=45.0):
    fall = TRACK_START + TRACK
    lines = [
        "* ideal supplies and VCM",
        "* several switches sample at once here, so shared bond wires would couple their kicks",
        "vvdd vdd 0 {vdd}",
        "vvss vss 0 0",
        "vvcm vcm 0 {vcm}",
        "vpd pd 0 0",
        f"vclock clock 0 pulse(0 {{vdd}} {TRACK_START:.4e} 100p 100p {TRACK:.4e} 1u)",
    ]
    for index, level in enumerate(levels):
        lines += [
            "",
            f"* level {index}",
            f"xbuffer{index} cks{index} clock vdd vss sg13g2_buf_4",
            f"vin{index} in{index} 0 {level:.6g}",
            f"rin{index} in{index} pad{index} 1k",
            f"cpad{index} pad{index} 0 1p",
            f"xswitch{index} pad{index} top{index} cks{index} pd vdd vss wancal_bootstrap",
            hold_nodesets(f"xswitch{index}"),
            f"carray{index} top{index} vcm {array_ff:.6g}f",
            f"cpar{index} top{index} 0 {parasitic_ff:.6g}f",
            f".ic v(top{index})={{vcm}}",
        ]
    lines += [
        "",
        ".csparam supply={vdd}",
        ".control",
        "save " + " ".join(f"cks{index} top{index}" for index in range(len(levels))),
        "let half = supply/2",
        f"tran {SAMPLING_STEP} {fall + HOLD + 5e-9:.4e}",
    ]
    for index, level in enumerate(levels):
        lines += [
            f"meas tran edge{index} when v(cks{index})=$&half fall=1",
            f"let held_at = edge{index} + {HOLD:g}",
            f"meas tran held{index} find v(top{index}) at=$&held_at",
            f"let level{index}_v = {level:.6g}",
            f"print edge{index} held{index} level{index}_v",
        ]
    lines.append(".endc")
    return "\n".join(lines)


def sampling_errors(found, levels=LEVELS):
    """Held top-plate voltage less the input at each level, in mV, with the levels in V.

    Every falling edge must come after the track phase, or the switch held before it had settled.
    """
    result = {}
    for index, level in enumerate(levels):
        edge, held, printed = measure.need(found, f"edge{index}", f"held{index}", f"level{index}_v")
        if not math.isclose(printed, level, abs_tol=1e-9):
            raise measure.MeasureError(f"level {index} was simulated at {printed:g} V, not {level:g} V")
        if not TRACK_START + TRACK < edge < TRACK_START + TRACK + 5e-9:
            raise measure.MeasureError(f"CKS of level {index} fell at {edge * 1e9:.4g} ns, outside the end of tracking")
        result[f"level{index}_v"] = level
        result[f"error{index}_mv"] = (held - level) * 1e3
    return result


def bootstrap(array_ff=1110.0, parasitic_ff=45.0):
    """The voltage that each sampling switch holds 20 ns after CKS falls, less its DC input."""
    body = bootstrap_deck(LEVELS, array_ff, parasitic_ff)
    text = deck.run_block("wancal blocks: sampling error of the bootstrapped switch", body, "bootstrap")
    return sampling_errors(measure.measures(text))


def measure_all():
    """Every parameter of the model, simulated at this run's corner and sample."""
    found = array()
    # the switch samples onto the top plate that the array deck measured
    found |= bootstrap(found["c_top_ff"] - found["cp_ff"], found["cp_ff"])
    return found | comparator()


def main():
    try:
        found = measure_all()
    except (deck.SimulationError, measure.MeasureError) as error:
        sys.exit(f"blocks: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.10g}")


if __name__ == "__main__":
    main()
