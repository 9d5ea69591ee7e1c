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

The array, the comparator and the sampling switch are drawn. Unless a row names another run,
every figure comes from the CI run of commit c2b94c2 (`.ci/run` on a clean clone with an empty
HOME, started 2026-12-25 22:42 UTC, 8 cores), called "CI run" below, which ran the whole
converter with all three cells extracted at the default tolerance. That CI run failed: four
whole-converter runs (convert at tt and ff, wake at ff samples 1 and 3) stopped with "timestep
too small" in the diodes of the switch's isolbox. The whole-converter decks now run at reltol
1e-4 at tt and ff (design notes, "Whole converter with the extracted switch"), and the rows of those four runs
come from `signoff sim` runs of this session on the final tree, named "final sim" below. No CI
run of the final commit was completed in this session. A figure's source is one of:

- **extracted cells**: the whole converter, with both arrays, the comparator and the sampling
  switches simulated from their drawn layouts' capacitance-only extraction (the switch's netlist
  is Magic's with its isolbox put back in) and the other blocks from their schematics;
- **extracted array**, **extracted comparator**, **extracted switch**: a drawn cell's own
  configuration, on its extracted netlist;
- **schematic**: a block bench on the block's schematic;
- **model**: the converter's Python model (`wancal/model.py`), whose parameters the bench `model`
  simulates at the same corner and mismatch sample on the extracted cells.

Rows not met stand in `signoff/pending`. `doc/datasheet.rst` gives every row at every corner.

| row | limit | result | margin | where | source |
|---|---|---|---|---|---|
| function_typical: code error from the best-fit line | at most 1 LSB | 0.08 LSB (codes 25, 344, 668, 987) | 0.92 LSB | tt | extracted cells, final sim |
| function_corners | at most 2 LSB | 0.32 (ss_hot, codes 27, 345, 668, 985), 0.32 (ss_cold), 0.08 (tt, final sim); ff not finished in the final sim | 1.68 LSB | four corners | extracted cells |
| conversion_time | at most 400 ns | 194.6 ns (ss_hot), 197.0 ns (ss_cold) | 203 ns | slow corners | extracted cells |
| power, VDD pin at 2 MS/s | at most 60 uW | 46.5 uW | 13.5 uW | tt | extracted cells, final sim |
| reference_charge (project row) | at most 1.0 pC | 1.445 pC (ss_hot 1.443, 4 MS/s at tt 1.424); not met, pending | -0.45 pC | tt | extracted cells |
| powerdown_current | at most 2 uA | 0.708 uA, with the controller's gate-level netlist on VDDL | 1.29 uA | ff, 85 C | extracted cells |
| sampling_gate_off (project row) | at most 100 mV | 0.54 mV gate to input, n side | 99 mV | ff, 85 C | extracted cells |
| offset_trimmed, wake bench | within +-2 LSB | CI run: -1 LSB (tt sample 1), +1 (tt sample 2, ss_hot sample 3), 0 in the others; final sim: 0, 0, 0 at ff, -1 to 0 at tt, 0 to +1 at ss_cold | 1 LSB | 4 corners x 3 mismatch samples | extracted cells |
| wake_time, worst-phase bound | at most 2000 ns | 1109 ns (ss_cold sample 1); final sim: 836 to 1018 ns at ff, 871 to 1008 ns at tt, 954 to 1110 ns at ss_cold | 891 ns | 4 corners x 3 samples | extracted cells |
| overrange_high / overrange_low (project rows) | 1023 / 0 | 1023 at +1.05 V / 0 at -1.05 V, one run a side | | tt, ff | extracted cells |
| overrange_recovery (project row) | at most 1 LSB | 0 LSB on each side (668 before and after at tt, 669 at ff) | 1 LSB | tt, ff | extracted cells |
| speed_4msps (stretch row) | at most 1 LSB | 0.08 LSB at 4 MS/s (codes 25, 344, 668, 987) | 0.92 LSB | tt | extracted cells |
| trim_range_low / trim_range_high | -50 / +50 mV | -53.0 / +52.0 mV | 3.0 / 2.0 mV | ff (narrowest) | extracted comparator |
| trim_step (project row) | at most 2.4 mV | 2.35 mV | 0.05 mV | ss_hot (largest) | extracted comparator |
| trim_step_mismatch (project row) | at most 2.4 mV | 2.96 mV at ss_hot sample 1, not met, out of reach after three attempts; 2.63 mV at ss_hot sample 2 and ss_cold sample 1 also over | -0.56 mV | 4 corners x 3 samples | extracted comparator |
| trim_monotonic (project row) | monotonic | monotonic at every corner | | 4 corners | extracted comparator |
| tracking (switch configuration) | at most 0.5 LSB | 0.042 LSB | 0.46 LSB | ff (largest of four corners) | extracted switch |
| logic_supply_settled (project row) | at least 95% | 100.2% of VDD when RSTN releases | 5.2% | ss_cold | schematic |
| logic_supply_droop (project row) | at most 60 mV | 37.8 mV in one conversion | 22.2 mV | tt | schematic |
| weight_error (array configuration) | at most 0.25 LSB | 0.061 LSB | 0.19 LSB | ff (largest of tt, ss_cold, ff) | extracted array |
| DRC, LVS of `wancal_array` and `wancal_comparator` | no violation | no violation | | | drawn cells |
| DRC and pex of `wancal_bootstrap` | no violation, netlist held to the schematic | no violation; LVS does not run (signoff reads no isolbox in a schematic), pending with a `tool:` reason | | | drawn switch |
| latchup_tie_distance, wide_metal_space (array and comparator, `wancal.rules`) | 0 | 0 areas, 0 pairs in each | | | drawn cells |
| ctrl_bench, ctrl_reset | 0 failures, 0 unknown outputs | 0, 0 | | RTL in Icarus | |
| dnl_high / dnl_low | within +-0.7 LSB | +0.03 / -0.41 LSB | 0.29 LSB | ss_hot, ss_cold x 5 mismatch samples | model |
| missing_codes | 0 | 0 in all ten runs | | ss_hot, ss_cold x 5 samples | model |
| sndr (stretch row) | at least 58 dB | 59.24 dB (ss_hot sample 5) to 60.63 dB, tone at -1 dBFS, comparator noise an estimate from .noise | 1.2 dB | ss_hot, ss_cold x 5 samples | model |
| model_agreement | at most 1 LSB | 0 at ss_hot and at 4 MS/s; 1 at ss_cold (code 28 against 27); 0 at tt (final sim); ff not finished in the final sim | 0 LSB | four corners | model against extracted cells |
| ctrl_setup_slack / ctrl_hold_slack | at least 0 | 0.149 ns (slow Liberty) / 0.134 ns (fast Liberty), 5% derate | | kit's stock OpenROAD flow | routed controller |
| ctrl_route | 0 | 0 detailed-route violations | | | routed controller |

