Wancal datasheet
================

Wancal is a 10-bit, 2 MS/s fully differential asynchronous SAR ADC hard macro on IHP SG13G2,
built from sg13_lv devices at 1.2 V. The inputs are sampled on the top plates of two binary
arrays of 512 cap_cmim units through bootstrapped switches. A double-tail latched comparator
decides each bit, and a current-starved delay cell times the bit loop. The comparator's offset is
nulled by a 6-bit capacitive trim, which a start-up controller searches each time EN rises. No
trim code is kept between bursts, and the first valid code follows within 2 us of enable.

Every figure in it comes from simulation. Sections that name no run give figures of the CI run
of commit f451c6f (``.ci/run`` on a clean clone), made before the comparator and the sampling
switch were drawn and the array redrawn. The table of electrical characteristics, the offset,
the reference charge, the gain and the power come from the CI runs of commits e1039fd and
4e5c3df, which gave the same value in every row, with the three cells extracted, and other
sections name their runs where they stand.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V supply, 1.08 to 1.32 V.
   * - VREFP, VREFN
     - reference
     - 1.0 V and 0 V. VREFP is decoupled on chip to VREFN by 20 pF.
   * - VCM
     - reference
     - 0.5 V mid-reference, decoupled on chip to VSS by 10 pF.
   * - IBIAS
     - input
     - 1 uA bias current into an NMOS diode. It stays applied in power-down.
   * - INP, INN
     - input
     - Differential analog input.
   * - CLK
     - input
     - Sampling clock. The input is tracked while CLK is high and sampled at its falling edge.
   * - EN
     - input
     - High to run. Low for power-down. EN must stay low until VDD is within 1.08 to 1.32 V.
   * - D[9:0]
     - output
     - Code of the last finished conversion, offset binary, valid when DONE rises.
   * - DONE
     - output
     - Rises after the tenth decision and falls when the next tracking phase starts.
   * - READY
     - output
     - Calibration has finished. Every DONE after READY marks a valid code.

The figures below hold for the bench sources that every testbench uses.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Port
     - Source in the testbenches
   * - INP, INN
     - ideal source, 1 kOhm in series, 1 pF pad
   * - VREFP, VCM
     - ideal source, 10 Ohm and 1.5 nH in series, 1 pF pad
   * - VREFN, VSS, VDD
     - 0.5 Ohm and 1 nH in series
   * - CLK, EN
     - 50 Ohm, 200 ps edges
   * - IBIAS
     - 1 uA in parallel with 10 MOhm and 1 pF
   * - D[9:0], DONE, READY
     - 20 fF load each

Input and code
--------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Quantity
     - Value
   * - differential input range
     - plus and minus VREF (1.0 V) nominal, each pin from 0 to 1.0 V
   * - input common mode
     - 0.475 to 0.525 V
   * - LSB
     - 2 VREF / 1024 = 1.953 mV
   * - code
     - offset binary, 512 for an input just above 0 V
   * - over-range
     - saturates at 0 or 1023

The offset after trim is given at an input common mode of 0.5 V, the level to which calibration
ties both top plates. The trimmed comparator's trip point moves with the input common mode, so at
0.475 or 0.525 V the offset after trim can exceed plus and minus 2 LSB with mismatch. At 0.525 V
it fails that limit in a case at ss_cold.

An input of +1.05 V converts to 1023 and -1.05 V to 0 at tt and ff, and a normal input converts
to the same code just before and just after each of them (rows overrange_high, overrange_low and
overrange_recovery, both sides in one run). Because of the gain error given below, codes 0 and 1023 are reached about
5% inside plus and minus VREF.

Operation
---------

Wake
~~~~

When EN rises, the bias branches start and a PMOS switch connects the logic supply VDDL to VDD.
The SAR logic and the controller are held in reset until VDDL has settled, which takes 23 ns at tt
and 43 ns at ss_cold (bench ``sar``, schematic). The outputs and every switch of both arrays are
held off until the reset has been released.

EN must stay low until VDD is within 1.08 to 1.32 V. The reset delay follows VDD and does not
watch its level, so a wake that starts while VDD ramps up searches the trim at a low supply. It
keeps a wrong trim code, far beyond the offset limit of plus and minus 2 LSB, until EN falls and
rises again.

