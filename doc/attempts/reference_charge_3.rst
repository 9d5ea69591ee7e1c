reference_charge, third attempt
===============================

The array of the second attempt ("stripes", each group in whole columns mirrored through the
centre) was drawn without the Metal4 shield in the core, which stays under the ring only. The
estimate from the extracted capacitances is 0.90 pC (312 fF to fixed nets, 166 fF between bit
lines, 645 fF weighted). ``signoff run signoff/wancal_array.toml -j 1`` passed: DRC and LVS clean,
weight_error 0.108, 0.079 and 0.137 LSB at tt, ss_cold and ff, top-plate parasitic 2.01% at tt,
7,876 um2, and the planted fault array_unit_on_next_bit_line caught by LVS. The convert bench
with both arrays extracted (``signoff sim signoff/wancal.toml convert --corner tt -j 1``) read
q_ref_pc 0.926 pC, so the row reference_charge (at most 1.0 pC at tt) is met, with codes 28, 345,
667 and 984 as the model gives them, a code error of 0.074 LSB and a conversion time of
164.5 ns. The goal of 0.85 pC is not reached. Design notes,
"Drawn array: groups in whole columns" and "Drawn array: gate lines under the sheet move the
weights".
