Design notes
============

Failures met while the converter was designed, each with its cause and the fix. Figures come from
the schematic unless a note says otherwise.

Flip-flop leakage against the power-down budget
-----------------------------------------------

One ``sg13g2_dfrbp_1`` was simulated alone at ff, 1.32 V and 85 C, with its supply current averaged
over the last 100 ns of a 200 ns transient. It draws 21.3 nA held in reset and 31.1 nA with D high
and the clock low. The plan counted 0.5 uA for the SAR logic and the output register and 0.3 uA for
the controller. The SAR logic holds 33 flip-flops, which alone leak about 0.8 uA, and its
gates and drivers add to that. The controller's six trim flip-flops and its counter add about
0.3 uA once its gate-level netlist replaces the RTL in the power-down bench. The power-down row
is therefore tighter than the plan's 1.0 uA estimate, and the SAR logic's cell count and drive
strengths are kept low for it.

Bootstrap latch state at power-up
---------------------------------

The sampling switch's gate driver runs from the boost capacitor and is steered by a floating latch
that a kick capacitor flips on each edge of CKS. In the first cut the operating point settled with
the switch on. A weak restore PMOS now sets the latch to hold whenever the boost capacitor sits
between VSS and VDD, which makes hold the only DC state. The restore device is enabled through three
kit delay cells after the bottom plate has been discharged, because an earlier enable put 1.72 V
across it.

Bootstrap kick too weak
-----------------------

The kick did not flip the latch at ss_cold. The kick is now buffered, the kick capacitor is 6 by
6 um, and the latch inverter has a high trip point (PMOS 1 um, NMOS 0.3 um).

Gate overstress at the start of tracking
----------------------------------------

The bottom plate of the boost capacitor rose faster than VOUT, so the switch saw more than VDD from
gate to drain. The input device that lifts the bottom plate is now slow (0.3 by 0.3 um). A second
cause was the bottom-plate discharge, which shorted VIN through the input device. The discharge is
now delayed until the switch is off. Spikes of 0.04 V (tt) to 0.11 V (ss_cold) above the local
supply remain for well under a nanosecond, and at ff the supply itself rings 8% above 1.32 V on
its bond wire. This is listed as open.

Trim carry error
----------------

With trim drivers of one size, the large trim groups lost weight through the driver's resistance,
and the step from code 31 to 32 went negative (-3.6 mV). Each driver is now sized in proportion to
its bit. Multi-finger trim capacitors also skewed the binary weights, because the model gives a
32-finger device about 8% less capacitance a finger. Each bit is now one wide finger, with the MSB
made 0.23 unit short.

Comparator start and tail
-------------------------

During reset the sources of the input pair floated up to about VCM, so integration started late.
Pulling them to VSS instead left a static current path. The CLKC switch now sits above the tail
mirror, so the mirror drain rests at 0 V. Reservoir capacitors on the mirror drains sped up the
start but shunted the degeneration resistor and widened the spread of trim gain over corners, so
they were removed.

Supply decoupling leakage
-------------------------

A first supply decoupling of about 10 pF of thin-oxide NMOS gate (four devices of 40 by 5 um) drew
790 nA a device at ff and 85 C, and the power-down bench read 5.3 uA. The decoupling is now two
5 pF MIM capacitors, each behind about 22 ohm of silicided poly that damps the ring of the supply
bond wires. The power-down bench then read 2.14 uA (schematic, ff, 85 C).

Bias node after a cold start
----------------------------

The first whole-converter runs started from an operating point that does not converge (the floating
bootstrap latch and the flip-flops), so the transient started from rest. IBIAS then charged its
1 pF pad and the diode with 1 uA, and NBIAS was still 0.2 V at 200 ns, so the first decisions of
the trim search ran on a fraction of the tail current. The benches now set IBIAS near its operating
point (0.35 V) at the start and raise EN 300 ns later, once the diode has settled. The bias diode
lies between 0.27 V (ff, 85 C) and 0.48 V (ss, -40 C).

Controller counted each strobe twice
------------------------------------

