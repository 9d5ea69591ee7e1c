Design review
=============

The plan of the converter was reviewed before any circuit was drawn, and again later from the
specification and the plan alone. Each finding below was worked through a concrete case, and the
plan or the circuit was changed. The last column names the bench or run that shows the fix. A run
that does not exist yet is marked as open, and its row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - READY passed two flip-flops on CLK and tracking waited for a full high phase, so enable to
       first code reached 2.24 us at ss_cold with READY just after a rising edge.
     - serious
     - One flip-flop on the rising edge of CLK (``RQ`` in ``wancal_sar``) gates tracking in the same
       high phase. The worst phase is then t_ready + 600 ns + t_conv.
     - ``wake`` bench, row wake_time at four corners with three mismatch samples.
       ``make wake-worst`` places READY just after a rising edge at tt.
   * - A first stage in weak inversion gives a trim gain that follows n kT/q. Reaching 50 mV at
       ss_cold left steps of 2.45 mV at ss_hot, and a 30 mV offset ended at 2.3 LSB after the search.
     - serious
     - The first stage runs from a tail current mirrored from IBIAS, in moderate inversion. Range
       at least 50 mV and every step at most 2.4 mV at every corner.
     - ``comparator`` bench, rows trim_range_low, trim_range_high and the project rows trim_step
       and trim_step_mismatch. Row offset_trimmed on the ``wake`` bench.
   * - The tenth decision and a rise of CLK within a gate delay of each other gave a runt DONE
       while the reset cleared the decision flops, so D took a mix of two codes.
     - serious
     - A NAND mutex in ``wancal_sar`` lets exactly one act. A won decision loads D and then raises
       DONE. A won clock edge abandons the conversion, so DONE stays low and D keeps its code.
     - The SAR logic testbench in Icarus (overrun case). The transistor overrun sweep through the
       end of conversion is open.
   * - An input common mode of 0.45 to 0.55 V with a comparator in weak inversion made a decision
       take 34 ns at ss_cold, so ten decisions took 530 ns.
     - serious
     - The input common mode is 0.475 to 0.525 V, and the first stage current comes from IBIAS.
     - ``convert`` bench at common modes 0.475, 0.5 and 0.525 V, rows conversion_time and
       function_corners.
   * - The planned CI simulated about 84 us of the whole converter, 105 minutes on 8 cores.
     - serious
     - Runs are counted in simulated time, at most 2.5 us each and 20 us in all.
     - The README records each bench's simulated time and the CPU time of CI.
   * - D changes at the rising edge of DONE, so a host that captures D on that edge stores the
       previous code or a mixture, and every later code is one conversion late.
     - serious
     - The grant of the arbiter loads D, and DONE is set by a flip-flop clocked from the grant
       through a delay chain, so D settles before DONE rises.
     - ``convert`` and ``wake`` read D at the half-supply crossing of DONE's rising edge. The SAR
       logic testbench checks that D is stable when DONE rises.
   * - No row gates the trim step. A weight-32 element 10% heavy leaves a 6.7 mV step near zero
       while both range rows pass, and a part whose offset falls there keeps 3.4 LSB.
     - serious
     - Project rows hold the largest step over all 64 codes to 2.4 mV at every corner and over
       three mismatch samples. The trim unit and the weights of bits 4 and 5 were re-centred; the
       nominal row is met (2.35 mV at ss_hot), the mismatch row is not (2.77 mV) and is listed.
     - ``comparator`` bench, rows trim_step and trim_step_mismatch.
   * - The controller was planned for one decision every 20 ns, but the loop takes about 10 ns at
       ff.
     - minor
     - STROBE is constrained at 8 ns in the flow, and TRIM must settle before the next CLKC.
     - Row ctrl_setup_slack (open), row offset_trimmed at ff.
   * - The sampling switches take an active-high PD that no block made.
     - minor
     - ``wancal_bias`` makes PD from EN.
     - Every whole-converter bench.
   * - The SAR logic was budgeted at 8 uW, but the sequencer alone takes about 7.7 uW.
     - minor
     - Logic budget 20 uW, total about 28 uW.
     - Row power.
   * - IBIAS counted in the power row but applied in power-down put power-down at 2.0 uA.
     - minor
     - Both rows measure the VDD pin. IBIAS flows to VSS and is listed apart.
     - Rows power and powerdown_current.
   * - The controller runs as RTL in d_cosim, so its leakage never reaches the power-down figure.
     - minor
     - The gate-level netlist joins the power-down bench once the flow exists. The leakage of one
       flip-flop at ff and 85 C is recorded in the design notes.
     - Row powerdown_current. The gate-level netlist is open.
