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

The third attempt on the mismatch row made the bias diode 2 by 0.25 um with four fingers (four
times the area, a threshold sigma of about 5.5 mV in place of 11 mV), the comparator's tails 52 um
with 16 fingers and the delay cell's starving device 4 um with four fingers, so that every mirror
kept its ratio to the diode. The comparator bench at ss_hot with three samples gave these results
(schematic, ``signoff sim`` of ``comparator`` at ss_hot with ``--samples 3``, in a separate work
tree):

========= ========== =========== ===================
sample    NBIAS (mV) range (mV)  largest step (mV)
========= ========== =========== ===================
nominal   329        -82.8/+80.0 2.82 (code 32)
1         324        -78.8/+78.5 2.96
2         341        -94.2/+90.2 3.71
========= ========== =========== ===================

The larger diode runs at a lower gate overdrive, so NBIAS fell by 67 mV, the tail current per
unit of trim capacitance rose, and the trim gain rose with it: the nominal step (2.82 mV) already
misses the limit, and sample 2 is worse than before (3.71 mV). Integration time read 1.00 ns and
noise 355 uV at nominal. The attempt was not merged. With three recorded attempts the row stays in
``signoff/pending`` as unmet, with its best figure, 2.77 mV at ss_hot, mismatch sample 2, from the
design as it stands (CI of the first landing). What is left is a trim whose gain does not follow
the bias current, for example trim capacitors on the integration nodes sized against the
integration capacitance rather than a current-steered trim; that is a change of the comparator's
architecture and is not made here.

The CI run of d740999 read the row at 3.15 mV (ss_hot, sample 2), with 2.73 mV at ss_hot sample 3
and 2.49 mV at tt sample 2 also over, and nine of the twelve runs within 2.4 mV (schematic,
``signoff run`` of ``signoff/wancal.toml``). Since the first landing the comparator has gained the
half-step unit of the centred trim; whether that unit or another change moved the figure from
2.77 mV was not separated. The nominal row still reads 2.35 mV.

With the comparator's latch tail at 0.18 um (note "Comparator noise at the fast crossings") the CI
runs of bf3fa78 and f451c6f read the row at 3.10 mV (ss_hot, sample 2), with 2.63 mV at ss_hot sample 3 and
2.54 mV at tt sample 2 also over, and nine of the twelve runs within 2.4 mV; the nominal row reads
2.35 mV as before. The latch tail is not an attempt on this row.

The row is out of reach while the tail current is a copy of IBIAS, and the count shows why. The
high side of the trim spans 31 steps, so a range of 50 mV at ff needs a mean step of
50 / 31 = 1.61 mV there. The trim gain is 1.36 times higher at ss_hot, which puts the mean step
there at 2.19 mV, and leaves 2.4 / 2.19 = 1.09 for the bias draw and the carry at code 32
together. The bias draw alone moved the mean step by +15% (sample 2 of the second attempt), and
the carry adds 14 to 20% on top of the mean step under mismatch, so the two need about
1.15 x 1.17 = 1.35. Thermometer units for the upper bits remove most of the carry term but not the
bias draw (1.15 x 1.02 x 2.19 = 2.57 mV), and a larger bias diode alone removes part of the draw
but not the carry, and it moved NBIAS and the trim gain with it (third attempt). Both together
still predict about 2.5 mV. The row therefore carries an ``out_of_reach`` key with the records of
the three attempts, and it stays printed as unmet with its best figure. A fourth attempt is worth
its runs only as a tail current that holds the pair's I/gm over temperature and over the bias
draw, measured on the drawn comparator.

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

Drawn array: bit-line wiring slowed the small groups
----------------------------------------------------

The first layout of ``wancal_array`` placed all nine switch slices in one row below the array, and
every bit line ran the row's full 400 um on Metal2 at a 0.42 um pitch. The extracted array bench
(``signoff sim signoff/wancal_array.toml array --corner tt``, steps held 9 ns) read a weight error
of 0.247 LSB, with group 2 at 3.78 units and group 3 at 7.84. The static couplings to the top plate
were binary within 0.06 LSB, so the loss came from settling: bl0 to bl2 carried about 200 fF of
wiring each, most of it to the neighbouring bit lines, behind switches sized for a few units. Each
bit line now ends at its last connection, the small groups' slices sit nearest the array and the
bit lines run at twice the pitch. bl0 fell from 197 fF to about 25 fF.

Drawn array: bit lines kicked through their coupling at ss_cold
---------------------------------------------------------------

With steps held 40 ns, the extracted bench at ss_cold still read group 0 at 0.61 units and group 2
at 3.45. bl0 started each step 17 mV below VCM: the step of the group before had kicked it through
the bit-line coupling, and its VCM switch (0.3 um NMOS with 0.58 V of gate drive, 0.15 um PMOS)
restores it with a time constant of about 6 ns at ss_cold. The bench now spaces the groups' steps
80 ns apart, so every bit line has settled again before the next step, and the row reads
0.022 LSB at ss_cold. In a conversion the same kick reaches the top plate only through one unit
(about 0.05 LSB from an MSB step), and it decays with the same time constant.

Drawn array: more bit lines in a column than tracks
---------------------------------------------------

The placement scorer's choice ("rings") puts seven groups in columns 8 and 25, and a column holds
five Metal3 tracks inside the Metal4 shield's holes. A track now leaves the array towards its
group's switches or, where a column is full, the other way, and two tracks that leave in opposite
directions share a slot where they do not overlap. Nets with lines in both channels are joined by
Metal3 down the array's left side.

Drawn array: MSB settling slower than on the schematic
------------------------------------------------------

With the extracted array in the models configuration (its ``layout`` key and ``parasitics = "c"``),
the cdac bench at tt reads an MSB settling time of 2.16 ns against 0.86 ns on the schematic, a step
of group 8 of 245.3 LSB against 248.7 and a top-plate parasitic of 4.36% (48.4 fF) against 2.93%.
The extraction puts 925 fF of wiring on bl8, 368 fF of it to bl7: the plates of the interleaved
units face each other across 0.25 um gaps. The reference and VCM switches were sized for the
units alone. Wider switches for groups 5 to 8, or a larger unit pitch, are the ways back; the
whole-converter timing rows decide which is needed.

Drawn array: switch rows under the units
----------------------------------------

The array is redrawn with its nine switch slices in five rows, three of them under the units and
two below, so the cell measures 103.9 by 75.8 um (7,876 um2 from LVS) against 226.7 by 95.0 um.
A row holds one or two slices and its own Metal2 channel. Each column's Metal3 track runs from
its units straight down or up to the nearest line of its bit line, so no bit line leaves the
array's height except those of groups 0 to 2, whose slices sit below it. The supplies, VCM and
the lines of groups 3 and 4 are joined from row to row by Metal3 under the left ring column.
The unit pitch (2.6 um), the TopMetal1 sheet and the placement are those of the first drawing.
The extracted wiring of one array fell from 3,217 fF to 2,487 fF, and that of bl8 from 925 fF to
642 fF.

Results of ``signoff run signoff/wancal_array.toml -j 2`` (SIGNOFF PASS) on the extracted array:

.. list-table::
   :header-rows: 1

   * - figure
     - first drawing
     - redrawn
     - goal
   * - area (LVS)
     - 21,547 um2
     - 7,876 um2
     - at most 10,000 um2
   * - top-plate parasitic, tt (array bench)
     - 4.36%
     - 2.62%
     - at most 3.5%
   * - weight_error, tt / ss_cold / ff
     - 0.016 LSB at tt
     - 0.050 / 0.043 / 0.061 LSB
     - at most 0.25 LSB
   * - reference charge per conversion, both arrays, tt (convert bench)
     - 2.06 pC
     - 1.45 pC
     - at most 0.85 pC

The charge is estimated from the extracted capacitances. A bit line's capacitance to a fixed
net costs about Vref/4 per conversion, and a coupling between two bit lines about Vref/2,
because their final levels are independent. The first drawing's 678 fF to fixed nets and
1,067 fF between bit lines, 2,812 fF weighted, account for its 1.50 pC above the schematic's
0.56 pC, so each weighted femtofarad costs 0.53 fC on the two arrays. The redrawn array has
523 fF to fixed nets and 579 fF between bit lines (1,680 fF weighted), hence about 1.46 pC.
The convert bench of the models configuration at tt with the extracted arrays
(``signoff sim signoff/wancal.toml convert --corner tt``, 21 minutes) read q_ref_pc 1.446 pC,
codes 29, 345, 667 and 983 as the model gives them, a code error of 0.23 LSB and a conversion
time of 148.6 ns.

Drawn array: plates of different bit lines face each other
----------------------------------------------------------

Between bit lines, the extraction is dominated by the units themselves. Neighbouring Metal5
plates face each other across 0.25 um, about 0.7 fF a pair, and the placement puts 260 such
pairs between groups 7 and 8 alone (bl7 to bl8: 186 fF of the 579 fF). Wiring alone can not
bring the charge to 0.85 pC, which needs about 540 fF weighted. A column pitch of 3.0 or 3.3 um
cut the coupling between bit lines by a third, but it exposed more of each plate's edge to the
top plate, so the small groups gained weight (0.32 and 0.47 LSB, predicted from the extracted
couplings to the top plate) and the parasitic rose by 20 to 29 fF. A wider pitch needs a shield between the plates that does
not load them, or a placement that keeps different groups apart.

Drawn array: the top plate saw the tracks of the small groups
-------------------------------------------------------------

Without the Metal4 shield of the first drawing, the sheet couples to every track where it
crosses a gap between rows of plates, and to the rows' Metal2 lines under the gaps between
columns. A bit line of a small group has more track and line per unit than bl8, so its weight
rises. The first cut, with no shield in the core, read 0.20 LSB at tt (array bench). Top-plate
strips along the rows at a 3.3 um row pitch, which leave the gaps between rows uncovered, read
0.59 LSB, because the tracks still see the strips' edges. The shield is now a Metal4 strip
0.35 um wide under every gap between rows, where the tracks cross, and a 0.3 um strip under
the gaps between columns only over the bands of the rows' bit lines. It adds about 190 fF from the
bit lines to fixed nets and brings the weight error to 0.050 LSB at tt.

Drawn array: more tracks than slots with the lines under the array
------------------------------------------------------------------

With every line under the array, a track also runs between its units and its line, and up to
six tracks lay side by side in one column. The shield strips between the columns leave room for
five Metal3 slots. The rows are therefore ordered (groups 4 and 3 at the top, then 8 and 7, 6
and 5, 2 and 1, and 0), and the bit lines of groups 3 and 4 run in every row under the array,
so that their tracks end at the nearest line. The script stops with the column's number if a
placement needs more slots. A unit alone on a short track also needed 0.8 um of Metal3 for
M3.d, and the shield's positions are rounded to the 5 nm grid.

Drawn array: groups in whole columns
------------------------------------

Each group of the array now holds whole columns, mirrored through the array's centre, so that
most plates face plates of their own bit line. From the left edge to the centre, the columns of
the left half hold groups 8, 8, 8, 7, 7, 5, 6 and 6, one column of the small groups, then 7, 7,
8, 8, 8, 8 and 8. The right half is the point mirror. The small groups' column holds groups 4 to
0 stacked from the bottom (8, 4, 2, 1 and 1 units), and its mirror holds them from the top, with
the dummy opposite the unit of group 0. Linear gradients cancel for groups 1 to 8 as before, and
the columns were chosen by their distance from the centre, so that the quadratic gradient of the
scorer moves no group by more than 0.008 LSB.

The placement scorer (``python3 -m wancal.placement``) counts facing pairs beside its gradient
terms: neighbouring sites on different nets, with a pair of bit lines counted twice and a bit
line beside the dummy or the ring once. Within a gradient budget of 0.01 LSB, the placement with
the fewest facing pairs is drawn.