The planted faults of every configuration were caught in the CI run: the trim fault with the
comparator's layout rebuilt, the array's model fault and the logic fault in the models
configuration, the comparator's dummy fingers on their device (LVS), the array's unit on the next
bit line (LVS) and the switch's wells drawn too close (DRC).

### Drawn cells

| cell | size | area (um2) | wiring from extraction | configuration |
|---|---|---|---|---|
| `wancal_array` (two in the core) | 103.9 by 75.8 um | 7,876 (LVS) | 2,487 fF | SIGNOFF PASS |
| `wancal_comparator` | 44.7 by 81.2 um | 3,628 (LVS) | 453 fF | SIGNOFF PASS |
| `wancal_bootstrap` (two in the core) | 34.4 by 39.7 um | 1,365 | 120 fF | SIGNOFF OPEN (lvs, tool) |

The array was redrawn with its switch slices under the units. Against the goals of one extracted
array at tt:

| figure | first drawing | redrawn | goal | run |
|---|---|---|---|---|
| reference charge per conversion, both arrays | 2.06 pC | 1.445 pC | at most 0.85 pC | CI run, convert at ss_hot; 1.424 pC at 4 MS/s at tt |
| area | 21,547 um2 | 7,876 um2 | at most 10,000 um2 | CI run, LVS |
| top-plate parasitic | 4.36% | 2.62% | at most 3.5% | array bench at tt (design notes) |
| weight_error | 0.016 LSB | 0.050 LSB | at most 0.25 LSB | CI run, tt |

The charge goal is missed because neighbouring Metal5 plates of different groups face each other
(186 fF between bit lines 7 and 8 alone), and the project row on it stands in `signoff/pending`
(design notes, "Drawn array: plates of different bit lines face each other"). The comparator's
load was narrowed from 7.1 to 5.1 um so that its drawn wiring keeps the trim gain, and its latch
nodes carry about 9 fF, which slows a decision by about 1.4 ns at the slow corners: the
conversion time at ss_cold rose from 169 to 197 ns. On the drawn comparator the trimmed trip
point moves by up to 2.8 mV across the input common-mode range in one mismatch sample (design
review). The switch's kick capacitor is 12 um, because 9 um did not flip its latch against the
drawn wiring at ss_cold.

Outside CI, `make wake-gates` ran the wake bench with the routed gate-level controller on VDDL in
place of d_cosim at ss_cold and ff (schematic comparator and switch, first drawing of the array):
the trim code (31) and the code (512) equal those of d_cosim, and READY came within 0.7 ns of it
(design notes, "Gate-level controller in the wake bench"). `make overrun` was not run with the
drawn comparator: the sweep of the design notes ("Overrun sweep") ran with the schematic blocks,
the first drawing of the array and the comparator's latch tail at 0.13 um. `make crossings`
records each block at the crossings of the ranges in `doc/crossings.rst`, on the schematic
comparator and switch; it was not run on the drawn cells.

