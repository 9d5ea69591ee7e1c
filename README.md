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

Figures are from the schematic (no layout exists yet) and from the whole-converter run of
`signoff run signoff/wancal.toml` on 2026-12-24 ("full run"), unless a row names another run. No
figure here comes from the model, which is not built yet. Rows not met stand in `signoff/pending`.

| row | limit | result | where | source |
|---|---|---|---|---|
| function_typical: code error from the best-fit line, whole ADC | at most 1 LSB | 0.34 LSB (codes 32, 347, 667, 981) | tt | full run, schematic |
| function_corners | at most 2 LSB | 0.36 LSB (ss_hot), 0.34 LSB (ss_cold), 0.07 LSB (ff), 0.34 LSB (tt) | four corners | full run, schematic |
| conversion_time | at most 400 ns | 156 ns (ss_hot), 160 ns (ss_cold) | slow corners | full run, schematic |
| power, VDD pin at 2 MS/s | at most 60 uW | 40.0 uW (tt); 57.4 uW at ff and 29.5 uW at ss_hot, where no limit applies | tt | full run, schematic |
| powerdown_current | at most 2 uA | 1.95 uA | ff, 85 C | full run, schematic |
| offset_trimmed, wake bench | within +-2 LSB | 0 to +1 LSB (code 512 or 513 for +0.5 LSB), residue -0.5 to -0.9 mV | 4 corners x 3 mismatch samples | full run, schematic |
| wake_time, worst-phase bound | at most 2000 ns | 967 ns worst (ss_cold sample 1); READY 125 to 194 ns after EN | 4 corners x 3 samples | full run, schematic |
| trim_range_low / trim_range_high | -50 / +50 mV | -52.4 / +51.0 mV | ff (narrowest) | full run, schematic |
| trim_step (project row) | at most 2.4 mV | 2.35 mV | ss_hot (largest) | full run, schematic |
| trim_step_mismatch (project row) | at most 2.4 mV | 2.77 mV, not met | ss_hot, sample 2 | full run, schematic |
| trim_monotonic (project row) | monotonic | monotonic at every corner and sample | all | full run, schematic |
| comparator decision at 1 mV | 5 ns (plan) | 2.2 to 3.2 ns | nominal corners | full run, schematic |
| comparator noise, a .noise estimate | 0.35 mV (plan) | 0.23 to 0.31 mV rms, an estimate | nominal corners | full run, schematic |
| comparator offset sigma | 10 mV (plan) | offsets -26 to +2 mV over 12 samples | 3 samples a corner | full run, schematic |
| ctrl_bench, ctrl_reset | 0 failures, 0 unknown outputs | 0, 0 | RTL in Icarus | full run |
| dnl_high, dnl_low, missing_codes, model_agreement | model rows | not built, listed | | |
| ctrl_setup_slack, ctrl_hold_slack, ctrl_route | flow rows | not built, listed | | |

Wake with READY placed just after a rising edge of CLK (`make wake-worst`, tt, schematic):
enable at 269.7 ns, READY 135.3 ns later and 4.9 ns after a rising edge of CLK; the first
valid code came 870.6 ns after EN, within the worst-phase bound of 878.5 ns that the plain run
printed. The stretch row speed_4msps (4 MS/s at tt) reads 0.34 LSB in the full run.

The converter's gain is about 1.04: codes 32 and 981 for inputs of -460.5 and +450.5 LSB at tt.
The top-plate parasitic scales every DAC step by C / (C + Cp) while the sampled input is not
scaled, so codes spread by (C + Cp) / C and the input range that reaches code 0 or 1023 is about
4% smaller than 2 VREF. Each conversion draws about 0.56 pC from VREFP (full run, tt).

Cost of the whole-converter runs (full run, 8 runs at a time on 8 cores; CPU time as ngspice
printed it). One simulated nanosecond of the whole netlist costs about 1.0 s of CPU alone
(wake at tt, 850 ns in 844 s) and about 1.3 s with eight runs sharing the machine.

| bench | runs in CI | simulated time a run | minutes a run |
|---|---|---|---|
| wake | 12 (4 corners x 3 samples) | 0.85 us | 18 |
| convert | 4 corners + 1 at 4 MS/s | 2.41 us (1.61 us at 4 MS/s) | 52 |
| powerdown | 1 | 1.0 us | 2 |

That is 22.5 us of whole-converter time in a CI run, above the plan's 20 us, because the plan's
own list (12 wake runs of about 1 us and 4 convert runs of about 2.5 us) already reaches it. CI
takes 82 minutes on 8 cores (`.ci/run` on a clean clone with an empty HOME, 2026-12-24), above the
30 minutes that it aims at; the convert runs at tt
and ff start late in signoff's order and set the end.


## Use

The project needs the sign-off command `signoff`, ngspice with XSPICE and d_cosim, Icarus
Verilog and the IHP SG13G2 PDK under `PDK_ROOT`. Only a run whose last line reads
`SIGNOFF PASS` is signed off. Rows that are not met yet stand in `signoff/pending` with their
reasons, and `signoff run` then ends with `SIGNOFF OPEN`.

| command | what it does |
|---|---|
| `make convert` | the whole converter wakes, trims and converts four DC inputs at tt, and prints the codes |
| `make test` | the tests of the measurement code, the controller and the SAR logic |
| `make signoff` | every row of `signoff/wancal.toml` at every corner |
| `make wake-worst` | wake at tt with READY placed just after a rising edge of CLK |

`.ci/run` installs the Python packages of `requirements.txt`, builds the controller model and the
generated netlists, runs the tests and then `signoff run` on each configuration in `signoff/`.

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and the levels `wancal_core` and `wancal` |
| `rtl/` | the start-up controller in SystemVerilog and its d_cosim wrapper |
| `benches/` | ngspice decks, one a bench |
| `wancal/` | measurement code and the command benches |
| `scripts/` | generators of the regular netlists |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review and design notes |