Calibration
~~~~~~~~~~~

During calibration both top plates are tied to VCM and the bit loop runs freely. The controller
skips the first two decisions and then sets TRIM from its MSB down over six decisions. A binary
search ends on the last code on one side of the null, which leaves a residue of one sign. One trim
unit worth half a step is therefore switched in when calibration ends, and it centres the residue
on zero. READY then rises. The wake plot below shows the eight decisions of calibration and the
search from TRIM 32 to 31 at tt.

READY is taken by one flip-flop on the rising edge of CLK, and the first tracking phase starts in
that same high phase. In the worst phase of EN against CLK, READY arrives just after a rising
edge, and the first valid code comes one period, one tracking phase and one conversion after
READY.

Conversion
~~~~~~~~~~

While CLK is high, every bottom plate sits at VCM and the bootstrapped switches track the inputs.
The sample is taken at the falling edge of CLK. The first decision compares the top plates
directly. After each of the first nine decisions the next capacitor in order of weight, from 256
units down to 1, leaves VCM on both arrays. It moves towards VREFN on the side whose top plate was
higher and towards VREFP on the other, so the top-plate common mode stays at that of the input.
DONE rises after the tenth decision, with D already settled, and falls at the next rising edge of
CLK.

When the tenth decision and a rising edge of CLK come close together, an arbiter lets exactly one
of them act. If the decision wins, D is loaded and DONE rises. If the clock wins, the conversion is
abandoned, DONE stays low for that period and D keeps the previous code. The host must therefore
take D at the rising edge of DONE and treat a period without DONE as a lost sample. Outside CI,
``make overrun`` stepped the rising edge of CLK by 0.1 ns through the tenth decision at tt and
ss_cold, and every step gave either DONE with the right code or no DONE with D unchanged
(design notes, "Overrun sweep"). That sweep ran with the comparator's latch tail at 0.13 um, before
it was lengthened, and was not run again.

Power-down
~~~~~~~~~~

With EN low, VDDL is switched off, every array switch is off, the gates of the sampling switches
are held at VSS, and D, DONE and READY are held low. IBIAS stays applied. The trim code is lost,
which costs nothing because the next wake calibrates again. EN may fall at any moment. A
conversion or calibration in flight is then lost and no DONE follows.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Parameter
     - Value
     - Condition and source
   * - CLK period
     - 500 ns
     - 2 MS/s. The stretch row speed_4msps runs at 250 ns.
   * - sampling phase (CLK high)
     - 100 ns
     - 50 ns at 4 MS/s
   * - conversion time, falling edge of CLK to DONE
     - 148.2 to 169.1 ns
     - bench ``convert``, the longest of four conversions at each corner, no mismatch, extracted
       arrays. Limit 400 ns at the slow corners.
   * - conversion time with mismatch
     - 107.4 to 196.5 ns
     - bench ``wake``, one conversion in each of 12 runs (4 corners, 3 mismatch samples)
   * - EN to READY
     - 122.5 to 238.3 ns
     - bench ``wake``, the same 12 runs
   * - EN to first valid code, worst phase
     - 829.9 to 1034.9 ns
     - row wake_time, the same 12 runs. Limit 2000 ns.
   * - D setup before DONE
     - not measured
     - No transistor-level figure exists. The SAR logic's testbench in Icarus, with typical cell
       delays, checks that D has been stable for at least 0.5 ns at every rise of DONE.
   * - DONE high
     - until the next rising edge of CLK
     -

Electrical characteristics
--------------------------

The table is typed by ``scripts/datasheet_table.py`` from the values that signoff wrote in the CI
run of commit 4e5c3df (``make datasheet-table``), with the three drawn cells extracted. The table gives one line for each row and
corner, the rows of the specification first and the project's own after them, for the converter
and then for the drawn array, comparator and switch. Where a row runs over mismatch samples, the
minimum, median (as typical) and maximum over the samples are given. Where it runs without
mismatch, its one value is given as typical. The source is the model, the schematic (a block
bench), the extracted cells (the whole converter, with the arrays, the comparator and the
sampling switches simulated from their drawn layouts' extraction and the other blocks from their
schematics), a drawn cell's own extracted netlist, the drawn layout or the controller's RTL.