### Cost of CI

CPU minutes of each ngspice run of the CI run of c2b94c2, read from `/proc` every 20 s, at the
default tolerance. signoff is given three runs a core, and the four configurations run side by
side. A decision is one comparison of the comparator in the whole converter: a wake run makes 2
warm-up decisions, 6 of the trim search and 10 of one conversion; a convert run makes the same 8
and then 10 for each of four inputs, an over-range run 10 for each of three.

| bench | runs in CI | decisions a run | minutes of CPU a run |
|---|---|---|---|
| wake | 12 (4 corners x 3 samples) | 18 | 7.6 to 8.6 |
| convert, with the model's block decks | 4 corners | 48 | 23.4 (ss_hot), 24.8 (ss_cold) |
| convert at 4 MS/s | 1 | 48 | 18.7 |
| overrange, xtrtol 4 | 4 (tt, ff, one a side) | 38 | 21.6 to 22.2 |
| powerdown | 1 | 0 | 1.6 |
| sar | 2 (tt, ss_cold) | 10 | 2.3, 8.1 |
| comparator, extracted | 16 in the models configuration, 4 in its own, 4 in the trim fault | | 2.9 to 3.7 |
| model | 10, and 10 in the array's model fault | | 0.3 |
| array (configuration `wancal_array`) | 3 | | 4.8 to 5.2 |
| bootstrap (configuration `wancal_bootstrap`) | 4 | | 0.3 |

The CI run used 372 minutes of ngspice CPU, with four whole-converter runs cut short by their
stop, and took 54.9 minutes from the clone to its exit. The drawn comparator made each comparator
run about a third dearer (2.0 to 2.8 minutes on the schematic) and added its own configuration's
runs. The wake, convert and over-range decks now run at reltol 1e-4 at tt and ff, which took 2.2
times the CPU of a wake at ff (design notes, "Whole converter with the extracted switch"). By that
count CI needs some 650 minutes of CPU, about 80 to 90 minutes on 8 cores: over the 60-minute
limit and 50 to 60 minutes over the 30-minute aim, and not yet measured. Bringing it back needs the cause of the stops in the
isolbox, so that the decks return to the default tolerance, and then a cheaper decision.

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
| `make wake-gates` | wake at `CORNER` with the controller's routed gate-level netlist on VDDL in place of d_cosim |
| `make supply` | the SAR logic behind its supply switch at tt, ss_cold and ff: inrush, VDDL at reset release and droop |
| `make overrun` | CLK stepped through the end of the tenth decision at tt and ss_cold, outside CI (results in `doc/design_notes.rst`) |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI (results in `doc/crossings.rst`) |
| `make signoff` | every row of `signoff/wancal.toml` at every corner |
| `make layout` | the GDS of the array, the comparator and the sampling switch in `build/gds/`, and the switch's extracted netlist with its isolbox |
| `make plots` | the datasheet's plots in `doc/`, each from its own `signoff sim` run (`PLOTS=trim` makes one) |
| `make datasheet-table RUN=... SIGNOFF_OUT=...` | the datasheet's table of electrical characteristics from a run's `values.csv` files |

`.ci/run` installs the Python packages of `requirements.txt`, builds the controller model, the
controller's routed netlist (the kit's stock OpenROAD flow), the generated netlists and the three
drawn cells' layouts, runs the tests and then `signoff run` on the four configurations in
`signoff/` side by side: `wancal.toml` (the converter), and `wancal_array.toml`,
`wancal_comparator.toml` and `wancal_bootstrap.toml` (each drawn cell: DRC, LVS, extraction, its
own rows and its planted layout fault). It took 54.9 minutes on 8 cores in the failed CI run of
c2b94c2, before the whole-converter decks moved to reltol 1e-4 at tt and ff (see "Cost of CI").

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and the levels `wancal_core` and `wancal` |
| `rtl/` | the start-up controller in SystemVerilog, its d_cosim wrapper and the SAR logic's cells |
| `flow/` | the controller's configuration and constraints for the kit's stock OpenROAD flow |
| `benches/` | ngspice decks, one a bench, and the configurations of the crossings and the overrun sweep |
| `wancal/` | the converter's model, its block simulations, measurement code, the placement scorer, the layout rule measurements and the command benches |
| `scripts/` | generators of the regular netlists, the layout scripts of the drawn cells, the switch's extraction and the sweep drivers |
| `signoff/` | the four sign-off configurations, the locked limits and the pending list |
| `tests/` | tests of the Python code, the controller's and the SAR logic's benches, and the planted faults |
| `doc/` | datasheet, design review, design notes, crossings, the records of the trim step's attempts and the plots |
