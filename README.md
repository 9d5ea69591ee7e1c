# Wancal

Wancal is a 10-bit, 2 MS/s fully differential asynchronous SAR ADC hard macro on IHP SG13G2,
built from sg13_lv devices at 1.2 V. It digitises the laser-bias, received-power and
temperature-sense voltages of an optical transceiver's monitor in short bursts and sleeps in
between. Each time EN rises it trims its own comparator offset, and then delivers valid codes
within 2 us. EN must stay low until VDD is within 1.08 to 1.32 V. A wake that starts while VDD
ramps up searches the trim at a low supply and keeps a wrong trim code, far beyond the +-2 LSB
offset, until EN falls and rises again.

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
every figure comes from the CI run of commit e1039fd (`.ci/run` on a clean clone with an empty
HOME, started 2026-12-26 11:21 UTC, 8 cores), called "CI run" below. It ran every row of the four
configurations with all three cells extracted and passed, in 57.4 minutes (see "Cost of CI"). The
CI run of commit 4e5c3df (clean clone, empty HOME, started 2026-12-27 08:10 UTC), on a machine where
ngspice takes some 1.7 times the CPU, gave the same value in every row and passed in 98.3 minutes,
over the 60 allowed; `doc/datasheet_table.rst` is typed from it. The
whole-converter decks take at most 50 ps a step at ff and 100 ps elsewhere, at Newton's abstol of
100 pA and xtrtol 10, and a run that stops with "timestep too small" is run again with the
trapezoidal rule (design notes, "Whole converter: runs that stop at one point" and "Cost of the
whole-converter runs"). In the CI run only the over-range run at tt was run again. A figure's source is one of:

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
| function_typical: code error from the best-fit line | at most 1 LSB | 0.074 LSB (codes 28, 345, 667, 984) | 0.93 LSB | tt | extracted cells |
| function_corners | at most 2 LSB | 0.22 LSB (ff, codes 26, 344, 668, 986); 0.069 at ss_hot and ss_cold, 0.074 at tt | 1.78 LSB | four corners | extracted cells |
| conversion_time | at most 400 ns | 194.8 ns (ss_hot), 197.8 ns (ss_cold) | 202 ns | slow corners | extracted cells |
| power, VDD pin at 2 MS/s | at most 60 uW | 47.3 uW | 12.7 uW | tt | extracted cells |
| reference_charge (project row) | at most 1.0 pC | 0.925 pC (0.905 at ff, 0.950 at ss_cold, 0.926 at 4 MS/s) | 0.075 pC | tt | extracted cells |
| powerdown_current | at most 2 uA | 0.709 uA, with the controller's gate-level netlist on VDDL | 1.29 uA | ff, 85 C | extracted cells |
| sampling_gate_off (project row) | at most 100 mV | 0.54 mV gate to input, n side | 99 mV | ff, 85 C | extracted cells |
| offset_trimmed, wake bench | within +-2 LSB | -1 LSB (tt sample 3), 0 in the other eleven runs | 1 LSB | 4 corners x 3 mismatch samples, input common mode 0.5 V | extracted cells |
| wake_time, worst-phase bound | at most 2000 ns | 1110 ns (ss_cold sample 1); 836 to 1018 ns at ff, 870 to 1007 ns at tt | 890 ns | 4 corners x 3 samples | extracted cells |
| overrange_high / overrange_low (project rows) | 1023 / 0 | 1023 at +1.05 V and 0 at -1.05 V, both sides in one run | | tt, ff | extracted cells |
| overrange_recovery (project row) | at most 1 LSB | 1 LSB at ff (668, then 667 after +1.05 V, then 668 after -1.05 V); 0 at tt (667 each time) | 0 LSB | tt, ff | extracted cells |
| speed_4msps (stretch row) | at most 1 LSB | 0.074 LSB at 4 MS/s (codes 28, 345, 667, 984) | 0.93 LSB | tt | extracted cells |
| trim_range_low / trim_range_high | -50 / +50 mV | -53.0 / +52.0 mV | 3.0 / 2.0 mV | ff (narrowest) | extracted comparator |
| trim_step (project row) | at most 2.4 mV | 2.35 mV | 0.05 mV | ss_hot (largest) | extracted comparator |
| trim_step_mismatch (project row) | at most 2.4 mV | 2.96 mV at ss_hot sample 1, not met, out of reach after three attempts; 2.63 mV at ss_hot sample 2 and ss_cold sample 1 also over | -0.56 mV | 4 corners x 3 samples | extracted comparator |
| trim_monotonic (project row) | monotonic | monotonic at every corner | | 4 corners | extracted comparator |
| tracking (switch configuration) | at most 0.5 LSB | 0.042 LSB | 0.46 LSB | ff (largest of four corners) | extracted switch |
| logic_supply_settled (project row) | at least 95% | 100.2% of VDD when RSTN releases | 5.2% | ss_cold | schematic |
| logic_supply_droop (project row) | at most 60 mV | 37.8 mV in one conversion | 22.2 mV | tt | schematic |
| weight_error (array configuration) | at most 0.25 LSB | 0.133 LSB | 0.12 LSB | ff (0.110 at tt, 0.083 at ss_cold) | extracted array |
| DRC, LVS of `wancal_array` and `wancal_comparator` | no violation | no violation | | | drawn cells |
| DRC and pex of `wancal_bootstrap` | no violation, netlist held to the schematic | no violation; LVS does not run (signoff reads no isolbox in a schematic), pending with a `tool:` reason | | | drawn switch |
| latchup_tie_distance, wide_metal_space (array and comparator, `wancal.rules`) | 0 | 0 areas, 0 pairs in each | | | drawn cells |
| ctrl_bench, ctrl_reset | 0 failures, 0 unknown outputs | 0, 0 | | RTL in Icarus | |
| dnl_high / dnl_low | within +-0.7 LSB | +0.16 / -0.36 LSB | 0.34 LSB | ss_hot, ss_cold x 5 mismatch samples | model |
| missing_codes | 0 | 0 in all ten runs | | ss_hot, ss_cold x 5 samples | model |
| sndr (stretch row) | at least 58 dB | 59.54 dB (ss_hot sample 5) to 60.55 dB, tone at -1 dBFS, comparator noise an estimate from .noise | 1.5 dB | ss_hot, ss_cold x 5 samples | model |
| model_agreement | at most 1 LSB | 0 at tt and at 4 MS/s; 1 at ss_hot, ss_cold (code 983 against 982) and ff (668 against 667) | 0 LSB | four corners | model against extracted cells |
| ctrl_setup_slack / ctrl_hold_slack | at least 0 | 0.149 ns (slow Liberty) / 0.134 ns (fast Liberty), 5% derate | | kit's stock OpenROAD flow | routed controller |
| ctrl_route | 0 | 0 detailed-route violations | | | routed controller |

The planted faults of every configuration were caught in the CI run: the array's model fault and
the logic fault in the models configuration, the trim fault (with the comparator's layout
rebuilt, by the project row trim_monotonic) and the comparator's dummy fingers on their device
(LVS) in the comparator's configuration, the array's unit on the next bit line (LVS) and the
switch's wells drawn too close (DRC).

### Drawn cells

| cell | size | area (um2) | wiring from extraction | configuration |
|---|---|---|---|---|
| `wancal_array` (two in the core) | 103.9 by 75.8 um | 7,876 (LVS) | 1,842 fF | SIGNOFF PASS |
| `wancal_comparator` | 44.7 by 81.2 um | 3,628 (LVS) | 453 fF | SIGNOFF PASS |
| `wancal_bootstrap` (two in the core) | 34.4 by 39.7 um | 1,365 | 120 fF | SIGNOFF OPEN (lvs, tool) |

The array was redrawn with its switch slices under the units, and then with each group of units
in whole columns mirrored through the centre, so that plates of different bit lines no longer face
each other, and without the Metal4 shield in the core. Against the goals of one extracted array at
tt (first drawing: the runs of design notes, "Drawn array: switch rows under the units"):

| figure | first drawing | redrawn | goal | run of the redrawn figure |
|---|---|---|---|---|
| reference charge per conversion, both arrays | 2.06 pC | 0.925 pC | at most 0.85 pC | CI run, convert at tt |
| area | 21,547 um2 | 7,876 um2 | at most 10,000 um2 | CI run, LVS |
| top-plate parasitic | 4.36% | 2.01% | at most 3.5% | CI run, array bench at tt (1.86% at ss_cold, 2.20% at ff) |
| weight_error | 0.016 LSB | 0.110 LSB | at most 0.25 LSB | CI run, tt |

The project row reference_charge (at most 1.0 pC) is met. The 0.85 pC goal is missed by 9%: the
schematic arrays' 0.56 pC and the bit lines' 312 fF to fixed nets, mostly in the switch slices and
the ring, already come to about 0.73 pC, and placements that group the units further broke the gradient budget of the placement
scorer (design notes, "Drawn array: groups in whole columns", and doc/attempts/reference_charge_*.rst).
The weight error rose from 0.050 to 0.108 LSB at tt (array bench, `signoff sim signoff/wancal_array.toml array --corner tt`, before and after the redrawing; 0.110 in the CI run, whose array bench takes steps of up to 200 ps) because the gate lines of the switch rows
under the array now couple into the top plate without the shield (design notes, "Drawn array: gate
lines under the sheet move the weights").

The comparator's load was narrowed from 7.1 to 5.1 um so that its drawn wiring keeps the trim gain, and its latch
nodes carry about 9 fF (its extraction, design notes, "Drawn comparator: load narrowed to hold the
trim gain"): the conversion time at ss_cold rose from 169.1 ns (CI run of f451c6f,
schematic comparator) to 197.8 ns (CI run). On the drawn comparator the
trimmed trip point moves by up to 3.0 mV between an input common mode of 0.5 V and 0.525 V in one
mismatch sample (ss_cold, sample 3; model bench, extracted comparator, CI run of dd3f074 started
2026-12-27 03:09 UTC). The switch's kick capacitor is 12 um, because 9 um did not flip its latch
against the drawn wiring at ss_cold (design notes, "Drawn sampling switch").

Outside CI, `make wake-gates` ran the wake bench with the routed gate-level controller on VDDL in
place of d_cosim at ss_cold and ff (schematic comparator and switch, first drawing of the array):
the trim code (31) and the code (512) equal those of d_cosim, and READY came within 0.7 ns of it
(design notes, "Gate-level controller in the wake bench"). `make overrun` stepped CLK through the
end of the tenth decision at tt and ss_cold with the three cells extracted: every step gave a
DONE with the right code or no DONE with D kept (design notes, "Overrun sweep on the drawn
cells"). `make crossings` records each block at the crossings of the ranges in `doc/crossings.rst`, on the schematic
comparator and switch; it was not run on the drawn cells.

### Cost of CI

CPU minutes of the ngspice runs of the CI run, read from `/proc` every 20 s. The models
configuration is given five runs a core and starts all its long runs at once; its wake and
comparator runs lower their own priority by ten steps of nice (`wancal/deck.py`, `give_way`), and
the three other configurations run five steps lower, so that the convert and over-range runs,
which set the length of CI, keep most of a core each. A decision is one comparison of the
comparator in the whole converter: a wake run makes 2 warm-up decisions, 6 of the trim search and
10 of one conversion, a convert run the same 8 and then 10 for each of four inputs, and an
over-range run 10 for each of five.

| bench | runs in CI | decisions a run | minutes of CPU a run |
|---|---|---|---|
| wake | 12 (4 corners x 3 samples) | 18 | 7.5 to 8.4 at tt and the slow corners, 10.3 to 11.9 at ff (50 ps) |
| convert, with the model's block decks | 4 corners | 48 | 23.7 (tt) to 35.4 (ff, 50 ps) |
| convert at 4 MS/s | 1 | 48 | 19.3 |
| overrange | 2 (tt, ff) | 58 | 35.1 (tt, a stopped gear run and the trapezoidal run), 41.4 (ff, 50 ps) |
| comparator, extracted | 16 in the models configuration, 4 in its own, 4 in the trim fault | | 2.5 to 2.8; 4.0 to 4.2 with the trim fault |
| sar | 2 (tt, ss_cold) | 10 | 2.6, 8.3 |
| array (configuration `wancal_array`) | 3 | | 0.9 to 1.0 |
| model | 10, and 10 in the array's model fault | | 0.3 to 0.8 |
| powerdown | 1 | 0 | 1.7 |
| bootstrap (configuration `wancal_bootstrap`) | 4 | | 0.3 to 0.4 |

The CI run took 57.4 minutes and used 409 minutes of ngspice CPU, against 78.4 minutes and 467 in
the CI run of b0e7c36, before the changes of the design note "Cost of the whole-converter runs":
Newton's abstol of 100 pA and xtrtol 10 in the whole-converter decks, the comparator's search from
a predicted step (a third fewer transients, the same trip points), the array bench at steps of up
to 200 ps, the priorities above, and the trim fault in the comparator's configuration, whose
spec check ends long before the models configuration's. The models configuration's spec check took
54.9 minutes and its faults 1.4. Its last run was the over-range run at ff, 41.4 minutes of CPU;
eight cores need 51 minutes for the 409, so the margin to 60 minutes is 2.6 minutes, and CI time
varied by some 4 minutes between runs of the same project before (design notes, "CI with three
runs a core").

On a slower machine CI does not fit 60 minutes. There each ngspice run takes 1.6 to 2.2 times the
CPU in the table above (the array deck of a CI run folder at tt, run in ngspice on copies: 99 s of
CPU alone and 92 to 101 s with eight copies at once, against 0.9 to 1.0 minutes in the CI run). Three CI runs of dd3f074 and 023a976 there, on 2026-12-27, ended with
exit 1 after about 94 minutes: the over-range and wake runs at ff passed the 90-minute limit of
their command benches, and the comparator configuration's runs their 30-minute limit, so rows gave
no value. The whole-converter and comparator command benches may now run for 180 minutes and the
comparator configuration's runs for 120, and no limit or row changed. The CI run of 4e5c3df on
that machine then passed in 98.3 minutes with exit 0 and the same value in every row (the CI run
of 1b4b710, the same code, started 09:53 UTC, in 87.3 minutes with the same values); its ngspice
runs took 709 minutes of CPU (read from `/proc` every 20 s), the models configuration's spec
check 94.6 minutes and its faults 2.1:

| bench | minutes of CPU a run, CI run of 4e5c3df |
|---|---|
| wake | 12.8 to 14.6 at tt and the slow corners, 15.8 to 16.1 at ff |
| convert | 39.4 to 40.0 at tt and the slow corners, 60.7 at ff, 31.6 at 4 MS/s |
| overrange | 59.9 (tt, one stopped gear run and the trapezoidal run), 70.5 (ff), the last to end |
| comparator | 4.5 to 5.6; 7.3 to 8.0 with the trim fault |
| sar | 4.8 (tt), 16.0 (ss_cold) |
| array | 1.7 to 1.9 |

Eight cores need 89 minutes for that CPU, and the over-range run at ff alone more than 70. CI
fits 60 minutes on such a machine only with some 40% less CPU, most of all in the whole-converter
runs at ff, whose 50 ps step costs about 40% more than 100 ps; this is not done (design notes,
"CI on a slower machine").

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
| `make charge` | the reference charge of a conversion estimated from the extracted array's capacitances |
| `make layout` | the GDS of the array, the comparator and the sampling switch in `build/gds/`, and the switch's extracted netlist with its isolbox |
| `make plots` | the datasheet's plots in `doc/`, each from its own `signoff sim` run (`PLOTS=trim` makes one) |
| `make datasheet-table RUN=... SIGNOFF_OUT=...` | the datasheet's table of electrical characteristics from a run's `values.csv` files |

`.ci/run` installs the Python packages of `requirements.txt`, builds the controller model, the
controller's routed netlist (the kit's stock OpenROAD flow), the generated netlists and the three
drawn cells' layouts, runs the tests and then `signoff run` on the four configurations in
`signoff/` side by side: `wancal.toml` (the converter), and `wancal_array.toml`,
`wancal_comparator.toml` and `wancal_bootstrap.toml` (each drawn cell: DRC, LVS, extraction, its
own rows and its planted layout fault). It took 57.4 minutes on 8 cores in the CI run of e1039fd
and 98.3 minutes, over the 60 allowed, in the CI run of 4e5c3df on a slower machine (see "Cost of
CI").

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
