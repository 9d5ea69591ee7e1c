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

RESULTS_TABLE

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