The corners are these, with VREF at 1.0 V and VCM at 0.5 V at each of them.

======= ======= ======= ====== ===============================
corner  devices VDD (V) T (C)  resistors, capacitors, HBTs
======= ======= ======= ====== ===============================
tt      tt      1.2     27     typical
ss_hot  ss      1.08    85     wcs
ss_cold ss      1.08    -40    wcs
ff      ff      1.32    -40    bcs
======= ======= ======= ====== ===============================

The rows powerdown_current and sampling_gate_off are taken at ff and 85 C. The row
trim_step_mismatch is not met. It reads 2.96 mV at ss_hot, mismatch sample 1, against 2.4 mV and
stands in ``signoff/pending`` after three recorded attempts (design notes, "Trim step at ss_hot").
Every other row is met in the CI run of commit 4e5c3df, from which the table below comes.

.. include:: datasheet_table.rst

Offset before trim
------------------

The comparator bench finds the trip point of the comparator at TRIM 32 with the half-step unit
off (``offset_mv``, extracted comparator). Its offset at each corner and mismatch sample, in mV,
is given below (``command.log`` of each comparator run of the CI run of commit e1039fd).

======== ============ ======== ======== ========
corner   no mismatch  sample 1 sample 2 sample 3
======== ============ ======== ======== ========
tt       +1.34        +4.93    -20.97   +12.77
ss_hot   +0.96        +5.98    -25.88   +18.80
ss_cold  +0.70        +8.07    -22.55   +17.02
ff       +1.08        +4.24    -16.72   +8.27
======== ============ ======== ======== ========

The largest offset, -25.9 mV at ss_hot in sample 2, lies well inside the trim range at that
corner (-71.3 to +69.4 mV). Sample 2 reads the most negative offset and sample 3 the highest at
every corner, so the twelve runs look like three mismatch draws seen at four corners. Three draws
give no estimate of the offset's sigma.

Reference charge
----------------

The convert bench integrates the current drawn from the VREFP pin over three whole periods, from
the first rising edge of CLK to the fourth, and divides it by three (``q_ref_pc``, extracted cells,
CI run of e1039fd). The three conversions give codes near 28, 345 and 667.

======================== ========== ======== ======== ========
quantity                 tt         ss_hot   ss_cold  ff
======================== ========== ======== ======== ========
VREFP charge (pC)        0.925      0.948    0.950    0.905
======================== ========== ======== ======== ========

At 2 MS/s the reference source must therefore deliver about 1.85 uA on average. At 4 MS/s and tt
the charge per conversion reads 0.926 pC.

Gain error
----------

The top-plate parasitic of the drawn arrays scales every DAC step by C / (C + Cp), while the
sampled input is not scaled. At tt the inputs of -460.5 and +450.5 LSB convert to codes 28 and
984, a gain of about 1.049 codes per LSB, so the gain error is about +4.9% (CI run of e1039fd,
extracted cells). The schematic arrays of the first landing gave about 1.04.

Power
-----

The power is drawn from the VDD pin at 2 MS/s, averaged over the same three periods as the
reference charge (``p_vdd_uw``, extracted cells, CI run of e1039fd). The references and the bench's bias current
are not in it.

==================== =========== =======================
corner               power (uW)  limit
==================== =========== =======================
tt                   47.27       60 uW
ss_hot               36.52       none at this corner
ss_cold              35.50       none at this corner
ff                   64.49       none at this corner
tt at 4 MS/s         94.38       none (stretch row only)
==================== =========== =======================

Each block's part at tt comes from its own bench at the converter's activity: ten decisions a
period for the comparator and the delay cell, one tracking phase a period for each sampling
switch, the bias branches static, and the SAR logic with its supply switch from its bench, which
runs one conversion in a 500 ns period with stand-ins for the comparator and the delay cell.
Each figure is one ``signoff sim signoff/wancal.toml BENCH --corner tt --samples 0`` run outside
CI on the tree of commit c2b94c2, at the default tolerance of the whole-converter decks.

=========================== ================================== ============ ==================
block                       bench figure                       power (uW)   source
=========================== ================================== ============ ==================
comparator                  999 fJ a decision (e_decision_fj)  19.98        extracted comparator
SAR logic and supply switch 16.49 uA (i_sar_ua)                19.79        schematic
delay cell                  0.124 pJ a cycle (e_cycle_pj),     2.48         schematic
                            1.9 nA idle
