Crossings
=========

The locked corners pair slow devices with low supply and fast devices with high supply, and move
the passives with the devices. The specification's ranges (1.08 to 1.32 V, -40 to 85 C, every
process and passive corner) also allow crossings of those, so each block's shortest bench runs once
at the four corners below, outside CI (``make crossings``, configuration ``benches/crossings.toml``).
The configuration holds the block budgets of the plan as rows, so the target reports each one as
met or missed. Every figure below comes from the schematic, with no mismatch, from that one run
(``signoff sim benches/crossings.toml BENCH --corner slow_cold,fast_hot_low,ss_bcs,ff_wcs
--samples 0``).

============ ======= ======= ====== ========== ==========
crossing     devices VDD (V) T (C)  resistors  capacitors
============ ======= ======= ====== ========== ==========
slow_cold    ss      1.08    -40    typ        typ
fast_hot_low ff      1.08    85     typ        typ
ss_bcs       ss      1.2     27     bcs        bcs
ff_wcs       ff      1.2     27     wcs        wcs
============ ======= ======= ====== ========== ==========

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 12 14 48 26

   * - Bench
     - Crossing
     - Figures
     - Against the budget
   * - comparator
     - slow_cold
     - range -56.6/+54.8 mV, largest step 1.84 mV, monotonic, decision 2.32 ns, noise 0.23 mV rms (integration 1.54 ns), half step 0.90 mV
     - met
   * - comparator
     - fast_hot_low
     - range -65.1/+63.1 mV, largest step 2.16 mV, monotonic, decision 2.66 ns, noise 0.29 mV rms (integration 1.35 ns), half step 1.03 mV
     - met
   * - comparator
     - ss_bcs
     - range -54.4/+52.7 mV, largest step 1.79 mV, monotonic, decision 2.76 ns, noise 0.20 mV rms (integration 1.92 ns), half step 0.85 mV
     - met
   * - comparator
     - ff_wcs
     - range -70.0/+68.0 mV, largest step 2.30 mV, monotonic, decision 3.11 ns, noise 0.26 mV rms (integration 1.83 ns), half step 1.09 mV
     - met
   * - bootstrap
     - slow_cold
     - Ron 185 to 200 Ohm, settles in 19.6 ns, largest device voltage 1.21 V on a 1.08 V supply
     - met for Ron and settling; 0.13 V of overstress
   * - bootstrap
     - fast_hot_low
     - Ron 182 to 191 Ohm, settles in 19.2 ns, largest device voltage 1.14 V on a 1.08 V supply
     - met for Ron and settling; 0.06 V of overstress
   * - bootstrap
     - ss_bcs
     - Ron 157 to 166 Ohm, settles in 18.9 ns, largest device voltage 1.31 V on a 1.2 V supply
     - met for Ron and settling; 0.11 V of overstress
   * - bootstrap
     - ff_wcs
     - Ron 141 to 145 Ohm, settles in 18.4 ns, largest device voltage 1.27 V on a 1.2 V supply (supply peak 1.27 V)
     - met for Ron and settling; 0.07 V of overstress
   * - cdac
     - slow_cold
     - MSB settles in 2.30 ns, top-plate parasitic 2.94%, array 1110 fF
     - met
   * - cdac
     - fast_hot_low
     - MSB settles in 0.76 ns, parasitic 2.95%
     - met
   * - cdac
     - ss_bcs
     - MSB settles in 0.91 ns, parasitic 3.23%, array 1008 fF
     - met
   * - cdac
     - ff_wcs
     - MSB settles in 0.78 ns, parasitic 2.68%, array 1212 fF
     - met
   * - delay
     - slow_cold
     - rising delay 10.7 ns, falling 0.50 ns, static 1.3 nA
     - met
   * - delay
     - fast_hot_low
     - rising delay 10.7 ns, falling 0.34 ns, static 20 nA
     - met
   * - delay
     - ss_bcs
     - rising delay 10.0 ns, falling 0.40 ns, static 1.6 nA
     - met
   * - delay
     - ff_wcs
     - rising delay 12.2 ns, falling 0.27 ns, static 14 nA
     - met
   * - bias
     - slow_cold
     - NBIAS 476 mV, settles in 70 ns, 0.003 mV in power-down
     - met
   * - bias
     - fast_hot_low
     - NBIAS 272 mV, settles in 80 ns, 0.002 mV in power-down
     - met
   * - bias
     - ss_bcs
     - NBIAS 434 mV, settles in 74 ns, 0.003 mV in power-down
     - met
   * - bias
     - ff_wcs
     - NBIAS 312 mV, settles in 74 ns, 0.001 mV in power-down
     - met
   * - sar
     - slow_cold
     - code 612 (expected 612), conversion 142.4 ns with the stand-ins, 14.2 uA, inrush 0.83 mA,
       VDDL 100.2% of VDD at RSTN, droop 30.1 mV
     - met
   * - sar
     - fast_hot_low
     - code 612 (expected 612), conversion 123.1 ns with the stand-ins, 16.1 uA, inrush 1.00 mA,
       VDDL 100.4% of VDD at RSTN, droop 36.0 mV
     - met
   * - sar
     - ss_bcs
     - code 612 (expected 612), conversion 131.1 ns with the stand-ins, 15.9 uA, inrush 1.01 mA,
       VDDL 100.3% of VDD at RSTN, droop 37.1 mV
     - met
   * - sar
     - ff_wcs
     - code 612 (expected 612), conversion 115.9 ns with the stand-ins, 17.3 uA, inrush 1.51 mA,
       VDDL 100.4% of VDD at RSTN, droop 38.3 mV
     - met

