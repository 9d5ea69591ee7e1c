Design review
=============

The plan of the converter was reviewed before any circuit was drawn, and again later from the
specification and the plan alone. Each finding below was worked through a concrete case, and the
plan or the circuit was changed. A finding numbered here is the one of that number in the plan's
review (findings 1 to 10 of the plan, 11 to 18 of the changed plan, 19 to 23 of the drawn core); a project finding was met
while building. The last column names the bench or run that shows the fix. A run
that does not exist yet is marked as open, and its row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - (finding 1) READY passed two flip-flops on CLK and tracking waited for a full high phase, so enable to
       first code reached 2.24 us at ss_cold with READY just after a rising edge.
     - serious
     - One flip-flop on the rising edge of CLK (``RQ`` in ``wancal_sar``) gates tracking in the same
       high phase. The worst phase is then t_ready + 600 ns + t_conv.
     - ``wake`` bench, row wake_time at four corners with three mismatch samples.
       ``make wake-worst`` places READY just after a rising edge at tt.
   * - (finding 2) A first stage in weak inversion gives a trim gain that follows n kT/q. Reaching 50 mV at
       ss_cold left steps of 2.45 mV at ss_hot, and a 30 mV offset ended at 2.3 LSB after the search.
     - serious
     - The first stage runs from a tail current mirrored from IBIAS, in moderate inversion. Range
       at least 50 mV and every step at most 2.4 mV at every corner.
     - ``comparator`` bench, rows trim_range_low, trim_range_high and the project rows trim_step
       and trim_step_mismatch. Row offset_trimmed on the ``wake`` bench.
   * - (finding 3) The tenth decision and a rise of CLK within a gate delay of each other gave a runt DONE
       while the reset cleared the decision flops, so D took a mix of two codes.
     - serious
     - A NAND mutex in ``wancal_sar`` lets exactly one act. A won decision loads D and then raises
       DONE. A won clock edge abandons the conversion, so DONE stays low and D keeps its code.
     - The SAR logic testbench in Icarus (overrun case), and ``make overrun`` on transistors: CLK
       stepped by 0.1 ns from 0.5 ns before to 0.5 ns after the tenth decision's grant at tt and
       ss_cold, every step a DONE with the right code or no DONE with D kept (design note "Overrun
       sweep").
   * - (finding 4) An input common mode of 0.45 to 0.55 V with a comparator in weak inversion made a decision
       take 34 ns at ss_cold, so ten decisions took 530 ns.
     - serious
     - The input common mode is 0.475 to 0.525 V, and the first stage current comes from IBIAS.
     - ``convert`` bench at common modes 0.475, 0.5 and 0.525 V, rows conversion_time and
       function_corners.
   * - (finding 5) The planned CI simulated about 84 us of the whole converter, 105 minutes on 8 cores.
     - serious
     - Runs are counted in simulated time, at most 2.5 us each and 20 us in all.
     - The README records each bench's simulated time and the CPU time of CI.
   * - (project finding) D changes at the rising edge of DONE, so a host that captures D on that edge stores the
       previous code or a mixture, and every later code is one conversion late.
     - serious
     - The grant of the arbiter loads D, and DONE is set by a flip-flop clocked from the grant
       through a delay chain, so D settles before DONE rises.
     - ``convert`` and ``wake`` read D at the half-supply crossing of DONE's rising edge. The SAR
       logic testbench checks that D is stable when DONE rises.
   * - (project finding) No row gates the trim step. A weight-32 element 10% heavy leaves a 6.7 mV step near zero
       while both range rows pass, and a part whose offset falls there keeps 3.4 LSB.
     - serious
     - Project rows hold the largest step over all 64 codes to 2.4 mV at every corner and over
       three mismatch samples. The trim unit and the weights of bits 4 and 5 were re-centred; the
       nominal row is met (2.35 mV at ss_hot), the mismatch row is not (3.15 mV at ss_hot in the
       CI run of d740999, 2.77 mV in the first landing) and is listed.
     - ``comparator`` bench, rows trim_step and trim_step_mismatch.
   * - (finding 6) The controller was planned for one decision every 20 ns, but the loop takes about 10 ns at
       ff.
     - minor
     - STROBE is constrained at 8 ns in the flow, and TRIM must settle before the next CLKC.
     - ``flow`` bench, row ctrl_setup_slack (0.149 ns at the slow Liberty); row offset_trimmed at ff.
   * - (finding 7) The sampling switches take an active-high PD that no block made.
     - minor
     - ``wancal_bias`` makes PD from EN.
     - Every whole-converter bench.
   * - (finding 8) The SAR logic was budgeted at 8 uW, but the sequencer alone takes about 7.7 uW.
     - minor
     - Logic budget 20 uW, total about 28 uW.
     - Row power.
   * - (finding 9) IBIAS counted in the power row but applied in power-down put power-down at 2.0 uA.
     - minor
     - Both rows measure the VDD pin. IBIAS flows to VSS and is listed apart.
     - Rows power and powerdown_current.
   * - (finding 10) The controller runs as RTL in d_cosim, so its leakage never reaches the power-down figure.
     - minor
     - The routed netlist of the stock OpenROAD flow (``make netlists``) is the controller's
       subcircuit in the power-down bench. The leakage of one flip-flop at ff and 85 C is recorded
       in the design notes.
     - Row powerdown_current (0.712 uA with the routed netlist, ``signoff sim`` at ff and 85 C).
   * - (finding 11) The SAR logic and the controller stay powered in power-down. The controller's 18
       flip-flops leak about 0.45 uA at ff and 85 C, which the RTL in d_cosim never shows, and the
       bench read 1.95 uA with the SAR logic alone.
     - serious
     - The SAR logic and the controller run from VDDL behind a PMOS switch in ``wancal_power``,
       and the controller's gate-level netlist sits on VDDL in the power-down bench.
     - ``powerdown`` bench, row powerdown_current at ff and 85 C.
   * - (finding 12) The trim search ends on the last code on one side of the null, so over twelve corner and
       mismatch runs the offset read 0 or +1 LSB and never -1.
     - serious
     - One trim unit on the side that raises the trip point (HALF) is switched in when CAL falls,
       which centres the residue within half a step each way.
     - ``comparator`` bench prints the trip point with HALF low and high. ``wake`` bench, row
       offset_trimmed, prints the trimmed trip point beside the code.
   * - (finding 15) A half step present during the search shifts every trip point alike and is absorbed, so the
       residue still reaches a whole step (2.77 mV at ss_hot with mismatch).
     - serious
     - HALF is low during the search and rises with the fall of CAL.
     - ``wake`` bench, row offset_trimmed at four corners with three samples: -1, 0 and +1 LSB in
       the CI run of d740999.
   * - (finding 14) With the forced gates released by PD, every VDDL net reads low while VDDL ramps, and a gate
       that maps a low input to an on switch shorts VCM to VREFN at every wake.
     - serious
     - The forced gates take RUN, made on VDD, which rises only after RSTN has released the logic.
       The final drivers in ``wancal_array`` are AND gates for NMOS switches and NAND gates for
       PMOS switches, so a low command leaves every switch off.
     - ``powerdown`` bench at wake: VREFP, VCM and VREFN currents while VDDL ramps.
   * - (project finding) The power-down bench printed the level of CKS, not the sampling switches' gates.
     - minor
     - The bench prints each sampling switch's largest gate-to-input voltage in power-down.
     - ``powerdown`` bench, project row on that voltage.
   * - (finding 13, 16) CI took 82 minutes on 8 cores (about 450 comparator decisions at 35 to 60 s of CPU each).
     - serious
     - The SAR logic went from 1,928 to 1,494 transistors. Whole-converter decks run with gear, KLU,
       a 100 ps maximum step and xtrtol 7, and the wake and convert runs end about 3.5 ns after
       their last DONE. 200 ps and 1 ns steps stopped with "timestep too small" and were rejected
       (design notes "Time step of the whole-converter runs", "CI over its time with the drawn
       array", "Runs ended at DONE, and the transient tolerance"). The project's rows list their
       longest runs first and the two configurations run side by side (design note "CI past 60
       minutes: runs started in the order of the rows"). The over-range runs, the tail of CI, are
       one a side (design note "Over-range run per side"), the comparator bench's search
       transients stop once the latch has decided (design note "Comparator bench cost"), and
       signoff is given three runs a core (design note "CI with three runs a core"): 50.8
       minutes in the CI run of f451c6f.
     - ``.ci/run`` on a clean clone; README records each bench's runs, decisions, simulated time
       and minutes, and CI's time.
   * - (finding 17) EN 20 ns after the start leaves the bias diode 40 mV low at ss_cold through the first trim
       decisions.
     - minor
     - EN rises 100 ns after the start in every whole-converter bench.
     - ``wake`` and ``convert`` benches.
   * - (finding 18) A differential input of 1.05 V stopped the whole-converter transient with "timestep too
       small" in the isolated p-well diode of the P-side sampling switch.
     - serious
     - The circuit is unchanged. The diode only reports the stop: the same deck stopped with no
       isolbox at all, and from the stop point Newton failed at every step, with itl4 100 and with
       Sparse as well. Such points sit on fast edges of the SAR loop (a latch regenerating, RSTN
       releasing the logic), and which one a run meets depends on every earlier step. At ff a
       100 ps step spans most of the latch's regeneration and nearly every run stopped, so the
       whole-converter decks take at most 50 ps there and 100 ps elsewhere. A run that still stops
       is run again with the trapezoidal rule and then with gear at reltol 1e-4, and its bench
       prints the number of stopped runs as ``stops`` (design note "Whole converter: runs that stop
       at one point"). The over-range decks returned to xtrtol 7.
     - ``overrange`` bench at tt and ff: a normal input, +1.05 V, the normal input, -1.05 V and the
       normal input again in one run; rows overrange_high, overrange_low and overrange_recovery.
       ``wake``, ``convert`` and ``overrange`` print ``stops``; ``tests/test_blocks.py`` holds the
       retry to a stopped, a twice-stopped and a failed run.
   * - (project finding) CI took 78.4 minutes, over its 60, with all three cells extracted: 467
       minutes of ngspice CPU on eight cores, and the two over-range runs, each the longest run,
       as its tail.
     - serious
     - The whole-converter decks run at Newton's abstol of 100 pA and xtrtol 10 (a sixth fewer
       iterations, the same codes), the comparator searches from a predicted step (a third fewer
       transients, the same trip points), the array bench takes steps of up to 200 ps, the models
       configuration starts all its runs at once while its wake and comparator runs give way to
       the long ones, and the trim fault runs in the comparator's configuration (design notes,
       "Cost of the whole-converter runs", "Comparator search with a predicted step" and "CI with
       the long runs first"). The margin is 2.6 minutes.
     - CI run of e1039fd: 57.4 minutes, 409 minutes of ngspice CPU (README, "Cost of CI"). On a
       machine where ngspice takes 1.7 times the CPU, the CI run of 4e5c3df took 98.3 minutes,
       over the 60; open (design notes, "CI on a slower machine").
   * - (project finding) ``make test`` in a clean clone stopped with "No module named pytest", because only CI
       installed the Python packages.
     - minor
     - ``make test`` installs ``requirements.txt`` first.
     - ``make test`` in a clean clone with an empty HOME.
   * - (project finding) The stock flow missed setup by 93 ps at the slow Liberty with the 5% derate,
       because CMPQ settles 0.33 ns before STROBE and ``cmp`` passed a buffer and two gates to the
       trim flip-flops.
     - serious
     - The controller steps through a one-hot stage register, so ``cmp`` reaches each trim
       flip-flop through one select, and the flow buffers only the outputs (design note
       "Controller setup at the slow Liberty").
     - ``flow`` bench, rows ctrl_setup_slack, ctrl_hold_slack and ctrl_route; ``ctrl`` bench and the
       planted fault ``kept_bit_inverted``.
   * - (project finding) The model's comparator deck searched the trip point at the common modes of
       0.475 and 0.525 V around the untrimmed offset, and at ss_cold sample 1 (about -25 mV at
       code 32) the trip moved out of its window.
     - minor
     - The trip points at both common modes are found on the trimmed comparator, which is also
       the state in which it converts.
     - ``model`` bench at ss_hot and ss_cold with five samples, rows dnl_high, dnl_low and
       missing_codes.
   * - (project finding) The comparator's noise estimate read 0.44 mV rms at fast_hot_low and 0.37 mV at
       ff_wcs against the 0.35 mV of the SNDR budget, because the latch took over after the
       integration nodes had fallen only 55 mV, and the integration time was 0.6 ns.
     - serious
     - The latch's PMOS tail is 0.18 um long in place of 0.13 um, which lengthens the
       integration to 1.35 ns at fast_hot_low and keeps the trim gain (design note "Comparator
       noise at the fast crossings", attempt 2). Wider latch input devices met the noise too but
       were reverted after CI failed at ff (attempt 1).
     - ``make crossings``: comparator_noise, comparator_decision and the trim rows at the four
       crossings; the comparator bench at the four corners with three mismatch samples.
   * - (project finding) The comparator bench read the latch at 4 ns in every trip-point search, while a
       decision at ff mismatch sample 1 takes 4.5 ns with the longer latch tail, so the search
       found a trip point more than 1 mV off and the decision 1 mV beyond it never came.
     - serious
     - The searches read the latch at 6 ns at the latest, and each stops once a latch node passes
       0.8 of the supply (design note "Comparator bench cost").
     - Comparator bench at ff with three mismatch samples: decisions of 2.85 to 4.53 ns; the
       figures without mismatch at the four corners are unchanged.
   * - (finding 19) Magic's rules for the kit hold no isolbox, so the drawn sampling switch could
       not be extracted.
     - serious
     - ``make layout`` writes the switch's netlist from Magic's devices and wiring with an isolbox
       of the drawn size on the nets traced from its wells, named as ``extracted`` in its cell.
     - ``signoff/wancal_bootstrap.toml``: DRC and pex pass; lvs stands in ``signoff/pending``,
       because signoff 1.6c reads no isolbox in a schematic.
   * - (finding 20) The settling row on t_settle_ns could not fail.
     - serious
     - The bench prints track_error_lsb, the larger difference between a top plate and its source
       at the sampling edge, from ``wancal.benches.bootstrap_post``.
     - Row tracking at four corners on the extracted switch; ``tests/test_bootstrap.py`` with a
       switch that does not settle (69 LSB) and one that never conducts (512 LSB).
   * - (finding 21) The planted trim fault patched only the comparator's schematic, so with the
       comparator simulated extracted the unpatched layout would run and the fault go silent.
     - serious
     - ``scripts/layout_comparator.py`` reads every size from the schematic, and the fault
       rebuilds the layout (``build = "make -B layout"``).
     - Fault ``trim_bits_exchanged`` in ``signoff/wancal_comparator.toml`` (in
       ``signoff/wancal.toml`` until the CI run of 412c615), caught by trim_monotonic on the
       extracted comparator.
   * - (finding 22) The high side of the trim spans 31 steps, so 50 mV at ff needs 1.61 mV a step
       there and 2.19 mV at ss_hot, which leaves 9% for the bias draw (+15%) and the carry at
       code 32 (+14 to 20%).
     - minor
     - None in this design: the row on the trim step under mismatch is out of reach while the tail
       is a copy of IBIAS, and carries its three attempts as ``out_of_reach`` (design note "Trim
       step at ss_hot").
     - Row trim_step_mismatch, printed as unmet with its best figure.
   * - (finding 23) The comparator's and the switch's schematics held estimated wire loads, which LVS
       refuses.
     - minor
     - The cw\_ capacitors left both schematics when their layouts landed, and
       ``benches/crossings.toml`` and ``benches/overrun.toml`` simulate the three drawn cells
       extracted.
     - LVS of ``wancal_comparator``; pex of ``wancal_bootstrap``, which holds the extracted
       netlist to the schematic.
   * - (project finding) The bootstrap bench's largest voltage between two terminals of one device
       (v_stress_max) reads 1.56 V at ff on the switch's schematic and 1.48 V on its extracted
       netlist, against a supply that rings to 1.38 V there, while the plan allows no device more
       than VDD.
     - minor
     - None yet. On the extracted switch at ff the figure is set by the bottom plate cb dipping
       about 0.15 V below VSS: 1.475 V from cb to VDD (the isolated well's junction to its ring)
       and 1.465 V from cb to the gate of the discharge device, then 1.45 V from x to reset and
       1.44 V from the gate to VDD (bench deck run again with every pair printed, ff, no
       mismatch). The 12 um kick capacitor that the drawn latch needs did not raise it above the
       schematic's.
     - ``bootstrap`` bench, v_stress_max at four corners (design note "Drawn sampling switch").
   * - (project finding) On the drawn comparator the trimmed trip point moved by up to 2.8 mV
       between an input common mode of 0.5 V and either end of its range (ss_cold, mismatch
       sample 3), against at most 0.5 mV on the schematic, so the model bench's search at the
       ends of the range ran out of its window and the run stopped.
     - minor
     - The search window is 5.12 mV each way. The shift moves the codes of inputs at the ends of
       the common-mode range by about one LSB at that sample; its cause in the drawn cell is not
       found, and no row holds it yet. The datasheet gives the offset after trim at an input common
       mode of 0.5 V.
     - ``model`` bench at ss_hot and ss_cold with five samples (design note "Model bench: trip
       point outside its common-mode window").
   * - (project finding) EN tied to VDD during a supply ramp: the trim search ran below 1.08 V
       and kept a wrong code.
     - minor
     - The datasheet requires EN low until VDD reaches 1.08 V.
     - None, no bench ramps VDD.