In the first whole-converter runs the trim search ended after too few decisions. A wake run at tt
(one fixed-seed mismatch sample) showed five comparator decisions during calibration where the
controller needs eight strobes, two to warm up and six to search, and it ended with TRIM 48. That
trim moved the trip point by about 16 steps, 32 mV, and an earlier run read code 530 for an input
of +0.5 LSB. A first guess, that the controller counted the STROBE glitches of the first
nanosecond (the supply rings on its bond wire in a transient from rest) before its reset, was
tried in the d_cosim wrapper and left the count unchanged. A monitor in Icarus then showed each
rising edge of STROBE arriving as 0, x, 1: the input bridge had two thresholds (0.5 and 0.7 V),
passed an unknown between them, and both 0 to x and x to 1 are rising edges to a flip-flop. The
input bridge now has one threshold, 0.6 V, and a small ngspice deck with 1 ns edges on STROBE
shows READY after the eighth strobe, where the old bridge gave it after the fifth. The wrapper is
back to its first form.

Controller took the decision before last
----------------------------------------

With each strobe counted once, three wake runs at tt with mismatch still ended with TRIM 48, 15 and
15 and codes 500, 530 and 525 for an input of +0.5 LSB. The decisions of those searches (1 1 0 0 0 0
and 0 0 1 1 1 1) are what a binary search gives when each decision is the one before: the first
decision repeats the warm-up, and the search then walks away from the null by about 16 steps. The
Icarus monitor showed CMPQ changing 80 ps after the rising edge of STROBE, so the controller took
the old CMPQ. The CMPQ flop hung on vclk, the clock buffer of 21 flops, whose slow edge put it
behind the STROBE path. The Icarus bench of the SAR logic missed this, because its delays come from
a table of typical delays and put the flop ahead of STROBE. Now the CMPQ flop takes the lightly loaded
validd, and STROBE passes one more delay cell (dlygate4sd1). A dlygate4sd3 in that place swallowed
the 1 ns STROBE pulses in the Icarus bench, whose loop period then read 55 ns.

Trim step at ss_hot
-------------------

The trim step limit (2.4 mV) and the range limit (50 mV at each end) pull against each other,
because the trim gain varies by a factor of 1.36 between ff (lowest) and ss_hot (highest). The
comparator bench at four corners gave these results (schematic, ``signoff sim`` of the bench
``comparator``, no mismatch):