two sampling switches       493 fJ a period each               1.97         extracted switch
                            (e_period_fj)
bias block                  37 pA enabled (i_on_ua)            0.00         schematic
sum                                                            44.2
=========================== ================================== ============ ==================

The sum lies within 6% of the whole converter's 46.8 uW at tt (``signoff sim`` of ``convert``
at tt on the same tree, all three cells extracted). The difference was not broken down further.

Power-down current
------------------

The powerdown bench holds EN low for 1 us with the clock running and full-scale inputs, and
averages each pin current over the last 0.5 us, at ff and 85 C (extracted arrays, the controller as
its gate-level netlist on VDDL).

========= ============= ==================================================
pin       current       note
========= ============= ==================================================
VDD       0.709 uA      limit 2 uA
VREFP     0.16 nA
VCM       3.7 nA
VREFN     -13.6 nA      negative, so the current leaves the macro at VREFN
========= ============= ==================================================

The gate of each sampling switch is held off. The n-side gate sits 0.58 mV from its input, and
the p-side gate 999 mV below its input (row sampling_gate_off).

Area
----

The array, the comparator and the sampling switch are drawn. The decoupling and the remaining
blocks are estimated and are marked so.

.. list-table::
   :header-rows: 1
   :widths: 40 14 46

   * - Part
     - Area (um2)
     - Source
   * - two ``wancal_array`` cells, each 103.88 by 75.82 um
     - 15,752
     - drawn, 7,876 um2 each from LVS of the array configuration
   * - ``wancal_comparator``, 44.7 by 81.2 um
     - 3,628
     - drawn, from LVS of the comparator configuration
   * - two ``wancal_bootstrap`` cells, each 34.42 by 39.65 um
     - 2,730
     - drawn, 1,365 um2 each from the layout's bounding box (signoff's area figure)
   * - decoupling of VREFP (20 pF), VCM (10 pF) and VDD (10 pF)
     - 26,600
     - estimated, the plates of the eight 57.7 by 57.7 um MIM capacitors of the schematic,
       spacing not counted
   * - bias, delay cell, SAR logic, supply switch and controller
     - 5,000
     - estimated, the plan's budget for the rest of the core
   * - core, in all
     - about 53,700
     - estimated

The estimate is about 7% over the plan's core budget of 0.05 mm2. The decoupling is half of it.

Model of the converter
----------------------

The rows dnl_high, dnl_low and missing_codes, and the stretch row sndr, are judged on the
converter's model (``wancal/model.py``), because a full code-transition record and a long tone are
beyond a transistor run. The command bench ``model`` first simulates three blocks at the corner and
mismatch sample of its run (``wancal/blocks.py``) and then runs the model on what they gave:

- the array: an .ac on VREFP of the top plate as ``wancal_core`` connects it, with the extracted
  arrays, both sampling switches and the comparator, gives each group's share C_k / C_top of the
  top-plate capacitance, the parasitic included, and C_top itself;
- the comparator: the controller's six-step search with both inputs at VCM, then the trip point
  of the trimmed comparator (final code, HALF high) at the common modes of 0.475, 0.5 and 0.525 V,
  and its noise, an estimate from .noise as in the comparator bench;
- the sampling switch: the held voltage less the input at nine DC levels from 0 to 1 V, onto the
  top plate that the array deck measured.

The model then draws every unit of both arrays with the kit's mismatch of cap_cmim, 1% over the
square root of the unit's area in um2 (0.87% for the 1.15 um unit), from the run's seed. The array
deck simulates the units without their own mismatch (``mm_ok=0``), so the mismatch is counted
once. Each top plate holds its input plus the switch's error and, on the tone, a draw of kT/C.
After decision i the group of weight 2^(8-i) of each array leaves VCM, P towards VREFN and N towards
VREFP for a high decision, and moves its top plate by (VREF - VCM) C_k / C_top. Each decision
compares the top-plate difference with the comparator's trip point, which follows the top plates'
common mode, plus on the tone a draw of the comparator's noise. The runs with no mismatch (the
convert bench) draw nothing.

