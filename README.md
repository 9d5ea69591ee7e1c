# Wancal

Wancal is a 10-bit, 2 MS/s fully differential asynchronous SAR ADC hard macro on IHP SG13G2,
built from sg13_lv devices at 1.2 V. It digitises the laser-bias, received-power and
temperature-sense voltages of an optical transceiver's monitor in short bursts and sleeps in
between. Each time EN rises it trims its own comparator offset, and then delivers valid codes
within 2 us.

```
           VREFP  VCM  VREFN             IBIAS          EN    CLK
             |     |     |                 |             |     |
INP -[boot P]+-TOPP-[CDAC P: 512 units, bottom-plate switches]  |     |
             |     \               [bias]-NBIAS-[delay]     |     |
             |      [comparator + 6-bit trim]-OUTP/OUTN-[SAR logic]--D[9:0], DONE, READY
             |     /      ^ TRIM[5:0]      ^ CLKC        |  gate drives to both CDACs
INN -[boot N]+-TOPN-[CDAC N: 512 units, bottom-plate switches]   CKS, CALSH, PD
                                              STROBE, CMPQ |  ^ CAL, READY, TRIM
                                                      [startup_ctrl]
```

## Results

Unless a row names another run, every figure comes from the CI run of commit f451c6f (`.ci/run`
on a clean clone with an empty HOME, started 2026-12-25 14:33 UTC, 8 cores), called "CI run"
below. Its source is one of:

- **extracted array**: the whole converter, with both arrays simulated from the drawn layout's
  capacitance-only extraction (`signoff/wancal.toml` lists the layout of `wancal_array`) and the
  other blocks from their schematics;
- **schematic**: a block bench on the block's schematic;
- **model**: the converter's Python model (`wancal/model.py`), whose parameters the bench `model`
  simulates at the same corner and mismatch sample (the array's weights on the extracted arrays,
  the comparator and the sampling switch on their schematics).

Rows not met stand in `signoff/pending`. `doc/datasheet.rst` gives every row at every corner.

| row | limit | result | margin | where | source |
|---|---|---|---|---|---|
| function_typical: code error from the best-fit line | at most 1 LSB | 0.32 LSB (codes 26, 344, 668, 987) | 0.68 LSB | tt | extracted array |
| function_corners | at most 2 LSB | 0.48 (ss_hot), 0.22 (ss_cold), 0.21 (ff), 0.32 (tt) LSB | 1.52 LSB | four corners | extracted array |
| conversion_time | at most 400 ns | 165.7 ns (ss_hot), 169.1 ns (ss_cold) | 231 ns | slow corners | extracted array |
| power, VDD pin at 2 MS/s | at most 60 uW | 40.7 uW; 58.2 uW at ff, 30.7 uW at ss_hot and 29.8 uW at ss_cold, where no limit applies | 19.3 uW | tt | extracted array |
| powerdown_current | at most 2 uA | 0.709 uA, with the controller's gate-level netlist on VDDL; VREFP 0.16 nA, VCM 3.7 nA, VREFN -13.6 nA | 1.29 uA (65%) | ff, 85 C | extracted array |
| sampling_gate_off (project row) | at most 100 mV | 0.58 mV gate to input, n side; the p side is held 999 mV below its input | 99 mV | ff, 85 C | extracted array |
| offset_trimmed, wake bench | within +-2 LSB | -1 LSB (1 run), 0 (10 runs), +1 (1 run); codes 511 to 513 for an input of +0.5 LSB | 1 LSB | 4 corners x 3 mismatch samples | extracted array |
| wake_time, worst-phase bound | at most 2000 ns | 1035 ns (ss_cold sample 1); READY 123 to 238 ns after EN | 965 ns | 4 corners x 3 samples | extracted array |
| overrange_high / overrange_low (project rows) | 1023 / 0 | 1023 at +1.05 V / 0 at -1.05 V, one run a side | | tt, ff | extracted array |
| overrange_recovery (project row) | at most 1 LSB | 0 LSB on each side (668 just before and just after at tt, 669 at ff) | 1 LSB | tt, ff | extracted array |
| speed_4msps (stretch row) | at most 1 LSB | 0.32 LSB at 4 MS/s | 0.68 LSB | tt | extracted array |
| trim_range_low / trim_range_high | -50 / +50 mV | -52.7 / +51.2 mV | 2.7 / 1.2 mV | ff (narrowest) | schematic |
| trim_step (project row) | at most 2.4 mV | 2.35 mV | 0.05 mV | ss_hot (largest) | schematic |
| trim_step_mismatch (project row) | at most 2.4 mV | 3.10 mV at ss_hot sample 2, not met; 2.63 mV (ss_hot sample 3) and 2.54 mV (tt sample 2) also over | -0.70 mV | 4 corners x 3 samples | schematic |
| trim_monotonic (project row) | monotonic | monotonic at every corner | | 4 corners | schematic |
| logic_supply_settled (project row) | at least 95% | 100.2% of VDD when RSTN releases | 5.2% | ss_cold | schematic |
| logic_supply_droop (project row) | at most 60 mV | 37.8 mV in one conversion | 22.2 mV | tt | schematic |
| weight_error (array configuration) | at most 0.25 LSB | 0.016 LSB | 0.23 LSB | ss_cold (largest of tt, ss_cold, ff) | extracted array |
| DRC, LVS of `wancal_array` | no violation | no violation; 792 devices and 34 ports match | | | drawn array |
| latchup_tie_distance, wide_metal_space (array, `wancal.rules`) | 0 | 0 areas, 0 pairs | | | drawn array |
| ctrl_bench, ctrl_reset | 0 failures, 0 unknown outputs | 0, 0 | | RTL in Icarus | |
| dnl_high / dnl_low | within +-0.7 LSB | +0.17 / -0.22 LSB | 0.48 LSB | ss_hot, ss_cold x 5 mismatch samples | model |
| missing_codes | 0 | 0 in all ten runs | | ss_hot, ss_cold x 5 samples | model |
| sndr (stretch row) | at least 58 dB | 59.51 dB (ss_hot sample 4) to 60.33 dB, tone at -1 dBFS, comparator noise an estimate from .noise | 1.5 dB | ss_hot, ss_cold x 5 samples | model |
| model_agreement | at most 1 LSB | 0 at tt, ss_hot and ff; 1 at ss_cold (code 667 against 668) | 0 LSB | four corners | model against extracted array |
| ctrl_setup_slack / ctrl_hold_slack | at least 0 | 0.149 ns (slow Liberty) / 0.134 ns (fast Liberty), 5% derate | | kit's stock OpenROAD flow | routed controller |
| ctrl_route | 0 | 0 detailed-route violations | | | routed controller |