1. Trim drivers of one size: step from code 31 to 32 of -3.6 mV, not monotonic (see "Trim carry
   error" above).
2. Drivers scaled with their bits and a unit of 0.65 um: largest step 2.59 mV at ss_hot, at code
   16, and 2.49 mV at code 32. Range at ff -54.3 mV and +52.6 mV. The steps printed code by code
   showed bit 4 heavy by about 0.1 unit at tt and ss_hot and bit 5 heavy at ss_hot but light at ff.
3. Unit 0.61 um, bit 4 made 0.14 unit short and bit 5 0.45 unit short: largest step 2.35 mV at
   ss_hot, 2.07 mV at tt, 1.98 mV at ss_cold and 1.74 mV at ff. Range at ff -52.7 mV and +51.2 mV.
4. The trim drivers were then made four times smaller for the power-down current (see below), and
   the step at code 32 rose to 2.45 mV at ss_hot. Bit 5 made 0.5 unit short brought it back: largest
   step 2.35 mV at ss_hot, 2.07 mV at tt, 2.02 mV at ss_cold and 1.74 mV at ff, range at ff
   -52.4 mV and +51.0 mV. The nominal rows trim_step, trim_range_low and trim_range_high are met,
   with about 2% margin each. Bit 5 cannot be evened at every corner at once, because its error
   changes sign between ss_hot and ff.

With mismatch the trim gain itself spreads: over three fixed-seed samples the range at tt ran from
-56 to -76 mV, and the largest step reached 2.49 mV at tt and 2.82 mV at ss_hot (attempt 3). The
row trim_step_mismatch is therefore not met and stays in ``signoff/pending``. The spread points at
the split tail (two mirror devices and the degeneration resistor), which sets I/gm on each side;
a larger tail device and resistor are the next attempt.

The second attempt on the mismatch row enlarged the degeneration resistor four times in area (1 by
2.76 um in place of 0.5 by 1.28 um), because the kit gives rhigh a sheet-resistance spread of 5%
on top of its width and length spread. The tail mirrors were left as they were. By the kit's
mismatch parameters (threshold sigma 3.9 mV um over the root of the area) a 13 by 0.25 um tail has
a sigma of 2.2 mV, and the two tails share their error with the 0.5 by 0.25 um bias diode, whose
sigma is 11 mV. The comparator bench at ss_hot with three samples gave these results (schematic,
``signoff sim`` of ``comparator`` at ss_hot with ``--samples 3``):

========= ========== =========== ============ ============ ===================
sample    NBIAS (mV) range (mV)  step 32 (mV) mean (mV)    largest step (mV)
========= ========== =========== ============ ============ ===================
nominal   395.9      -69.7/+67.4 2.29         2.18         2.30 (code 32)
1         385.7      -62.5/+62.2 2.26         1.98         2.26 (code 32)
2         408.1      -80.2/+77.0 3.00         2.50         3.01 (code 32)
3         393.7      -69.3/+68.0 2.59         2.18         2.63 (code 32)
========= ========== =========== ============ ============ ===================

The row is still missed (3.01 mV against 2.4 mV), and the mean step still spreads from 0.91 to
1.15 times its nominal value. That spread follows NBIAS, which moves with the bias diode's own
threshold draw: in sample 2 NBIAS sat 12 mV above nominal and the mean step 15% above it.
The resistor is therefore not the main term, and it was returned to 0.5 by 1.28 um, because the
larger one also cut the trim range at ff to +49.1 mV at its first length. The step at code 32 also
grows under mismatch, to 1.14 to 1.20 times the mean step against 1.05 with no mismatch, probably
because the carry to bit 5 exchanges the most trim capacitance. The next attempt is a bias diode
of larger area, with the mirrors in the comparator and the delay cell resized to keep their ratio
to it.

Power-down current over the limit
---------------------------------

With the comparator's integration and latch nodes parked at VSS, the power-down bench read
2.05 uA at ff and 85 C (schematic): 1.64 uA in the SAR logic, 0.17 uA in the comparator and 0.17 uA
in the two bootstrap switches. Most of the comparator's share was its trim drivers, 20 um of NMOS
and 20 um of PMOS on each side, sized for an RC far below the 1.5 ns integration. They are now four
times smaller (bit 0 at the kit's smallest width), and the bench reads 1.94 uA.

Comparator bench: a failed decision-time measure read as zero
-------------------------------------------------------------

In the full run one ff mismatch sample printed a decision time of 0 ns. Its decision took longer
than the 4 ns transient, every measure failed, and ngspice keeps the last value of a variable whose
new measure fails, so the figure kept its starting value. The decision-time transients now last
8 ns, and each figure is set to 1 s before its measure, so a measure that fails shows as 1e9 ns.
The same sample then reads 4.14 ns (schematic, ``signoff sim`` of ``comparator`` at ff with three
samples), within the plan's 5 ns. That sample's trim range was also narrow (-45.2 and +45.0 mV);
the range rows are held at the nominal corners, and the three ff samples of the wake bench
end within 1 LSB after trim.

Trim residue of one sign
------------------------

Over twelve corner and mismatch wake runs the offset after trim read 0 or +1 LSB and never -1 LSB,
and at tt an input of +0.5 LSB converted to 513. A binary search ends on the last code on one side
of the null, so the trip point it leaves lies between zero and one trim step below the input, never
above. The comparator now adds one bit-0 trim unit on the p side when HALF rises after the search,
which raises the trip point by half a step and centres the residue. A half step present during the
search would only move the code it ends on. The unit and its driver equal those of bit 0, and its
twin on the n side is held off so that both integration nodes carry the same load.

The comparator bench finds the trip point at code 32 with HALF low and high, and at code 31, to
about 10 uV (schematic, ``signoff sim`` of ``comparator`` at each corner, no mismatch):

======= ============== ============= ============== ============== =============
corner  half step (mV) step 31 to 32 mean step (mV) half / step 32 half / mean
======= ============== ============= ============== ============== =============
tt      0.98           1.83          1.96           0.53           0.50
ss_hot  1.12           2.34          2.22           0.48           0.51
ss_cold 0.97           2.02          1.89           0.48           0.51
ff      0.82           1.41          1.63           0.58           0.50
======= ============== ============= ============== ============== =============

The half step is half the mean step at every corner. Against the step from code 31 to 32 it reads
0.48 to 0.58, because that carry step itself runs from 0.87 (ff) to 1.07 (ss_cold) of the mean,
with an error that changes sign between corners. A search that ends at code 31 at ff therefore leaves a
residue from -0.58 to +0.42 of its step, 0.8 mV at most, which is 0.4 LSB. In the three ss_hot
mismatch samples of the second trim-step attempt above (larger resistor) the half step read 0.98 to
1.27 mV, 0.42 to 0.43 of a step at code 32 that mismatch had widened.

The wake bench shows where the trimmed first stage trips. At each decision the first stage's output
is G (r - t), with r the top-plate difference at that decision and t the trip point. The ninth and
tenth decisions of the conversion have the smallest residues and differ by one LSB at the top
plates, so their two outputs give both G and t. The outputs are read where the integration nodes
have fallen 0.15 V below the supply, because the latch takes over about 0.3 V below it and its
kickback bends the difference. At tt (schematic, ``signoff sim`` of ``wake`` at tt, no mismatch)
the search ended at TRIM 31, the input of +0.5 LSB converted to 512 (offset 0 LSB), and the trip
point sat at +0.05 mV (0.03 LSB) with G = -1.5 and a top-plate LSB of 1.87 mV. The same reading
taken 0.1 to 0.3 V below the supply gave +0.02 to +0.07 mV. Without the half step (0.98 mV at tt in
the comparator bench) the trip point would sit near -0.93 mV, just inside half an LSB.

Under mismatch this figure leaves out the latch. In the first ss_hot sample (``signoff sim`` of
``wake`` at ss_hot with ``--samples 3``, schematic) the search ended at TRIM 29 and the input
converted to 512 (offset 0 LSB), yet the first stage tripped at -4.29 mV (-2.29 LSB), which
alone would have given 514. The latch's input devices (0.6 by 0.13 um) have a threshold sigma of
about 14 mV by the kit's parameters, and the search nulls their offset, divided by the first
stage's gain up to the latch, together with the first stage's own. The wake bench therefore
prints the figure as ``first_stage_trip_mv`` and ``first_stage_trip_lsb``. A figure for the whole
comparator needs the latch nodes, read early in regeneration where their difference still
follows the input, and is not built yet.

With the half step the wake runs gave these results (schematic, input +0.5 LSB):

=============== ========= ==== ====== ====================== ==================
run             TRIM      code offset first-stage trip (mV)  final residue (mV)
=============== ========= ==== ====== ====================== ==================
tt              31        512  0      +0.05                  -0.92
ss_hot sample 1 29        512  0      -4.29                  -0.64
ss_hot sample 2 26        512  0      -7.05                  -0.68
ss_hot sample 3 36        513  +1     +6.72                  -0.79
=============== ========= ==== ====== ====================== ==================

The four runs read 0 or +1 LSB, within the offset_trimmed row (``signoff sim`` of ``wake`` at ss_hot
with ``--samples 3`` met it, and wake_time at 837 to 915 ns), but they do not yet show a run at -1
LSB. The remaining corners and samples are run in the full sign-off.

The first wake deck with these measures kept its ``.meas`` lines beside a ``.control`` block, and
ngspice in batch mode then ran the whole transient twice. Every measure now sits in the control
block, which runs the transient once and writes the decision waveforms for the post script.