DNL and INL come from the transition levels of all 1023 code boundaries, found by bisection
without noise. INL is given against the line through the first and last transitions. SNDR comes
from 4096 samples of a coherent tone at -1 dBFS (127 cycles), with kT/C and the comparator's
noise estimate, so it is itself an estimate. The convert bench runs the same model at its own
corner on its four DC inputs and prints the largest difference between the model's codes and the
transistors' (row model_agreement).

The model bench at ss_cold gave the following for mismatch samples 1 and 2 of the CI run
(extracted arrays for the array deck, schematic comparator and switch). ``signoff sim
signoff/wancal.toml model --corner ss_cold --samples 2`` gives the same figures.

=============================================== =========== ===========
figure                                          sample 1    sample 2
=============================================== =========== ===========
largest DNL (LSB)                               +0.086      +0.080
smallest DNL (LSB)                              -0.140      -0.016
missing codes                                   0           0
INL, highest and lowest (LSB)                   +0.23 -0.23 +0.14 -0.14
SNDR, tone at -1 dBFS (dB, estimate)            60.20       60.22
code width against the nominal LSB (gain)       1.050       1.050
comparator's offset before trim, code 32 (mV)   -23.4       +1.5
final trim code                                 44          31
trimmed comparator's trip point (mV)            -0.43       +0.18
comparator noise, estimate from .noise (uV rms) 248         258
kT/C of one top plate (uV rms)                  48          48
=============================================== =========== ===========

The model's figures over all five samples at both slow corners are in the table of electrical
characteristics.

Start-up controller
-------------------

``startup_ctrl`` is synthesised, placed and routed by the kit's stock OpenROAD flow
(``flow/startup_ctrl/``, run by ``scripts/flow_ctrl.sh``) on a fixed die of 100.32 by 102.06 um,
with STROBE constrained at 8 ns. The flow bench judges the routed design with one Liberty corner
loaded at a time and a 5% derate (``signoff sim signoff/wancal.toml flow``):

========================================= ========== ==========
figure                                    value      limit
========================================= ========== ==========
setup slack, slow Liberty (1.08 V, 125 C) 0.149 ns   at least 0
hold slack, fast Liberty (1.32 V, -40 C)  0.134 ns   at least 0
detailed-route violations                 0          0
========================================= ========== ==========

Its routed netlist of 50 kit cells, without fillers, is the controller's subcircuit in the
power-down bench. The whole-converter benches run the RTL in d_cosim.

Plots
-----

Each plot is made by ``make plots`` (``scripts/plots.py``) from a run of ``signoff sim``, whose
command is given with the plot. ``make plots PLOTS=trim`` makes one of them.

.. figure:: trim_transfer.png

   Trip point of the comparator against the trim code, and the step from each code to the one
   below, at four corners (extracted comparator, no mismatch). ``signoff sim signoff/wancal.toml
   comparator --corner tt,ss_hot,ss_cold,ff --samples 0 -j 2``; the same four runs took 3.6 to 4.0
   minutes of CPU each in the CI run of b0e7c36, sharing the cores with its other runs.

.. figure:: wake.png

   One wake at tt, from EN to the first code, with an input of +0.5 LSB (extracted cells, no
   mismatch). READY rose 176.7 ns after EN with TRIM 31, and the input converted to 512 with DONE
   561.9 ns after EN. ``signoff sim signoff/wancal.toml wake --corner tt --samples 0``, which took
   about 8 minutes of CPU.

.. figure:: model_linearity.png

   DNL and INL of the model at ss_cold, two mismatch samples (model, with the weights, offsets and
   trim steps of the extracted cells). ``signoff sim signoff/wancal.toml model --corner ss_cold --samples 2``; ``signoff sim``
   takes no single sample.

.. figure:: wancal_array.png

   The drawn ``wancal_array`` cell, 103.88 by 75.82 um. ``make doc/wancal_array.png``.

.. figure:: wancal_comparator.png

   The drawn ``wancal_comparator`` cell, 44.7 by 81.2 um. ``make doc/wancal_comparator.png``.

.. figure:: wancal_bootstrap.png

   The drawn ``wancal_bootstrap`` cell, 34.42 by 39.65 um. ``make doc/wancal_bootstrap.png``.