========================  ===================  ============
placement                 gradient error, LSB  facing pairs
========================  ===================  ============
rings (drawn before)      0.0033               1,340
stripes (drawn)           0.0080               492
stripes_wide              0.0230               428
stripes_outer             0.0870               364
========================  ===================  ============

With groups in columns, the Metal4 shield under the gaps between rows and over the switch rows'
bit lines no longer held the weights, because every track runs under its own group's plates. The
shield loaded the bit lines with 168 fF to VSS, so it was removed from the core and kept under the
ring. ``make charge`` extracts the array and prints the charge estimate
(``python3 -m wancal.charge``). The array bench ran at tt (``signoff sim
signoff/wancal_array.toml array --corner tt``).

===============================  ==============  ===============  ======================
figure                           rings, shield   stripes, shield  stripes, ring shield
===============================  ==============  ===============  ======================
bit lines to fixed nets          523 fF          480 fF           312 fF
between bit lines                579 fF          164 fF           166 fF
weighted                         1,680 fF        809 fF           645 fF
charge estimate, both arrays     1.45 pC         0.99 pC          0.90 pC
weight_error, tt                 0.050 LSB       0.122 LSB        0.108 LSB
top-plate parasitic, tt          2.62%           2.62%            2.01%
===============================  ==============  ===============  ======================

The drawn array (stripes with the shield under the ring only) passed ``signoff run
signoff/wancal_array.toml``: DRC and LVS clean, weight_error 0.108, 0.079 and 0.137 LSB at tt,
ss_cold and ff, a top-plate parasitic of 2.01% at tt (1.86% at ss_cold, 2.20% at ff), 7,876 um2,
and the planted fault array_unit_on_next_bit_line caught by LVS. The convert bench of the models
configuration with both arrays extracted (``signoff sim signoff/wancal.toml convert --corner tt``,
50 minutes on one core) read q_ref_pc 0.926 pC against the estimate of 0.90 pC, which meets the row
reference_charge (at most 1.0 pC at tt). It read codes 28, 345, 667 and 984, equal to the model's,
a code error of 0.074 LSB, a conversion time of 164.5 ns and 46.8 uW from VDD. Its run at 4 MS/s
(tclk 250 ns, tsamp 50 ns) read the same codes and 0.927 pC. The run folder's netlist of the
array is the Magic extraction of this layout, although signoff labels the rows "on the
schematic" for the blocks that have no layout.

The goal of 0.85 pC is not reached by the placement alone. The bit lines' 312 fF to fixed nets
(90 fF to VSS, most of it beside the ring, 120 fF to VCM, and the rest to the switches' supplies
and gates) set a floor of 0.73 pC, and every column boundary between two groups adds about
0.6 fF a unit pair. Estimated without the core shield,
stripes_wide gives 0.88 pC (quadratic gradient error 0.023 LSB) and stripes_outer 0.86 pC
(0.087 LSB), both outside the scorer's gradient budget. Most of the rest lies in the switch
slices and their lines (bl8 alone has 40 fF to VCM).

Drawn array: gate lines under the sheet move the weights
--------------------------------------------------------

With groups in columns, the weight error at tt rose from 0.050 to 0.108 LSB, mostly in group 8
(+0.108 LSB), although the bit lines' own couplings to the top plate put group 8 within
0.003 LSB of its weight. The cause is the switch rows of groups 3 to 8 under the array. When a group steps, its command
inputs and gate lines swing by the supply, and their couplings to the top plate (tens of aF a
net) inject about -0.09 fC, or -0.17 fC for group 8. That is -0.08 LSB on every group of the
rows under the array whatever its size, and after normalisation to the mean unit group 8 gains
the share of the other groups. Weights computed from the extracted capacitances with this
injection match the array bench within 0.006 LSB for both column layouts and for the earlier
drawing (0.051 against 0.050 LSB), whose static couplings cancelled part of it. The error is
within the 0.25 LSB limit. A shield over the switch rows' local lines, or the lines of
complementary gates laid side by side so that their swings cancel, would bring it down.

Time step of the whole-converter runs
-------------------------------------