Misses
------

The comparator's noise estimate exceeded its 0.35 mV budget at fast_hot_low (0.44 mV rms) and at
ff_wcs (0.37 mV rms) with the latch's PMOS tail at 0.13 um, because the latch took over after the
integration nodes had fallen only 55 mV at fast_hot_low, which cut the integration to 0.62 ns.
With the tail at 0.18 um the comparator rows above are met at every crossing; the comparator rows
were run again with that tail and with the bench whose searches read the latch at up to 6 ns
(2026-12-25, design notes, "Comparator noise at the fast crossings" and "Comparator bench cost").
The bias bench, which loads NBIAS with an idle comparator, was run again too and gave the same
figures; the other blocks' benches do not hold the comparator, and their rows are from the runs
before the change.

Every bootstrap run puts more than VDD across a device at the start of tracking, 0.06 to 0.13 V
over the nominal supply. This is the open item of the note "Gate overstress at the start of
tracking" in ``doc/design_notes.rst``, which reads 0.04 to 0.11 V at the locked corners. The
crossings add no new case to it.

The SAR logic bench did not complete at two crossings in the first run, which used the SAR logic
before its move to the switched supply VDDL. At slow_cold the transient had not ended after
30 minutes, and at ss_bcs it stopped with a timestep too small on the supply wire, 211 ns into the
run. On the logic on VDDL, ss_bcs completed, and slow_cold again had no end within the tool's
30 minutes. Run by hand from the tool's run folder with a breakpoint every 5 ns, the slow_cold deck
spent 731 s of CPU in the operating point, whose gmin and source stepping failed, and ended after
3,937 s in all. Its time step was normal (3,258 accepted and 823 rejected points), but every
factorization was about eleven times as costly, because Sparse kept the pivot order chosen during
the failed stepping, with 242,740 fill-in non-zeroes against 43,908 from a clean start. The bench
now ramps VDD and the stimulus supply from zero in the first nanosecond, so its operating point is
the unpowered circuit, and EN still rises at 2 ns. The sar rows above come from the bench with that
start (``signoff sim benches/crossings.toml sar --corner slow_cold`` and ``--corner
fast_hot_low,ss_bcs,ff_wcs -j 2``), and slow_cold ended in about 6.5 minutes.