The drawn array measures 21,547 um2 (LVS), and its extraction adds 3,217 fF of wiring
capacitance to each array. With the extracted arrays the converter's gain is about 1.055 (codes
26 and 987 for inputs of -460.5 and +450.5 LSB at tt), against about 1.04 on the schematic arrays
of the first landing, and each conversion draws 2.06 pC from VREFP at tt (0.56 pC on the
schematic arrays). The top-plate parasitic scales every DAC step by C / (C + Cp) while the
sampled input is not scaled, so the input range that reaches code 0 or 1023 is about 5% smaller
than 2 VREF; the function rows judge the distance from the best-fit line.

The trim now ends on both sides of the null: over the twelve wake runs the offset read -1 (1
run), 0 (10 runs) and +1 LSB (1 run), with the trimmed comparator's residue between -1.05 and
+2.93 mV (CI run, extracted array). Wake with READY placed just after a rising edge of CLK (`make wake-worst`, tt, schematic
arrays, first landing): READY came 4.9 ns after a rising edge of CLK and the first valid code
870.6 ns after EN, within the worst-phase bound of 878.5 ns that the plain run printed.

Outside CI, `make overrun` (2026-12-25, schematic blocks with the extracted arrays) stepped the
rising edge of CLK by 0.1 ns from 0.5 ns before to 0.5 ns after the tenth decision's grant at tt
and ss_cold: each of the 11 steps at each corner gave either a DONE with the right code or no DONE
with D unchanged (design notes, "Overrun sweep"). That sweep ran with the comparator's latch tail
at 0.13 um and was not run again after the tail was lengthened. `make crossings` records each block at the
crossings of the ranges in `doc/crossings.rst`. The SAR logic bench now completes at slow_cold
from unpowered supplies. With its latch tail at 0.18 um the comparator meets its noise budget at
every crossing: 0.29 mV rms at fast_hot_low against 0.35 mV (schematic, design notes, "Comparator
noise at the fast crossings").

### Cost of CI

CPU seconds of each ngspice run of the CI run, read from `/proc` every 20 s. signoff is given
three runs a core, so some 24 runs share the 8 cores at the start. A decision is one comparison of
the comparator in the whole converter: a wake run makes 2 warm-up decisions, 6 of the trim search
and 10 of one conversion; a convert run makes the same 8 and then 10 for each of four inputs, an
over-range run 10 for each of three.

| bench | runs in CI | decisions a run | simulated time a run | minutes of CPU a run |
|---|---|---|---|---|
| wake | 12 (4 corners x 3 samples) | 18 | 0.61 to 0.70 us (ends 3.5 ns after DONE) | 7.0 to 7.8 |
| convert, with the model's block decks | 4 corners | 48 | 2.14 to 2.17 us | 22.2 to 23.2 |
| convert at 4 MS/s | 1 | 48 | 1.35 us | 17.8 |
| overrange, xtrtol 4 | 4 (tt, ff, one a side) | 38 | 1.65 us | 20.0 to 20.9 |
| powerdown | 1 | 0 | 1.0 us | 2.0 |
| sar (logic with stand-ins for the analog blocks) | 2 (tt, ss_cold) | 10 | 0.34 us | 2.5, 9.9 |
| comparator | 4 corners + 12 mismatch samples + 4 in the planted fault | | up to 6 ns a search transient, many transients | 2.0 to 2.8; 1.5 to 1.9 in the fault |
| model (three block decks, then the model) | 2 slow corners x 5 samples + 10 in the planted fault | | | about 0.6 (about 25 s each at ss_cold, two run alone) |
| flow (OpenROAD, not ngspice) | 1, and once in `make build` | | | about 0.8 each |
| array (configuration `wancal_array`) | 3 (tt, ss_cold, ff) | | 0.77 us | 5.0 to 5.2 |

That is about 21,100 s of ngspice CPU, 44 minutes on 8 cores with no core idle (the sampling
every 20 s misses part of the short model decks). The CI run took 50.8 minutes from the clone to
its last line (make with the OpenROAD flow, the tests, both configurations side by side), under
the 60-minute limit by 9.2 minutes and 20.8 minutes over the 30-minute aim. Its spec group took
47.5 minutes, and the planted faults 2.2 minutes after it. The CI run of 58ec342, which changed
only documents, comments and the reason text of `signoff/pending`, took 55.2 minutes (spec group
51.6, faults 2.6) with the same value for every row and 1.6% more user CPU (374 against 368
minutes), so the difference lies in the cores the machine gave the run, not in the work. The CI run of bf3fa78, the same
project with signoff given one run a core, took 55.2 minutes: there the over-range runs started
only 21 to 26 minutes in, after the locked rows' runs, and the trim fault's four comparator runs
went two at a time (6.2 minutes of faults). The CI run of f2c3cfe, before that, took 56.5 minutes
by this measure and 62.9 minutes timed from outside, from the clone to the exit. The
whole-converter runs carry most of the CPU; reaching the aim needs the cost of a decision, about
30 s of CPU in a loaded machine, to fall by about half (design notes, "CI over its time with the
drawn array" and "CI with three runs a core").


## Use

The project needs the sign-off command `signoff`, ngspice with XSPICE and d_cosim, Icarus
Verilog and the IHP SG13G2 PDK under `PDK_ROOT`. Only a run whose last line reads
`SIGNOFF PASS` is signed off. Rows that are not met yet stand in `signoff/pending` with their
reasons, and `signoff run` then ends with `SIGNOFF OPEN`.

| command | what it does |
|---|---|
| `make deps` | installs the Python packages of `requirements.txt` (`make test` runs it first) |
| `make test` | the tests of the measurement code, the placement scorer, the rule measurements, the controller and the SAR logic |
| `make convert` | the whole converter wakes, trims and converts four DC inputs at `CORNER` (tt by default), and prints the codes |
| `make model` | the model bench at `CORNER` over five mismatch samples: block simulations, then DNL, INL, missing codes and SNDR |
| `make flow` | the controller through the kit's stock OpenROAD flow: setup and hold slack and route violations |
| `make wake` | the wake bench at `CORNER`, no mismatch |
| `make wake-worst` | wake at `CORNER` with READY placed just after a rising edge of CLK |
| `make supply` | the SAR logic behind its supply switch at tt, ss_cold and ff: inrush, VDDL at reset release and droop |
| `make overrun` | CLK stepped through the end of the tenth decision at tt and ss_cold, outside CI (results in `doc/design_notes.rst`) |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI (results in `doc/crossings.rst`) |
| `make signoff` | every row of `signoff/wancal.toml` at every corner |
| `make layout` | the drawn array's GDS, `build/gds/wancal_array.gds` |
| `make plots` | the datasheet's plots in `doc/`, each from its own `signoff sim` run (`PLOTS=trim` makes one) |
| `make datasheet-table RUN=... SIGNOFF_OUT=...` | the datasheet's table of electrical characteristics from a run's `values.csv` files |

`.ci/run` installs the Python packages of `requirements.txt`, builds the controller model, the controller's routed netlist (the kit's stock OpenROAD flow), the
generated netlists and the array's layout, runs the tests and then `signoff run` on both
configurations in `signoff/` side by side: `wancal.toml` (the converter) and `wancal_array.toml`
(the drawn array: DRC, LVS, extraction, weight error and the project's rule measurements). It
took 50.8 minutes on 8 cores in the CI run of f451c6f, and 55.2 minutes in that of 58ec342.

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and the levels `wancal_core` and `wancal` |
| `rtl/` | the start-up controller in SystemVerilog, its d_cosim wrapper and the SAR logic's cells |
| `flow/` | the controller's configuration and constraints for the kit's stock OpenROAD flow |
| `benches/` | ngspice decks, one a bench, and the configurations of the crossings and the overrun sweep |
| `wancal/` | the converter's model, its block simulations, measurement code, the placement scorer, the layout rule measurements and the command benches |
| `scripts/` | generators of the regular netlists, the array's layout script and the sweep drivers |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the Python code, the controller's and the SAR logic's benches, and the planted faults |
| `doc/` | datasheet, design review, design notes, crossings and the plots |