A whole-converter run spends its time in the comparator decisions, and about a third of its time
points were rejected. ngspice lowers the transient tolerance trtol from 7 to 1 for the whole circuit
as soon as an XSPICE device is present, and the controller's d_cosim model and its bridges are such
devices. The control variable ``xtrtol`` sets it again. A 300 ns wake at tt (schematic, one run each,
the old SAR logic, ngspice's own counts) gave:

.. list-table::
   :header-rows: 1

   * - settings
     - Newton iterations
     - accepted / rejected points
     - result
   * - gear, Sparse, 100 ps maximum step (as committed before)
     - 25,566
     - 6,746 / 2,217
     - TRIM 31, READY 238.3 ns after the start
   * - gear, KLU, 1 ns
     - 24,357
     - 4,972 / 2,372
     - same
   * - trap, KLU, 1 ns
     - 20,979
     - 4,566 / 2,062
     - same
   * - gear, KLU, 1 ns, xtrtol 4
     - 16,979
     - 2,646 / 1,293
     - same
   * - gear, KLU, 1 ns, xtrtol 7
     - stopped at 136 ns
     -
     - timestep too small in the first decision

The 1 ns maximum step then proved fragile. The overrun bench's pilot (normal inputs, tt, 1.5 us)
stopped with "timestep too small" with KLU and 1 ns (at 590 ns), with Sparse and 1 ns (at 1121 ns)
and with KLU, 1 ns and no isolated well (at 1029 ns), and ran through with Sparse and 100 ps, with KLU
and 100 ps, and with KLU, 100 ps and xtrtol 4. A long step lands inside a fast edge of the
self-timed loop, Newton fails at the latch's regeneration, and the cut steps never recover. The
whole-converter decks therefore run with gear, KLU, a 100 ps maximum step and xtrtol 4
(``[spice] init`` of the configurations). The iterations of a 720 ns over-range run at tt fell from
63,932 (KLU, 1 ns, trtol 1, no isolated well) to 42,769.

Over-range input stopped the transient
--------------------------------------

A differential input of 1.05 V (INP at 1.05 V, INN at 0 V) stopped the wake run with "timestep too
small", reported in the deep-well diode of the P-side sampling switch's isolated p-well. It was
reproduced with KLU and a 1 ns step at tt (514 ns, second decision of the conversion) and at ff
(585 ns, in the deep-well-to-substrate diode). The wells were reverse-biased all along. These
variants were run at the same inputs (schematic, one run each):

1. The isolbox left out: ran through at tt and ff, code 1023. Not kept, because the well's junction
   is a real load of the boost capacitor's bottom plate.
2. The deep n-well tied to the boosted node instead of VDD: ran through at tt, stopped at ff
   (615 ns).
3. The switch's and latch's NMOS bulks on VSS with no isolated well: stopped at ff (585 ns).
4. The circuit unchanged, with a 100 ps maximum step, KLU and xtrtol 4: ran through at tt and ff,
   code 1023, and at tt with the trapezoidal rule too.

The diode that ngspice names is a victim. Its internal node carries only the series resistance
and gmin, and once Newton fails at a latch decision and the step is cut to 1e-21 s, such nodes
cannot converge. The first stop was seen with Sparse, a 100 ps step and trtol 1, so the 100 ps step
alone does not explain it. Variant 4 changes the solver and the time-step tolerance together, and
which of the two removed the stop was not separated. The circuit is unchanged. The
bench ``overrange`` converts a normal input, both over-range inputs and the normal input again at
tt and ff in every CI run.

Overrun pilot stopped in the isolated p-well
--------------------------------------------

The first run of ``make overrun`` on the logic on VDDL (2026-12-25) stopped at tt in the pilot,
with "timestep too small" at 1.0348 us, 35 ns after the second sample edge, reported again in the
deep-well diode of the P-side sampling switch's isolated p-well. The pilot's deck was run again
alone to 1.06 us with every node saved from 1.03 us: it stopped at the same time, while the
bootstrap switch sat idle in hold (bottom plate and gate within 2 mV of VSS, the well reverse-biased
by 1.2 V) and the comparator's latch was regenerating (OUTP falling from 1.20 to 0.39 V over the
last five accepted points, the step shrinking from 65 ps). The diode is again a victim of a failed
Newton iteration at a latch decision, as in the note "Over-range input stopped the transient". The
same deck with xtrtol 4 in place of 7 ran through. The CI decks run with 7 (note "Runs ended at
DONE, and the transient tolerance") and every one of them ran through in the CI run of d740999;
ngspice gives the same run for the same deck, so those runs stay as they are, but a new deck at 7
may stop like this one. The overrun configuration ``benches/overrun.toml`` now sets xtrtol 4, and
both of its corners were run with it.

The pilot at ss_cold also failed at first, on a fault of the bench, not of the circuit: the deck
measured the grant and DONE of the conversion started by the last CLK edge, which the run does not
simulate, and those two measures failed. The deck now measures only the conversions that a run
simulates, and CLK has no repeated time point at the end of the pilot. A test of the bench covers
both.

Overrun sweep
-------------

``make overrun`` (``scripts/overrun.py``, configuration ``benches/overrun.toml``, xtrtol 4, 2026-12-25)
converts two inputs of -170.5 and +170.5 LSB (codes 332 and 691, whose conversions take about as
long) at a 500 ns period in a pilot run, which gives the time from the sample edge to the grant of
the tenth decision. Four sweep runs then convert the two inputs in turn, each time with the next
rising edge of CLK placed at that grant time plus a step, from -0.5 to +0.5 ns by 0.1 ns. Each
conversion is judged right when it gives a DONE with the expected code before the next edge, or no
DONE and D unchanged. Transistors throughout: the schematic blocks with the extracted arrays and the
controller in d_cosim.

======  ========================  ========================  ======================================
step    tt (grant 144.6 ns)       ss_cold (grant 164.8 ns)  ss_cold, xtrtol 7 (grant 165.2 ns)
======  ========================  ========================  ======================================
-0.5    no DONE, D kept (0)       no DONE, D kept (0)       no DONE, D kept (0)
-0.4    no DONE, D kept (0)       DONE, 332                 DONE, 332
-0.3    DONE, 332                 DONE, 332                 DONE, 332
-0.2    DONE, 332                 DONE, 332                 DONE, 332
-0.1    DONE, 691                 DONE, 691                 DONE, 691
+0.0    DONE, 691                 DONE, 691                 DONE, 691
+0.1    DONE, 691                 DONE, 691                 DONE, 691
+0.2    DONE, 691                 DONE, 691                 DONE, 691
+0.3    DONE, 332                 DONE, 332                 DONE, 332
+0.4    DONE, 332                 DONE, 332                 DONE, 332
+0.5    DONE, 332                 DONE, 332                 DONE, 332
======  ========================  ========================  ======================================

The grant times are those of the first input's conversion in each pilot; the second input's came
0.55 to 0.82 ns later, and each step is placed against the grant of its own input. Every step of
both corners gave one of the two allowed outcomes: 9 of 11 steps gave DONE at tt and 10 of 11 at
ss_cold, and no step gave a mixed code or a DONE with a wrong code. The ss_cold column with
xtrtol 7 is the first sweep at that corner, run before the configuration moved to 4; its pilot
read the grant 0.35 ns later, and every step gave the same outcome. With a step of 0.1 ns the sweep
resolves the race only to 0.1 ns: a CLK edge within a gate delay of the grant is taken by one side
of the mutex or the other, and both sides were seen.

SAR logic bench without an end at slow_cold
-------------------------------------------

The bench ``sar`` on the logic on VDDL ran at the crossing slow_cold (ss, 1.08 V, -40 C, typical
passives; ``signoff sim benches/crossings.toml sar``, 2026-12-25) and had no end within the tool's
30 minutes. The same deck, run alone outside the tool, had no end after 62 minutes of CPU and was
stopped. The locked corner ss_cold, which differs only in its wcs resistors and capacitors, ends in
755 s of CPU in CI. Both decks start from ngspice's transient fallback for the operating point,
after gmin and source stepping failed.

The slow_cold deck was then run by hand from signoff's run folder with a breakpoint every 5 ns.
Its operating point took 731 s of CPU in failed gmin and source stepping, and its transient then
ended at 340 ns after 3,937 s in all. The time step was normal (3,258 accepted and 823 rejected
points, 56 Newton iterations per idle 5 ns), but Sparse kept the pivot order from the failed
stepping, with 242,740 fill-in non-zeroes against 43,908 from a clean start, so each factorization
cost about eleven times as much. The bench now ramps VDD and the stimulus supply from zero in the
first nanosecond, so the operating point is that of the unpowered circuit, and EN still rises at
2 ns. ``signoff sim benches/crossings.toml sar --corner slow_cold --samples 0`` then ended in
about 6.5 minutes with code 612, a conversion of 142.4 ns, 14.2 uA and VDDL at 100.2% of VDD at
RSTN. The figures at ss_cold, tt and ff moved by at most 0.2 ns and 0.02 mA, and the droop at ff
by 1.7 mV.

Switched logic supply
---------------------

The SAR logic and the start-up controller run from VDDL, which ``wancal_power`` connects to VDD
through a PMOS switch (60 um, l = 0.2 um) while EN is high. The switch gate is pulled up within a
nanosecond of PD and pulled down by a weak device, so the switch's gate-drain capacitance sets the
slope of VDDL at wake. Two 1 pF MIM capacitors decouple VDDL. RSTN holds the logic in reset until an
RC delay of rhigh and MIM, read by a Schmitt trigger on VDD, has passed, and RUN follows RSTN by two
kit delay cells. EN low clears RSTN and RUN through their final gates at once. Every net that leaves
VDDL for a block on VDD ends in an and2 on VDD whose second input is RUN, so a low VDDL input and a
low RUN both give the idle level. The array commands and CALSH are forced by the array's own
drivers. HALF is READY and RUN, because READY rises with the same STROBE that lowers CAL, and a low
READY from an unpowered VDDL leaves the half step off.

The generator of the SAR logic checks that every gate on VDD is such an and2 and that no other
output leaves VDDL. The kit cells on VDDL take nets of VDD (CLK, RSTN, OUTP, OUTN, DLYOUT) at gates
only.

The SAR logic dropped its complement outputs and its output buffers, and keeps its decisions and
its output register in latches (``sg13g2_dlhrq_1``). A decision latch is open while its step is
current and the comparator holds a decision, and the rise of its step flop closes it, so each bit
settles before the step flop that lets the drives read it. The output latches are open for the
fixed-width grant pulse, and close two gate delays before the grant to the clock can start the
reset of the decision latches. The logic holds 1,494 transistors (1,362 on VDDL and 132 in the 22
forced gates on VDD), where it held 1,928, all on VDD.

=========================================  =======  =======  =======  =============================
figure                                     tt       ss_cold  ff       limit or budget
=========================================  =======  =======  =======  =============================
RSTN after EN (ns)                         23.0     43.4     17.3
RUN after RSTN (ns)                        0.96     1.30     0.65
VDDL at RSTN, share of VDD                 100.3%   100.2%   100.5%   at least 95% at ss_cold
largest VDD current at wake (mA)           1.25     0.84     2.05
VDDL drop from the sample edge to DONE     37.8 mV  28.8 mV  47.5 mV  below 60 mV at tt
SAR logic current at 2 MS/s (uA)           16.5     14.3     19.0     20.8 uA at tt before
conversion time of the logic (ns)          123.6    142.5    109.3    115.3 ns at tt before
=========================================  =======  =======  =======  =============================

These come from the bench ``sar`` (schematic, ``signoff sim`` at each corner), which runs the SAR
logic and ``wancal_power`` alone with stand-ins for the comparator and the delay cell, and converts
an input of 100.3 LSB to code 612 at every corner. The corner ff is at -40 C. VDDL reads a few millivolts above VDD when RSTN
releases, because VDD itself dips on its bond wire during the inrush. The switch alone, in a DC
operating point at ff and 85 C, leaks 46 nA with the whole 1.32 V across it, against a budget of
0.1 uA.

Power-down and wake figures of the whole converter
--------------------------------------------------

The bench ``powerdown`` holds EN low for 1 us with the clock running and full-scale inputs, and
simulates the controller as its gate-level netlist on VDDL (``spice/startup_ctrl.spice``, typed by
``scripts/gen_ctrl.py`` from the Yosys netlist on the typical Liberty). The other whole-converter
benches keep the controller in d_cosim. The bench ``wake_ramp`` raises EN after 100 ns and ends
shortly after RUN, before the trim search has made more than one decision. All figures below are
from the schematic.

=========================================  ==============================  ====================
figure                                     value                           run
=========================================  ==============================  ====================
VDD current in power-down                  0.711 uA (limit 2 uA)           powerdown, ff, 85 C
VREFP, VCM, VREFN currents in power-down   -0.0001, 0.0014, -0.014 uA      powerdown, ff, 85 C
gate to input, p-side sampling switch      -999.3 mV                       powerdown, ff, 85 C
gate to input, n-side sampling switch      0.66 mV                         powerdown, ff, 85 C
RSTN and RUN after EN                      43.7 and 45.3 ns                wake_ramp, ss_cold
largest VREFP, VCM, VREFN current          3.8, 65.9, 6.1 uA               wake_ramp, ss_cold
charge from VREFP, VCM, VREFN              -0.04, -3.8, -0.05 fC           wake_ramp, ss_cold
largest VDD current                        0.94 mA                         wake_ramp, ss_cold
RSTN and RUN after EN                      17.3 and 18.1 ns                wake_ramp, ff
largest VREFP, VCM, VREFN current          2.8, 164, 4.9 uA                wake_ramp, ff
charge from VREFP, VCM, VREFN              -0.03, 8.4, 0.05 fC             wake_ramp, ff
largest VDD current                        2.45 mA                         wake_ramp, ff
=========================================  ==============================  ====================

The reference currents of ``wake_ramp`` are taken from EN to the rise of RUN, while VDDL ramps and
every switch of the arrays is held off. A path between VCM and VREFN of the kind a gate released
by PD alone would open carries milliamps for several nanoseconds, some picocoulombs. The peaks
seen here deliver a few femtocoulombs in all. They are the 10 pF VCM decoupling to VSS following
the ground bounce of the inrush, and the pad capacitances.

The sampling switch (5 um by 0.13 um) has a threshold of 340 mV at ff and 85 C, taken as the gate
voltage for 0.1 uA times W/L at 50 mV of drain voltage. Row sampling_gate_off holds the larger
gate-to-input voltage of the two switches below 100 mV.

The wake bench at tt (``signoff sim signoff/wancal.toml wake --corner tt --samples 0``, schematic,
controller in d_cosim) ended its search on trim code 31 and converted +0.5 LSB to code 512 (offset
0 LSB, residue -0.89 mV). READY came 160.3 ns after EN, the conversion took 143.8 ns, and the
worst-phase bound read 904 ns. The same bench at ss_cold (no mismatch) also ended on code 31 and
read 512 (offset 0 LSB, residue -0.91 mV), with READY 208.4 ns after EN, a conversion of 163.5 ns
and a bound of 972 ns. READY there lands 92 ns before the rising edge of CLK that the bench places
for it, and the reset delay of ss_cold (43 ns) takes part of the margin that it had before.

SAR bench stopped in the supply ramp
------------------------------------

With a 1 ns maximum step, the bench ``sar`` stopped at tt with timestep too small 4.7 ns after EN,
as VDDL passed 0.5 V and the logic left its subthreshold region. The accepted step just before was
0.77 ns, over which most logic nodes moved by 0.35 V. Smoothing the delay-cell stand-in of the
bench, a short bond wire and a resistor model in place of rhigh all left the stop in place, and a
relative tolerance of 1e-4 or a 0.2 ns maximum step removed it. The bench now runs with a 0.2 ns
maximum step (193 s at tt, where the old logic on VDD took 243 s with 1 ns).

The whole converter stopped the same way in ``wake_ramp`` at ss_cold, 6.6 ns after EN, with the
trouble reported in the deep-well diode of the p-side sampling switch, whose nodes had not moved.
That bench now has a 0.2 ns maximum step too. The wake bench keeps its own step, and its run at tt
passed the ramp.

Power-down bench with the wake appended
---------------------------------------

The wake ramp was first appended to the power-down bench, EN rising after 1 us. At ff and 85 C the
run stopped with timestep too small in the deep-well diode of the p-side sampling switch at the
third decision of the trim search (1044 ns), and at ss_cold during the ramp itself. A failed run
also voids the locked row powerdown_current, so the wake moved to its own short bench
``wake_ramp``, and ``powerdown`` again holds EN low throughout. The first version also found the
rise of RSTN 36 ps into the run, while VDD itself came up in the transient from rest. The wake
measures now start at EN.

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

CI over its time with the drawn array
-------------------------------------

The first CI run with the drawn array, the logic on VDDL and the over-range bench (``.ci/run`` on
a clean clone, started 2026-12-24 19:21 UTC) was on course for well over 60 minutes: each wake run
took about 1,200 s of CPU and each convert run about 3,100 s, eight runs sharing the 8 cores (CPU
seconds read from ``/proc`` once a minute). Counted over the whole configuration that is about
44,000 s of CPU, at least 92 minutes on 8 cores however the runs are ordered, before the array's
own configuration.

A 100 ps maximum step costs ten time points for every idle nanosecond, so the idle phases are no
longer cheap. The CI run's own wake deck at tt, mismatch sample 1 (850 ns, extracted arrays, gear,
KLU, xtrtol 4) was run again with other maximum steps, one run each, the machine loaded with 12
runs on 8 cores (ngspice's ``rusage`` counts):

.. list-table::
   :header-rows: 1

   * - maximum step
     - Newton iterations
     - accepted / rejected points
     - analysis CPU (s)
     - result
   * - 100 ps (as in CI)
     - 40,810
     - 11,506 / 2,084
     - 1,223
     - code 512
   * - 200 ps
     - 34,807
     - 8,178 / 2,443
     - 1,020
     - code 513
   * - 500 ps
     - stopped at 122.5 ns
     -
     -
     - timestep too small in the deep-well diode of the P-side sampling switch
   * - 1 ns
     - stopped at 122.9 ns
     -
     -
     - the same

A 200 ps step saves 17% and moved the +0.5 LSB input from 512 to 513. The input then sits within a
fraction of an LSB of a code edge, so a change in the integration error is enough to move it. The
500 ps and 1 ns runs stopped 22 ns after EN, when the bootstrap first charges, and again in the
isolated p-well's diode. Matrix loading, that is the PSP evaluations, took 88% of the analysis time,
at 3.5 Newton iterations for each accepted point over the run and 30 ms for each iteration on the
loaded machine. The 200 ps step was not
adopted. One run does not show that it is safe at every corner and sample, and a run that stops
fails CI. Ending each wake run at its first DONE (``stop when`` in the deck) would change nothing
before DONE and save the 130 to 180 ns that follow it, about 10% of a wake run at 100 ps. It was
tried with ``signoff sim`` of ``wake`` at tt with ``--samples 2``; the note that follows adopts it. Neither measure brings CI near 60
minutes: that needs the cost of a decision, roughly 1,300 Newton iterations once the idle points (about
2 iterations each) are set apart, to fall by half.

Runs ended at DONE, and the transient tolerance
-----------------------------------------------

The whole-converter runs still went on for 130 to 410 ns after their last code. The wake and
convert decks now end the transient soon after the last DONE: a copy of DONE behind 5 kOhm and
1 pF passes half the supply about 3.5 ns after DONE and a ``stop when`` ends the run there (in
the convert deck only after the last tracking phase). The stop time of each deck only bounds a
run whose DONE never comes. The convert bench now reads its average currents and the reference
charge over three whole periods, from the first start to the last, so that the end of the run
does not enter them.

The runs below are ``signoff sim`` of the ``wake`` and ``convert`` benches on the schematic blocks
with the extracted arrays, one run each on copies of the working tree, with up to 12 runs sharing
the 8 cores (CPU seconds read from ``/proc``). The machine ran the same deck 2.3 times faster per
Newton iteration than in the CI trial of the note above: the 100 ps wake run at tt, sample 1, took
529 s with the same 11,505 accepted points.

.. list-table::
   :header-rows: 1

   * - wake run at tt, sample 1
     - accepted points
     - CPU (s)
     - result
   * - 100 ps, run to 850 ns
     - 11,505
     - 529
     - code 512
   * - 100 ps, ended at DONE
     - 9,737
     - 472
     - code 512, the same trim code, wake_time within 0.01 ns
   * - 200 ps, ended at DONE
     - 7,278
     - 409
     - code 512 at tt; at ff sample 1 the run stopped at 286.5 ns, "timestep too small" in the
       deep-well diode of the P-side sampling switch
   * - 1 ns, ended at DONE
     - stopped at 122 to 123 ns
     -
     - stopped when the reset delay's Schmitt trigger in ``wancal_power`` flips, with
       ``rshunt`` 1e12, ``itl4`` 40, ``gmin`` 1e-10 or trapezoidal integration, each tried alone

The 200 ps and 1 ns steps were rejected: a run that stops fails CI. The stop at DONE changes
nothing before DONE and is kept.

XSPICE sets ``trtol`` to 1 when a digital model is in the circuit, and the configuration had raised
it to 4 with ``xtrtol``. The wake bench at tt and ff, two mismatch samples each, was run with
xtrtol 4 and 7 (ngspice's own default), 100 ps and the stop at DONE, 12 runs on the 8 cores:

- mean CPU 410 s a run with xtrtol 7 against 500 s with 4, 18% less;
- the same code, 512, and the same trim codes in every run, offset 0 LSB;
- READY and the first DONE moved by at most 0.40 and 0.64 ns, the final residue by at most
  0.005 mV, wake_time 966.55 ns against 967.43 ns.

A convert run at ss_cold with xtrtol 4 and the stop ended at 2.167 us, after the third conversion,
with the average VDD current 27.5 uA and 6.21 pC drawn from VREFP over the three periods.
``itl4`` 25 in place of the default gave 495 s, no gain, and was dropped. xtrtol 7 is adopted in
``signoff/wancal.toml`` and the overrun configuration. It was run at ss_cold, ss_hot and in the
convert and over-range benches only in the full sign-off of CI, which is the test of this change.

Of the SAR logic's 1,494 transistors the kit's flip-flop (34 transistors) and latch (20) carry
most. Rebuilding it on the kit's cells would save some 200 to 300 transistors, 10 to 14%, and
cells of the project's own would leave the architecture's static standard cells; neither was
attempted.

CI past 60 minutes: runs started in the order of the rows
---------------------------------------------------------

``.ci/run`` on a clean clone of commit dc42025 (started 2026-12-24 23:29 UTC, 8 cores) was still
running after 59 minutes, with the over-range run at ff not finished and the array's own
configuration not yet started, when the machine was shut down; the run has no verdict. CPU seconds
of each ngspice run, read from ``/proc`` every 20 s, eight runs sharing the cores:

- wake, 12 runs: 411 to 506 s each;
- convert at ss_hot, ss_cold, tt and ff: 1,446 to 1,573 s; at 4 MS/s: 1,260 s;
- over-range at tt: about 1,700 s; at ff more than 1,655 s when the run was cut off;
- comparator, 16 runs: 197 to 253 s; SAR logic at tt 172 s and at ss_cold 820 s; power-down 87 s.

That is about 21,300 s of CPU, 44 minutes on 8 cores if no core stood idle. The runs started in
the order of the rows: the locked rows first, then the project's rows in the order of
``signoff/wancal.toml``, where the twelve short comparator runs of trim_step_mismatch stood above
the over-range rows. The two over-range runs, the longest of all, therefore started only at about
30 minutes, and the SAR logic at ss_cold at about 33, while cores had stood free before.

Fix: the project's rows now list the over-range rows and the SAR logic's supply rows first, so that
their runs start as soon as the first wake runs end and the short comparator runs fill the end;
no row, limit, corner or sample count changed. ``.ci/run`` also starts the two configurations side
by side, so that the array's DRC, LVS, extraction and bench use cores that the whole-converter runs
leave idle near their end. The README gives the time of the CI run that followed.

The CI run that followed (commit d740999, clean clone, empty HOME, started 2026-12-25 00:43 UTC)
took 52.2 minutes and ended with exit 0: ``SIGNOFF OPEN`` for ``wancal``, whose failing rows all
stand in ``signoff/pending``, and ``SIGNOFF PASS`` for ``wancal_array``. The over-range runs
started at 22 minutes and ended at 48; the array's three bench runs shared the cores with the
first wake runs and ended at 6 minutes. The planted trim fault's four comparator runs start only
after every row's run has ended and took the last 4 minutes.

The CI run of 49fcb9d (clean clone, empty HOME, started 2026-12-25 03:26 UTC), which adds the
overrun bench's fix and its test, took 52.7 minutes with exit 0 and the same figure for every row.

Block simulations for the model
-------------------------------

``python3 -m wancal.blocks`` runs three block decks through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST`` and prints the figures that the converter's model takes at the same corner
and mismatch sample. The array deck builds the top plates as ``wancal_core`` connects them, with
the extracted arrays, both sampling switches holding and the comparator precharged at TRIM 32,
and an .ac at 1 MHz on VREFP gives each group's share of the top-plate capacitance. Every unit of
the array carries ``mm_ok=0`` in that deck, because the model draws the units' mismatch itself,
while the transistors keep the sample's mismatch. The comparator deck runs the controller's search
on the circuit of the comparator bench, with both inputs at VCM, and then finds the trip points at
the final code and at code 32 to 50 uV. The bootstrap deck samples nine DC levels from 0 to 1 V
at once, each through the bench source onto the top-plate load of the bootstrap bench.

Three things were met while the decks were built:

- At ss_cold a plain Newton start failed on every operating point of the array deck, and its
  100 iterations cost more CPU than the gmin stepping that followed, 37 s for the deck. The deck
  now starts with gmin stepping (``.option noopiter``) and takes about 16 s.
- The delay chains of the sampling switch defeat a plain Newton start at tt and ss_cold. Nodesets
  of the hold state cut the bootstrap deck from 10.2 s to 5.4 s of CPU at ss_cold.
- VREFP also reaches the top plates through the switches that are off, across bit lines that the
  VCM switches hold. That path is in quadrature at 1 MHz (2.7e-5 of VREFP at ss_cold, rising with
  frequency), so the ratios take the part of the top-plate voltage in phase with VREFP.

The figures below come from ``signoff sim`` of a command bench ``blocks`` that listed the cells of
the convert bench, before the decks joined the bench ``model``. ``signoff sim`` takes
``--samples`` 0 or 2 and more, so the tt runs are the two samples of ``--samples 2``. Since then
the ratios come from VREFP and VREFN driven in antiphase, which reads about 0.19% lower than the
table (note "Model one LSB off at the ends of the range"), the bootstrap deck samples onto the top plate that the array deck measures in the same run
(c_top less cp to VCM, and cp to ground), and the trip points at the common modes of 0.475 and
0.525 V are found on the trimmed comparator (final code, HALF high) instead of at code 32. At code
32 they fell outside their search window at ss_cold sample 1, where the untrimmed offset is about
-25 mV.

======================================= ================= ================= =================
figure                                  ss_cold           tt sample 1       tt sample 2
======================================= ================= ================= =================
sum of the nine ratios                  0.94962           0.94570           0.94574
gain 511 / (512 x sum)                  1.0510            1.0554            1.0553
top-plate capacitance c_top (fF)        1397.0            1295.9            1295.8
one unit alone (fF)                     2.366             2.168             2.168
parasitic cp (fF)                       67.8              68.0              67.9
final trim code                         31                39                32
trip at code 32, HALF low (mV)          +1.025            -13.175           -0.625
trip at the final code, HALF low (mV)   -1.025            -0.975            -0.625
trip at the final code, HALF high (mV)  -0.025            -0.125            +0.575
noise estimate from .noise (uV rms)     267               249               330
sampling error at 0, 0.5 and 1.0 V (mV) -2.70 -4.17 -5.51 -3.29 -4.71 -6.08 -3.35 -4.75 -6.09
CPU of the bench (s)                    37.7              38                38
======================================= ================= ================= =================

The gain at tt agrees with the 1.055 of the whole converter with the extracted arrays. The units
of the array weigh about 2.40 fF each on the top plate at tt against 2.17 fF for a unit alone,
because the extraction couples the bit lines to the top plate. The sampling error is taken on the
bootstrap bench's load of 1.155 pF, while the extracted top plate holds 1.296 pF at tt.

Controller setup at the slow Liberty
------------------------------------

The kit's stock OpenROAD flow on ``startup_ctrl`` first missed setup at the slow Liberty by 93 ps
with the 5% derate, on the paths from ``cmp`` to the trim flip-flops. CMPQ settles only 0.33 ns
ahead of STROBE at the slow Liberty (0.13 ns at the fast one), and ``cmp`` passed the flow's input
buffer, a nor4 and an o21ai. The controller now steps through a one-hot stage register, so ``cmp``
reaches each trim flip-flop through one select, and the flow buffers only the outputs. The flow
bench then read 0.149 ns of setup slack at the slow Liberty, 0.134 ns of hold slack at the fast
one and no route violations (``signoff sim signoff/wancal.toml flow``). The new RTL gave the same
outputs as the old over 200,000 random cycles with random resets. A die sized from utilisation
also stopped the stock power grid with PDN-0185 once the cell count fell, so the floorplan is
fixed at 100.32 by 102.06 um.

Model one LSB off at the ends of the range
------------------------------------------

The first convert run with the model at tt (``signoff sim signoff/wancal.toml convert --corner
tt``) gave model codes of 27, 345, 668 and 986 against the transistors' 26, 344, 668 and 987, so
the model's gain was 0.2% low and model_err_lsb read 1 LSB. The top plates of the wake run at tt
showed every DAC step 0.19% smaller than the array deck's ratios (473.8 mV predicted against
472.9 mV for group 8). A transient step of group 8 in the array deck itself, with ideal references,
gave 472.94 mV, so the difference lay in the deck's .ac. It drove one top plate at a time, and a
single plate moves the comparator's tail node with it and sees less of the input pair's gate
capacitance than two plates that move apart. The deck now drives VREFP and VREFN in antiphase, so
each group steps as in a conversion, and ratio8 reads 0.472938. The sampling switch now also holds
onto the top plate that the array deck measures (1.30 pF at tt instead of the bootstrap bench's
1.155 pF). With both changes the model gave 26, 344, 668 and 987 at tt from the model bench's
block simulations (``signoff sim signoff/wancal.toml model --corner tt --samples 0``). The convert
bench at ss_hot and ff with the changed decks (``signoff sim signoff/wancal.toml convert --corner
ss_hot,ff``) then read model_err_lsb = 0 at both, with codes 28, 345, 667, 985 at ss_hot and 23,
343, 669, 989 at ff from the model and the transistors alike.

Comparator noise at the fast crossings
--------------------------------------

The comparator's noise estimate reads 0.44 mV rms at fast_hot_low and 0.37 mV at ff_wcs against
the 0.35 mV of the SNDR budget, because the estimate integrates up to 1/(2 t_int) and the
integration time is only 0.62 ns and 0.99 ns there. At fast_hot_low the latch's ratioed level
reaches a tenth of the supply after the integration nodes have fallen only 55 mV (165 mV at
ss_cold).

Attempt 1 widened the latch input devices from 0.6 to 0.8 um, which holds the latch nodes low for
longer (in hand runs 0.7 um left the latch node at its threshold at fast_hot_low, and 1.0 um slowed
the decision at ss_cold by 22%). ``signoff sim benches/crossings.toml comparator --corner
fast_hot_low,ff_wcs,slow_cold,ss_bcs --samples 0`` then gave 0.27 mV rms at fast_hot_low
(integration 1.54 ns), 0.25 mV at ff_wcs, 0.20 mV at slow_cold and 0.19 mV at ss_bcs, and the
comparator bench at the four locked corners kept its trim range, its largest step of 2.35 mV at
ss_hot and a monotonic trim, while the decision at ss_cold rose from 2.21 to 2.52 ns and at ff
from 3.24 to 3.84 ns. The CI run of 8661323 (``.ci/run`` on a clean clone, 2026-12-25 08:49 UTC)
then failed twice at ff. At ff mismatch sample 1 the comparator's output did not rise within the
bench's 8 ns for an input 1 mV beyond its trip point, so the decision-time measure failed and the
run was void. The over-range run at ff stopped with "timestep too small" at 2.003 us in the
isolated p-well diode of the P-side sampling switch, the stop of the note "Over-range input
stopped the transient". The change was reverted, and the row stays in ``signoff/pending`` with one
recorded attempt.

Attempt 2 leaves the latch input devices at 0.6 um and lengthens the latch's PMOS tail from 0.13
to 0.18 um. The tail then pulls the latch nodes up more slowly, so the integration nodes fall
further before the latch takes over. Before the full bench, a trial deck of the comparator alone
compared these variants: the noise estimate and the integration time at fast_hot_low, the
decision 1 mV beyond the trip at ff, and the trim gain at ss_hot, the span from code 0 to 63 over
63 (schematic, one run each, no mismatch; an empty cell was not run):

================================  ==========  ===========  ===========  =========
variant                           noise (mV)  integ. (ns)  ff dec (ns)  trim gain
================================  ==========  ===========  ===========  =========
as drawn (latch tail 0.13 um)     0.44        0.59         3.12         2.22
integration caps x 1.75           0.405       0.78         4.72         2.37
caps x 1.75 and load x 2.2        0.378       0.81         5.01
preamp tail mirror 7.5 um         0.334       1.07         5.81         1.49
latch tail 0.15 um                0.346       0.94
latch tail 0.16 um                0.325       1.08         3.33
latch tail 0.18 um                0.288       1.30         3.43         2.23
================================  ==========  ===========  ===========  =========

Larger integration capacitors slow the decision more than they lower the noise, and a longer
preamp tail lowers the trim gain until the trim range at ff would fall short of 50 mV. The latch
tail of 0.18 um keeps the trim gain and gave 0.276 mV at ff_wcs; 0.2 um gave 0.261 mV there and
was not taken. ``signoff sim benches/crossings.toml comparator --corner
slow_cold,fast_hot_low,ss_bcs,ff_wcs --samples 0 -j 2`` then met every crossing row: noise 0.229,
0.288, 0.201 and 0.261 mV, decision 2.32, 2.66, 2.76 and 3.11 ns, largest trim step 1.84, 2.16,
1.79 and 2.30 mV, trim range from -54.3/+52.7 mV (ss_bcs) to -69.9/+68.0 mV (ff_wcs). The
comparator bench at the four locked corners without mismatch gave trim ranges of -62.97/+61.13
(tt), -71.50/+69.15 (ss_hot), -60.91/+58.84 (ss_cold) and -52.66/+51.24 mV (ff), largest steps of
2.07, 2.35, 2.02 and 1.74 mV, a monotonic trim, and decisions of 2.91, 2.47, 2.33 and 3.57 ns.

With three mismatch samples a corner (``signoff sim signoff/wancal.toml comparator --corner
tt,ss_hot,ss_cold,ff --samples 3 -j 4``) the run at ff sample 1 failed again: the output did not
rise within 8 ns for an input 1 mV beyond the trip point at a common mode of 0.475 V. This time the
fault was the bench's. Printed at the end of that run, OUTP stood at 0 V and OUTN had risen, so the
input lay on the other side of the true trip point. Every search of the bench read the latch at 4
ns, while at ff sample 1 a decision takes about 4.5 ns, and read before it had resolved, the latch
gave a trip point more than 1 mV off. With the searches reading the latch at up to 6 ns (note
"Comparator bench cost") the same sample decides in 4.53 ns at most, below the 5 ns of the crossing
row, and the bench at ff with three samples completes (largest trim step 2.16 mV, decisions 2.85 to
4.53 ns); the figures at ff without mismatch did not change. Attempt 2 stands. The over-range run
at ff below full scale, which stopped in the sampling switch's isolated p-well with this
comparator, is in the note "Over-range run per side".

Model bench set-up
------------------

The first runs of the bench ``model`` (``signoff sim signoff/wancal.toml model --corner ss_cold
--samples 2``) failed at once with "unknown subckt" for ``sg13g2_buf_4``, because the bench's
``cell`` list named only the four analog blocks and signoff then left out the kit cells that the
block decks instantiate. The list now also names ``sg13g2_buf_4``, ``sg13g2_buf_2`` and
``sg13g2_inv_1``. A run without mismatch (``--samples 0``) then stopped on an empty
``SIGNOFF_SEED``; such a run draws no mismatch, and its tone now takes its noise from the fixed
seed 1.

Comparator bench cost
---------------------

The comparator bench runs at the four corners, at three mismatch samples of each and in the
planted trim fault: 20 runs a CI run, of 197 to 253 s of CPU each. Every one of its some 500
transients starts from an operating point, and ngspice's direct Newton attempt at it failed every
time before gmin stepping found it. A trial deck that searches the trip points at trim codes 0
and 63 at tt (schematic, one run each, no mismatch, with the latch tail of attempt 2 of
"Comparator noise at the fast crossings", each search transient read at 4 ns) gave:

==================  ==================  ===========================  ===========
largest step (ps)   code 0 (mV)         trim gain against 10 ps      CPU (s)
==================  ==================  ===========================  ===========
10                  -62.897             0                            90
20                  -62.933             +0.06%                       61
30                  -62.970             +0.11%                       38
50                  -63.08              +0.35%                       33
30, noopiter        -62.970             +0.11%                       35.6
==================  ==================  ===========================  ===========

With ``option noopiter`` ngspice goes to gmin stepping at once (81 iterations for the operating
point against 182), with the same trip points. The searches now step at most 30 ps, and the
decision-time runs keep 20 ps.

Reading the latch at 6 ns in place of 4 ns (note "Comparator noise at the fast crossings") costs
more: the twelve transients of the search at code 32 at ff mismatch sample 1 took 8,936 Newton
iterations read at 6 ns and 6,426 read at 4 ns (ngspice's ``rusage``), and found the trip at
-7.84 mV and -8.91 mV. Most of that time follows the decision, while the resolved latch waits for
the end of the transient. Each search transient now stops once either latch node passes 0.8 of the
supply (``stop when``), where the sign it reads is settled; the decision-time runs clear the
stops and run their whole 8 ns. On the same twelve transients the stop took 6,073 iterations
against 9,240 at tt, 7,232 against 9,251 at ff and 8,209 against 8,936 at ff sample 1, with the
same trip point each time. The whole bench at the four corners without mismatch then gave the same
figures as without the stop, but for NBIAS, which moves by up to 11 mV after a decision and is
now read at the operating point; the four runs side by side took 450 s of CPU against 648 s
without the stop (``signoff sim signoff/wancal.toml comparator --corner tt,ss_hot,ss_cold,ff
--samples 0 -j 4`` in two copies of the project, side by side).

The model's comparator deck (``wancal/blocks.py``) read the latch at 4 ns in its searches too. It
now reads it in the same way, at 0.8 of the supply or at 6 ns at the latest, and its 8 ns runs for
the integration time clear the stops. ``signoff sim signoff/wancal.toml model --corner ss_cold
--samples 2`` (schematic arrays) then gave final trim codes 44 and 31, trimmed trip points of
-0.43 and +0.18 mV, noise estimates of 248 and 258 uV rms, DNL from -0.140 to +0.086 LSB, no
missing code and SNDR 60.20 and 60.22 dB.

Over-range run per side
-----------------------

The CI run of f2c3cfe, timed from outside from the clone to the exit, took 62.9 minutes, over the
60 allowed (56.5 minutes by the README's own measure). The two over-range runs were its tail: they
started only after the runs of the locked rows, about 21 minutes in, took about 26 minutes each,
and from 41 to 47 minutes nothing else ran. Each run converted a normal input, +1.05 V, -1.05 V
and the normal input again, so the conversion right after the input below full scale followed
another over-range input, not a normal one, and was never judged.

The bench ``overrange`` now converts a normal input, one over-range input and the normal input
again. SIGNOFF_SIDE, from the rows' ``at``, picks +1.05 V or -1.05 V, and each side is its own run.
overrange_high reads the over-range code at +1, overrange_low at -1, and overrange_recovery, at
each side, the difference of the codes before and after. Finding 18 of the design review asks
that the next conversion after an over-range input be right, and each side is now judged on its
own. Four shorter runs replace two, and run side by side.

The first four runs (``signoff sim signoff/wancal.toml overrange --corner ff,tt --at side=1,-1 -j
4``, schematic blocks with the extracted arrays, with the comparator of attempt 2 of "Comparator
noise at the fast crossings") gave 1023 and 0 with 668 before and after at tt, and 1023 with 669
before and after at ff. At ff below full scale the run stopped with "timestep too small" at 1.504
us, at the sampling edge of the last conversion, in the deep-well diode of the P-side sampling
switch's isolated p-well: the stop of the notes "Over-range input stopped the transient" and
"Overrun pilot stopped in the isolated p-well", at xtrtol 7. As in those notes, the same deck ran
through with xtrtol 4, which the bench now sets for its own runs: 669, 0 and 669
(``signoff sim signoff/wancal.toml overrange --corner ff --at side=-1``). The circuit is
unchanged, and the stop stays the open part of finding 18. Each run at xtrtol 7 took about 990 s
of CPU with eight runs on the 8 cores, and the run at xtrtol 4 took 1,123 s with four to seven.
The four runs at xtrtol 4 then gave the same codes at tt and ff (``signoff sim
signoff/wancal.toml overrange --corner ff,tt -j 4``), and in the CI runs of bf3fa78 and f451c6f they
took 1,197 to 1,336 s of CPU each.

CI with three runs a core
-------------------------

The CI run of bf3fa78 (``.ci/run`` on a clean clone, empty HOME, started 2026-12-25 13:37 UTC), the
first with the over-range runs one a side and the comparator bench's stops, took 55.2 minutes with
exit 0: its spec group 48.1 minutes and its faults 6.2. The over-range runs still started only 21
to 26 minutes in, after every locked row's run, and the last of them ended at 49 minutes; the four
comparator runs of the trim fault went two at a time. CPU of its ngspice runs, read from ``/proc``
every 20 s: wake 405 to 449 s, convert 1,127 to 1,419 s, over-range 1,287 to 1,336 s, comparator
87 to 147 s, about 20,300 s in all. A model of the schedule, with each run's CPU from that record
and the cores shared evenly among the runs, put the spec group within two minutes of the CPU's
floor whatever the number of runs signoff starts; the faults, which share the cores that signoff
is given, gain most.

``.ci/run`` now gives signoff three times the machine's cores. Each run is one single-threaded
ngspice, so some 24 runs share the 8 cores at the start, the over-range runs start 6 to 11 minutes
in, and the trim fault's four runs go at once. The SAR and flow benches, whose runs may now take up
to three times their CPU in wall time, have time-outs of 60 and 30 minutes. The CI run of f451c6f
(clean clone, empty HOME, started 14:33 UTC) took 50.8 minutes with exit 0 and the same value for
every row as the run before: spec group 47.5 minutes, faults 2.2 minutes. Sharing the cores three
ways cost little CPU: the whole-converter runs took 1,066 to 1,391 s, as before, and the short
comparator runs 117 to 168 s against 87 to 147 s.

The CI run of 58ec342 (started 15:27 UTC), which changed only documents, comments and the reason
text of ``signoff/pending``, took 55.2 minutes with exit 0 and the same value for every row: spec
group 51.6 minutes, faults 2.6. Its user CPU was 374 minutes against 368, so the same work got
fewer core-seconds per minute of wall time; the machine's CPU counters showed 5,389 s of time
stolen by its host since boot, read after the runs. The CI time therefore varies by some 4 minutes
between runs of the same project, and the margin to 60 minutes is 4.8 minutes by the slower run.

Gate-level controller in the wake bench
---------------------------------------

The controller's ``cmp`` reaches its trim flip-flops 0.13 to 0.33 ns ahead of STROBE, and the
routed netlist closes with 0.149 ns of setup slack at the slow Liberty (1.08 V, 125 C), but every
whole-converter run simulates the controller as RTL in d_cosim. ``make wake-gates`` runs the wake
deck with the routed gate-level netlist of the stock flow on VDDL in place of d_cosim (command
bench ``wake_gates``, the same stimulus, the same post-processing). Both were run outside CI at
ss_cold and ff without mismatch, with the comparator and the sampling switches on their
schematics and the first drawing of the array extracted (``signoff sim`` of ``wake_gates`` and
``wake`` with ``--samples 0``, on the tree of commit 2196683):

========= ================== ========== ================== ======== ===================
corner    controller         trim code  READY after EN     code     first valid code
========= ================== ========== ================== ======== ===================
ss_cold   RTL in d_cosim     31         211.38 ns          512      565.7 ns
ss_cold   gate-level netlist 31         211.04 ns          512      565.6 ns
ff        RTL in d_cosim     31         158.02 ns          512      545.1 ns
ff        gate-level netlist 31         157.32 ns          512      545.1 ns
========= ================== ========== ================== ======== ===================

The trim code and the code agree at both corners, and READY differs by less than a nanosecond,
which is the delay of the kit's cells against the bridges' 100 ps edges. No design failure was
seen.

Drawn sampling switch
---------------------

``scripts/layout_bootstrap.py`` draws ``wancal_bootstrap`` from the kit's PCells and standard
cells. The devices stand in one row below a channel of Metal2 lines, one line a net: the substrate
NMOS (discharge), the isolbox with the five NMOS whose body is cb, and one NWell on ct with the five
PMOS. The boost capacitor sits above the channel over the devices on cb, and the kick capacitor
over the latch. The kit cells stand in one abutted row below the devices, their pins raised to the
lines on Metal3. The cell measures 34.4 by 39.7 um. The isolbox ring is closed on Metal1, so the
combs from the devices inside cross it on Metal2. Every net's line carries its label, so the benches reach ct, gate, cb, x, xb, discharge,
kick, reset, pdb, trkb and restore1 to restore3 by their schematic names.

Magic's extraction rules for the kit hold no isolbox, so ``scripts/extract_bootstrap.py`` writes
the netlist that is simulated: Magic's devices and wiring capacitance, and an isolbox of the drawn
marker's size on the nets traced from the inner p-well, the ring and the substrate. The schematic's
isolbox is 15 by 7 um, the size that holds the row of five devices, against 12 by 12 um before.

The first drawing, with the capacitors to the right of the kit cells, did not track at all once
extracted. Its wiring put about 20 fF on x, 6.6 fF of it to
xb, and the 55 fF kick capacitor then pulled x to 0.63 V at tt and the latch did not flip, so the
switch never conducted (track_error_lsb 512 LSB). With the analog lines at twice the pitch and an
8 um kick capacitor (97 fF) tt tracked, but ss_hot, ss_cold and ff still did not. On the present
floor plan a 10 um capacitor flipped the latch at every corner and a 9 um one failed at ss_cold, so
the kick capacitor is now 12 um (216 fF), about a fifth above the smallest that works.

The drawn switch loses some of its boost to the wiring on ct (14 fF) and on the gate (9 fF), so
its on-resistance rises by about a quarter. The larger kick capacitor also lifts x further at the
edges of CKS, which sets v_stress_max: 1.48 V at ff on the extracted switch, 0.1 V above the peak of
the ringing supply (1.38 V). The figures below are from ``signoff sim
signoff/wancal_bootstrap.toml bootstrap``, with and without ``--schematic``, both with the 12 um
kick capacitor, and the whole configuration passes but for lvs (``signoff run
signoff/wancal_bootstrap.toml -j 2``, 51 s). One extracted run of the bench costs 16 s of CPU at tt,
the schematic 13 s.

Drawn comparator: wiring on the integration nodes took the trim range
---------------------------------------------------------------------

The comparator is drawn by ``scripts/layout_comparator.py`` in nine rows of the kit's PCells, each
row with a channel of Metal2 lines above it and Metal3 tracks joining the channels. The first
drawing stacked the rows in the order of the signal (trim drivers, tail, input pair in two rows,
trim groups, loads, latch), so the integration nodes ran on 60 um Metal3 tracks from the input
rows to the latch, beside the tracks of the trim bits. Magic put about 28 fF on each integration
node, 7.9 fF of it to ``trim_b4`` alone, and 16 fF on each latch node, against the schematic's
wire loads of 2 fF and 1 fF. The comparator bench on that extraction (``signoff sim
signoff/wancal_comparator.toml comparator --corner tt``) read a trim range of -52.6/+51.0 mV
against -63.7/+61.8 mV on the schematic without wire loads, and a decision of 3.97 ns against
2.85 ns.

The trim groups and the first half of the input cross-quad now share one row and one channel, the
second half sits with the loads, and the latch rows follow. The integration lines take the lowest
lines of each channel, in turns from one channel to the next, and the lines and track slots beside
them and beside the latch lines stay empty along their length. Each trim bit's track rises under
its group. That left 16 to 21 fF on the integration nodes. Each half of the input pair was first
drawn as four single-finger pieces, which gives every piece its own drain and about twice the
drain junction of the schematic's four-finger device on the integration node; two-finger pieces in
a 2 by 2 cross-quad share the drain as the schematic does, and brought the nodes to 15 to 16 fF.
The trim range at tt was then -58.7/+57.0 mV, still 8.5% short of the schematic.

Drawn comparator: load narrowed to hold the trim gain
-----------------------------------------------------

The trim gain follows the total capacitance of the integration nodes, and the trim range at ff
(+51.24 mV against 50 mV) and the largest step at ss_hot (2.35 mV against 2.4 mV) leave about 2% of
it either way. The load (``xload_p``, ``xload_n``) is therefore narrowed so that load and wiring
together hold the total that the schematic had with its 2 fF estimate. On the schematic at tt, a
load of 5.1 um in place of 7.1 um raised the trim range by 8.2% (+61.84 to +66.90 mV), and the
drawn wiring cost 8.5% to 8.9%, so the load is now 5.1 um. The drawn cell measures 3,628 um2 and
carries 16.7 and 15.8 fF on its integration nodes and 9.0 and 9.8 fF on its latch nodes. The table
compares it with the schematic as it stood before it was drawn (load 7.1 um and the wire loads),
from ``signoff run signoff/wancal_comparator.toml`` and the same bench on that schematic at the
four corners, no mismatch (schematic / drawn):

.. list-table::
   :header-rows: 1

   * - Corner
     - track_error_lsb, schematic
     - track_error_lsb, extracted
     - ron_max_ohm, schematic
     - ron_max_ohm, extracted
     - v_stress_max (V), schematic
     - v_stress_max (V), extracted
   * - tt
     - 0.029
     - 0.023
     - 147
     - 185
     - 1.47
     - 1.37
   * - ss_hot
     - 0.013
     - 0.015
     - 215
     - 294
     - 1.35
     - 1.27
   * - ss_cold
     - 0.008
     - 0.012
     - 185
     - 270
     - 1.36
     - 1.30
   * - ff
     - 0.053
     - 0.042
     - 114
     - 136
     - 1.56
     - 1.48

Signoff 1.6c cannot judge the layout against the schematic by its lvs check, because its
schematic reader knows no isolbox. The pex check holds the extracted netlist to the schematic
instead (ports, nets, device kinds and sizes), and lvs stands in ``signoff/pending`` with that
reason. The kit's own KLayout deck finds the isolbox (105 um2, 44 um of perimeter), but it joins its
buried layer to nothing else, so its second terminal is a net of its own there. A wiring slip
stops the pex check with an error, which signoff counts as no catch, and so does a size slip: a
layout script that drew the kick capacitor at 6 um in place of the schematic's 12 um was refused
with "xkick is cap_cmim area=144 in the schematic and area=36 in the layout" as an error of pex
and of every tracking run, not as a failed item. The planted layout fault
(``tests/faults/bootstrap_wells_too_close.patch``) is therefore a spacing slip that DRC catches,
and no layout fault of this cell is caught by LVS or by the tracking row while lvs cannot run.

   * - corner
     - trim range (mV)
     - largest step (mV)
     - monotonic
     - decision (ns)
     - integration (ns)
     - noise estimate (uV rms)
   * - tt
     - -62.97/+61.13 / -62.92/+61.37
     - 2.07 / 2.07
     - yes / yes
     - 2.91 / 3.63
     - 1.94 / 2.29
     - 232 / 207
   * - ss_hot
     - -71.50/+69.15 / -71.31/+69.43
     - 2.35 / 2.35
     - yes / yes
     - 2.47 / 3.86
     - 1.54 / 2.40
     - 295 / 235
   * - ss_cold
     - -60.91/+58.84 / -60.58/+58.98
     - 2.02 / 1.98
     - yes / yes
     - 2.33 / 3.77
     - 1.54 / 2.46
     - 252 / 201
   * - ff
     - -52.66/+51.24 / -53.03/+51.99
     - 1.74 / 1.79
     - yes / yes
     - 3.57 / 3.87
     - 2.24 / 2.33
     - 172 / 172

The latch nodes still carry about nine times their old estimate, so the latch takes over later:
the integration time and the decision are longer, most at the slow corners, and the noise
estimate, which integrates up to 1/(2 t_int), is lower. With the drawn comparator in a copy of the
models configuration, its bench at ff with three mismatch samples gave a largest step of 1.65 to
2.07 mV, a monotonic trim and decisions of 3.26 to 4.63 ns, inside the searches' 6 ns.

The schematic alone now has about 14 fF less on each integration node than the drawn cell. On it
the bench at ss_hot reads a trim range of -78.34/+75.76 mV and a largest step of 2.59 mV, above the
2.4 mV of the row trim_step, so the trim rows hold only where the extracted comparator is simulated
(its ``layout`` key in the models configuration).

Model's array weights with the reference lines under the sheet
--------------------------------------------------------------

With the redrawn array the model bench read dnl_low at -0.65 LSB at ss_cold, mismatch sample 1,
against -0.22 LSB on the first drawing, and the weights of the p and n sides, equal before,
parted: group 0 read 1.056 units on the p side and 0.96 on the n side. The array bench of the
same layout gave every group within 0.06 LSB of its binary weight. The model's array deck finds
each group's share of the top plate from an .ac with VREFP and VREFN driven in antiphase. The
redrawn array runs its reference lines under the unit sheet, so they couple into both top plates
in phase, by the same amount in every group's run (8.93e-5 of the plate on the p side and
-8.92e-5 on the n side), which a conversion never sees because the references are held. The deck
now runs the .ac once with every group on VCM and takes that response off each group's
(``wancal.blocks.array_figures``, with a test). The p and n weights then agree within 0.1%, and
the model bench at ss_hot and ss_cold over five samples each read dnl_low -0.41 LSB at worst
(ss_cold sample 5), dnl_high +0.03 LSB and no missing code (``signoff sim`` of ``model``, the
three cells extracted).

Model bench: trip point outside its common-mode window
------------------------------------------------------

With the comparator drawn, the model bench stopped at ss_cold, mismatch sample 3, because the
trimmed trip point at an input common mode of 0.525 V lay more than 2.56 mV from the one at VCM
(+2.8 mV at 0.475 V and below -2.1 mV at 0.525 V, against at most 0.5 mV on the schematic). The
mismatch draw of the extracted comparator differs from the schematic's, since its devices are
numbered anew, and sample 4 at ss_cold also moved by 1.4 to 1.9 mV. The search window at the
ends of the common-mode range is now 5.12 mV each way. A common-mode shift of this size moves the
codes of inputs at 0.475 and 0.525 V by about one LSB at that sample; the convert bench, which
converts inputs at those common modes, draws no mismatch. In the model bench of the CI run of
dd3f074 (started 2026-12-27 03:09 UTC) the move at that sample is +2.30 mV at 0.475 V and
-3.02 mV at 0.525 V, so at the ends of the range the offset after trim can exceed the limit of
plus and minus 2 LSB that the wake bench meets at 0.5 V. No circuit change was made: the
datasheet gives the offset after trim at an input common mode of 0.5 V and says that it moves at
the ends.

Layout builds of the planted faults broke each other
----------------------------------------------------

Two faults whose builds remake the layouts ran at the same time, and one stopped in the kit's
PCell library, which writes and removes fixed file names in the temporary folder while it loads
(``/tmp/bondpad_code_pre.py``). ``wancal/layout.py`` now gives each layout script a temporary
folder of its own before it loads the library; four layout scripts started together then ran
through.

Model's switch deck on the extracted switch
-------------------------------------------

The model's sampling-switch deck sets the hold state of each switch with a .nodeset that named
the nets inside the kit's delay cells. Those nets have no names in the switch's extracted netlist,
and ngspice stopped with ".nodeset syntax error" after dropping them. The .nodeset now names only
the nets that the switch's layout labels.

Whole converter with the extracted switch
-----------------------------------------

With all three drawn cells extracted, the CI run of c2b94c2 lost four whole-converter runs to
"timestep too small" in the diodes of the switch's isolbox (``xbootp.xwell.xdpwdnw``, the
instances dinner and dinrevl): the convert runs at tt (609.7 ns) and ff (1.12 us) and the wake
runs at ff, mismatch samples 1 (169.6 ns) and 3 (230.1 ns). The same convert deck at tt had run
through in the work tree a few hours before; its extracted switch differed only in the order of
Magic's capacitors, so the stop depends on the numerical path, as the stops of the schematic
switch at xtrtol 7 did (notes "Over-range input stopped the transient" and "Overrun pilot
stopped in the isolated p-well"). The two wake decks of the CI run were run again with one
change each (ngspice alone, the CI run's deck and cells):

=========================================== ======================= =======================
change                                       ff, sample 1            ff, sample 3
=========================================== ======================= =======================
none (CI run)                                stopped at 169.6 ns     stopped at 230.1 ns
xtrtol 4                                     stopped at 547.1 ns     not run to the end
rshunt 1e12                                  stopped at 169.7 ns     stopped at 230.1 ns
gmin 1e-10                                   stopped at 217.1 ns     not run to the end
itl4 100, and 40                             stopped at 169.6 ns     stopped at 230.1 ns
no junction areas on the extracted devices   stopped at 193.8 ns     ran through
no wiring capacitance in the switch          stopped at 144.5 ns     stopped at 230.1 ns
reltol 1e-4                                  ran through             ran through
schematic switch in place of the extracted   ran through             ran through
=========================================== ======================= =======================

Only reltol 1e-4 ran the extracted switch through, at about 1.8 times the CPU of a wake. The
schematic switch was no way out either: a CI run with the models configuration on the switch's
schematic (commit ea9f6b7, stopped once the fault was seen) lost the wake run at ff, mismatch
sample 2, at 528.1 ns in the same diode. Since neither the wiring capacitance nor the junction
areas are the trigger, the cause lies in how these leakage diodes without junction capacitance
(one of them with 500 kOhm in series) meet the time step, and it is not found.

The wake, convert and over-range decks therefore run at reltol 1e-4 at tt and ff (VDD above 1.1 V), where
every stop was seen, with the switch extracted; the slow corners, which never stopped, keep the
default. The over-range decks, which run only at tt and ff, take it on top of their xtrtol of
4: on the sorted netlist the run at ff, side -1, stopped at 1.537 us in the same diode with
xtrtol 4 alone, although all four had run through in the CI run before the sort. ``scripts/extract_bootstrap.py`` also sorts and renumbers Magic's elements, because Magic
orders them differently from one run to the next, and the order alone moved the time steps: the
same convert deck at tt ran through in the work tree and stopped in CI. With the sorted netlist
and reltol 1e-4 the three wake runs at ff ran through (offset 0 LSB in each, wake bound 836 to
1018 ns) at 16.9 to 17.9 minutes of CPU each, 2.2 times the 7.6 to 8.6 minutes of a wake at the
default (``signoff sim`` of ``wake`` at ff with three samples, eight runs sharing the cores). That
puts CI over its 60-minute limit (README, "Cost of CI"); a fix at the cause would give it back. The
tighter tolerance was later replaced by a smaller step at ff and a retry (note "Whole converter:
runs that stop at one point").

Whole converter: runs that stop at one point
--------------------------------------------

The isolbox diodes only report these stops. The wake deck of the CI run of c2b94c2 at ff, mismatch
sample 1, stopped at 144.5 ns with no isolbox in the switch at all ("cause unrecorded"), during a
warm-up decision: OUTN had risen from 0.08 to 1.18 V in two accepted steps of 100 ps, and from that
point Newton failed at every step down to 1.25e-22 s. The convert deck of this tree at ff, run with
the trapezoidal rule, stopped the same way at 117.74 ns, where RSTN releases the logic and CALSH
rises. From such a point no setting of the Newton loop helps: itl4 100, and Sparse in place of
KLU, stopped at the very same time. Any change to the steps before it avoids it. These runs were
made with ngspice alone on the run folders' decks, to 175 ns for the wake and 200 ns for the
convert deck:

===========================================  ==================  =================  ====
change                                       wake, ff, sample 1  convert, ff        CPU
===========================================  ==================  =================  ====
none, gear                                   stopped 169.6 ns    ran through        1
none, trapezoidal rule                       ran through         stopped 117.74 ns  1.0
trapezoidal, no isolbox                                          ran through
trapezoidal, ideal 20 Ohm damping resistors                      ran through
trapezoidal, no bond-wire inductance                             ran through        0.6
trapezoidal, bridge edges 200 ps                                 ran through
trapezoidal, bridge input delay 1 or 100 ps                      stopped 117.74 ns
maximum step 50 ps                           ran through                            1.4
maximum step 30 ps                           ran through                            2.0
xtrtol 1                                     ran through                            1.7
gear of order 1                              ngspice crashed     ran through        3.0
reltol 1e-4                                  ran through         ran through        2.0
reltol 1e-4 and xtrtol 70                    ran through         ran through        1.9
===========================================  ==================  =================  ====

With reltol 1e-4 and xtrtol 70 the run takes as many points as at the default and still costs
1.9 times the CPU, so the price of the tighter tolerance lies in Newton's iterations. With the
trapezoidal rule ``signoff sim`` at tt and ff ran the six wake runs, convert at tt and at 4 MS/s
(codes 25, 344, 668 and 987, 46.97 uW, 1.424 pC) and both over-range runs at tt through, and lost
convert at ff (also at 4 MS/s) and over-range at ff, side +1. About one run in four at tt and ff
stops under either rule.

At ff the default stops nearly always. With the retry below, ``signoff sim`` at ff stopped gear in
the wake runs of samples 1 and 3 (144.5 and 135.3 ns), in convert (584.9 ns, then the trapezoidal
rule at 117.74 ns) and in both over-range runs of the per-side bench (602.4 ns). With a largest
step of 50 ps at ff, the three wake runs (offset 0 LSB each) and convert at 4 MS/s (code error
0.31 LSB) ran through without a stop. The other runs at ff, and the retries at tt, were ended
unfinished to free the cores for CI. At tt with 100 ps, gear stopped convert at 4 MS/s (559.7 ns) and the over-range run
(1.126 us) of the bench below, while the three wake runs and convert ran through. The decks therefore take at
most 50 ps at ff (VDD above 1.3 V) and 100 ps elsewhere.

The whole-converter benches also retry (``wancal/deck.py``). A run that stops with "timestep
too small" is run again with the trapezoidal rule, and then with gear at reltol 1e-4, which never
stopped. The log of each stopped run stays in the run folder, and the bench prints ``stops``, the
number of runs that stopped before the one that gave its figures. Every corner runs at the
default tolerance, so a run costs what it did before the switch was drawn unless it stops or runs
at ff. The wake bench became a command bench (``wancal/benches/wake.py``) to retry. The over-range decks went
back to the configuration's xtrtol of 7.

Overrun sweep on the drawn cells
--------------------------------

``make overrun`` was run again with the comparator, the switch and the array extracted (the tree
of this note, configuration ``benches/overrun.toml``, gear and xtrtol 4, 2026-12-26). The drawn
comparator's slower latch moved the grant of the tenth decision 18 ns later at tt and 29 ns later
at ss_cold. No run stopped.

======  ========================  ========================
step    tt (grant 162.8 ns)       ss_cold (grant 194.0 ns)
======  ========================  ========================
-0.5    no DONE, D kept (0)       no DONE, D kept (0)
-0.4    no DONE, D kept (0)       DONE, 332
-0.3    DONE, 331                 DONE, 332
-0.2    DONE, 331                 DONE, 332
-0.1    DONE, 691                 DONE, 691
+0.0    DONE, 691                 DONE, 691
+0.1    DONE, 691                 DONE, 691
+0.2    DONE, 691                 DONE, 691
+0.3    DONE, 331                 DONE, 332
+0.4    DONE, 331                 DONE, 332
+0.5    DONE, 331                 DONE, 332
======  ========================  ========================

The pilots gave codes 331 and 691 at tt (grants 162.81 and 163.17 ns after the sample edge) and
332 and 691 at ss_cold (193.95 and 194.4 ns). Every step of both corners gave one of the two
allowed outcomes, 9 of 11 with DONE at tt and 10 of 11 at ss_cold, the same pattern as on the
schematic comparator, and no step gave a mixed code or a DONE with a wrong code.

CI time with the drawn cells
----------------------------

The CI run of b0e7c36 passed in 78.4 minutes, over the 60 allowed. Its ngspice runs used 467
minutes of CPU (README, "Cost of CI"), so eight cores cannot finish them in less than 58 minutes.
The locked rows' runs start first, and with three runs a core the two over-range runs started 8
minutes in. Each took 44 minutes of CPU, the longest of all: at tt the gear run stopped at
1.144 us and the trapezoidal run then went through, and at ff the 50 ps step made the run dearer, as
it made the wake runs (11.1 to 12.5 minutes at ff against 8.2 to 9.1 at the other corners). The spec check ended 73 minutes in, and the planted faults added 4 minutes (the four
comparator runs of the trim fault).

Two things would bring it back, and neither was done in this run. The first is the placement of
the long runs: four over-range runs of one side each (about 22 to 27 minutes of CPU) in place of
two of both sides, and the long runs of the command benches started ahead of the short ones. A
model of the run that shares each core among its runs put the CI run at 66 to 74 minutes and such
variants at 60 to 67, so the placement alone is not enough. The second is the CPU. In a search of
the comparator bench the operating point before each transient took a quarter of the CPU
(12 searches at tt, ngspice alone); a node set from one operating point saved only 6%, and KLU was
slower than the default solver on this cell. Device bypass does not apply to the OSDI models, and
made no difference to a wake run at tt.

Cost of the whole-converter runs
--------------------------------

The wake deck of the CI configuration at tt (three cells extracted, gear, KLU, xtrtol 7, 100 ps)
was run alone in ngspice with ``rusage all``: 535 s of analysis, of which 474 s loading the matrix,
that is evaluating some 2,240 PSP transistors (1,494 of them in the SAR logic) 32,222 times, at
14.7 ms an iteration; factoring and solving the 9,249 equations took 37 s. 5,415 of its 8,295
accepted points sat at the 100 ps step, 541 of its 666 ns: within each 16.5 ns decision cycle of
the conversion the comparator, the logic and the array move for about 6 ns, and the 10 ns beside
them run at the largest step. The cost is therefore Newton iterations times the transistors, and
only the iterations can be cut.

Variants of the same deck, one run each on copies (ngspice's counts; CPU seconds are not
comparable between them, as up to five shared the cores):

============================================  ==========  ====================================
variant                                       iterations  result
============================================  ==========  ====================================
tt, as in CI                                  32,222      code 512, TRIM 31, READY 276.76 ns
tt, trapezoidal rule                          31,568      the same
tt, vntol 10 uV / 100 uV                      32,088 /    the same
                                              31,645
tt, abstol 100 pA                             29,895      the same
tt, xtrtol 10                                 29,487      the same
tt, xtrtol 10 and abstol 100 pA               27,112      the same, READY 276.62 ns, DONE
                                                          within 0.22 ns
tt, xtrtol 15 and abstol 100 pA               --          stopped at 555.7 ns, timestep too small
tt, largest step 200 ps / 500 ps / 1 ns       --          stopped at 122.7 / 105.4 / 122.1 ns
ff (50 ps), as in CI                          45,407      code 512, TRIM 31
ff (50 ps), xtrtol 10 and abstol 100 pA       39,715      the same
ss_cold, as in CI                             33,658      code 512, TRIM 31, READY 334.90 ns
ss_cold, xtrtol 15 and abstol 100 pA          25,149      the same, READY 335.27 ns
============================================  ==========  ====================================

The runs with a larger step stopped where the SAR logic's latches first power up behind their
supply switch (105 ns) or where the power block's Schmitt trigger flips (122 ns), each time with
ngspice naming the isolated well's diode, as in the note "Whole converter: runs that stop at one
point". xtrtol 15 cut the iterations further (22,961 against 25,291 for xtrtol 10 at tt, with EN
moved to 20 ns) but stopped the run at tt above, so the configuration takes xtrtol 10, and the
whole-converter decks (``wancal/deck.py``) take abstol 100 pA, a ten-thousandth of the 1 uA bias.
Newton's voltage test, reltol 1e-3 and vntol 1 uV, is unchanged. The block benches keep ngspice's
abstol of 1 pA.

EN at 20 ns and the first sampling edge at 300 ns in place of 100 and 400 ns saved a further 7%
at tt but was not kept: READY came 7 ns later, as the bias pin had had less time to settle, and at
ss_cold READY rose 282 ns after EN, after the sampling edge at 300 ns, so the run reached its stop
time with no conversion. With EN at 100 ns, READY at ss_cold leaves 65 ns before the edge at
400 ns.

The overrun bench (``make overrun``, outside CI) runs through the same ``deck.run`` and so now has
the 100 pA abstol too; its record in "Overrun sweep on the drawn cells" was made before.

Comparator search with a predicted step
---------------------------------------

Each comparator run searched the trip point of all 64 trim codes by bisection, 7 transients for
each code from 1 on, each with its own operating point: 441 of its some 530 transients. The steps
of a binary-weighted trim repeat with the carry: every code with the same count of trailing zeros
steps by nearly the same amount. In the runs at tt and ss_hot (nominal and mismatch sample 1), the
step of the last code of the same carry predicted each step within 3 cells of the 47 uV grid.

The bench now searches the 16 cells around that prediction first, with 4 halvings that land on the
grid of the whole window. A cell found inside them is the one that 7 halvings of the whole window
find; one found on their edge, short of the window's own ends, may lie beyond, and the whole window
is then searched again; ``widened_searches`` counts those. Codes 1, 2, 4, 8, 16 and 32, the first
of each carry, are searched whole. The trip points of all 64 codes and every figure of the bench
were the same as before, to the last printed digit, at tt (nominal) and ss_hot (nominal and
sample 1, the run of the largest step, 2.96 mV), with no widened search. The run at tt took
142 s against 202 s (one run each, ``signoff sim``).

CI with the long runs first
---------------------------

The CI run of 412c615 (clean clone, empty HOME, started 2026-12-26 09:56 UTC) was the first with
the whole-converter decks at abstol 100 pA and xtrtol 10, the comparator search from a predicted
step, the models configuration given five runs a core and its wake runs at nice 10. It passed in
60.1 minutes with exit 0: build and tests 1.2 minutes, the models configuration's spec check 54.5
and its faults 4.3. Its ngspice runs took 404 minutes of CPU against 467 in the CI run of b0e7c36
(CPU read from ``/proc`` every 20 s):

=========================  ====================  ==================
bench                      CPU a run, b0e7c36    CPU a run, 412c615
=========================  ====================  ==================
wake, tt and slow corners  8.2 to 9.1            7.3 to 8.4
wake, ff                   11.1 to 12.5          10.6 to 12.1
convert, tt and slow       25.0 (ss_hot) and up  21.6
convert, ff                36.9                  33.1
convert, 4 MS/s            19.5                  18.0
over-range, tt             44.1 (one stop)       34.3 (one stop)
over-range, ff             44.6                  40.6
comparator                 3.2 to 4.0            2.5 to 3.1
=========================  ====================  ==================

The over-range run at ff, 40.6 minutes of CPU, ended last, 54 minutes in: the wake runs gave way,
but the 16 comparator runs, the model runs and the other three configurations shared the cores
with it for the first 15 minutes, when each of some 35 runs had a fifth of a core. The trim fault
then took 4.3 minutes, as its faulted comparator widened 24 to 30 of its searches.

Five changes followed, and the next CI run measures them:

- the comparator runs of the models configuration run the same deck as a command bench
  (``wancal/benches/comparator.py``) that gives way like the wake runs; at ss_hot, nominal and
  mismatch samples 1 and 2, its trip points were the same as the deck's, to the last digit;
- the three other configurations run at nice 5 in ``.ci/run``;
- the trim fault moved to the comparator's own configuration, with a project row
  trim_monotonic there; its spec check ends some 15 minutes in, so the fault's runs no longer
  come after the models configuration's;
- the array bench takes steps of up to 200 ps in place of 20 ps (see the comment in
  ``benches/array.sp``): 47 s against 258 s at tt, weight_error 0.1099 against 0.1080 LSB;
- the ff corner keeps 50 ps: the wake runs of ff samples 1 to 3 and the convert and over-range
  decks of the CI run, run again at 100 ps with the new tolerances, all five stopped with
  "timestep too small", at 199 to 515 ns.

The CI run of e1039fd (clean clone, empty HOME, started 2026-12-26 11:21 UTC), with those
changes, passed in 57.4 minutes with exit 0: the models configuration's spec check 54.9 minutes
and its faults 1.4, the comparator configuration's spec check 17.2 minutes and its faults, the
trim fault among them, 18.8 more, beside the models configuration's runs. Its ngspice runs took
409 minutes of CPU. In the first 19 minutes each long run had about 0.56 of a core, against 0.27
in the run of 412c615, and the over-range run at ff again ended last, 55 minutes in, with 41.4
minutes of CPU; the wake run of ff sample 1, which gave way to it, ended within a minute of it. The faulted
comparator runs took 4.0 to 4.2 minutes of CPU each. Every row gave the same value as in the run
of 412c615 except the array's, whose bench now takes steps of up to 200 ps: weight_error 0.110,
0.083 and 0.133 LSB at tt, ss_cold and ff against 0.108, 0.079 and 0.137. The margin to 60
minutes is 2.6 minutes; eight cores need 51 minutes for the CPU alone, so a larger margin needs
less CPU, most of all in the over-range run at ff and the wake runs at ff, whose 50 ps step
(kept, as every run at 100 ps stopped) costs about 40% more than 100 ps.

Wake during a supply ramp
-------------------------

With EN tied to VDD while VDD ramps up, the trim search runs before VDD reaches 1.08 V and keeps a wrong trim code until EN falls and rises again. The cause
is the reset delay of ``wancal_power`` (rhigh into the MIM capacitor, then the Schmitt trigger):
it follows VDD and watches no supply level. The specification asks for nothing below 1.08 V, so
the circuit is unchanged; the fix is in the datasheet and the README, which require EN low until
VDD is within 1.08 to 1.32 V. No bench of the project ramps VDD with EN high; this case was not
run here.

CI on a slower machine
----------------------

Two CI runs of dd3f074 on a clean clone with an empty HOME, on 2026-12-27, failed. The runs
started at 01:30 and 03:09 UTC ended with exit 1 after 93.9 and 93.7 minutes, and a third, of 023a976 (the same
code, started 04:47 UTC), failed in the same way after 93.9 minutes. The code is the
same as that of e1039fd, whose CI run passed in 57.4 minutes. On this machine each ngspice run
took 1.6 to 2.2 times the CPU of that run. These figures are from ``/proc``, read every 20 s in the
run started at 03:09:

- convert at tt 38.5 minutes against 23.7, at ff 57.8 against 35.4;
- over-range at tt 58.4 against 35.1;
- wake 12.9 to 14.6 minutes at tt and the slow corners against 7.5 to 8.4;
- the faulted comparator runs 6.9 to 7.3 against 4.0 to 4.2;
- SAR logic at ss_cold 17.8 against 8.3, power-down 3.7 against 1.7, array 1.8 to 1.9 against
  0.9 to 1.0.

The over-range run at ff (65.7 minutes of CPU when it was stopped) and the wake runs at ff, sample
1 to 3 (about 17.6 minutes each, after giving way to the long runs) passed signoff's 90-minute limit
of a command, so the rows offset_trimmed, wake_time and the three over-range rows gave no value. In the
comparator's configuration, runs at nice 15 passed ngspice's 30-minute limit: in the first run the
ff run of its spec check, and in the second the tt runs of the trim fault. Every row that gave a
value in the second run gave that of the CI run of e1039fd: the table of electrical
characteristics typed from its values differs from the committed one only in the rows without a
value. trim_step_mismatch still reads 2.96 mV and stands in ``signoff/pending``.

The machine is not slower for sharing its cores: the array deck of a CI run folder at tt, run in
ngspice on copies, took 99 s of CPU alone and 92 to 101 s each with eight copies at once, against
0.9 to 1.0 minutes in the CI run of e1039fd. Its ngspice runs spend 55% of their time in the PSP
model's code (``perf`` on the wake deck at tt, first 150 s), so the cost is still device
evaluations.

The fix is to the time-outs, which the project's configurations set: the wake, convert,
over-range and comparator command benches of ``signoff/wancal.toml`` may run 180 minutes, and the
comparator runs of ``signoff/wancal_comparator.toml`` 120. No limit, row, corner or deck changed.
The CI run of 4e5c3df (clean clone, empty HOME, started 2026-12-27 08:10 UTC, the same machine)
passed with exit 0 in 98.3 minutes, over the 60 allowed, and every row gave the value of the CI run
of e1039fd (the table of electrical characteristics typed from it differs from that run's only in
the conditions of offset_trimmed). Its ngspice runs took 709 minutes of CPU; the over-range run at
ff, 70.5 of them, ended last, some 96 minutes in, and the wake runs, which gave way, took 12.8 to
16.1 each and ended 87 to 95 minutes in. The CI run of 1b4b710 (the same code and machine,
started 09:53 UTC) passed in 87.3 minutes with the same table.

CI on this machine stays over 60 minutes. Eight cores need 89 minutes for the CPU, so it fits only
with some 40% less, and the over-range and convert runs at ff each need more than 60 minutes of
one core. The 50 ps step at ff costs about 40% more than 100 ps ("Cost of the whole-converter
runs"), and in the wake deck at tt 5,415 of 8,295 accepted points sat at the largest step, where
little moves (the same note); a shorter CI needs fewer points there, which ngspice's one largest
step for the whole transient does not give.
