trim_step_mismatch, first attempt
=================================

The trim unit was set to 0.61 um, bits 4 and 5 were made 0.14 and 0.5 unit short of their binary
widths, and the trim drivers were scaled with their bits. The nominal largest step became 2.35 mV
at ss_hot, which meets the project row trim_step. Over three fixed-seed mismatch samples a
corner the largest step read 2.77 mV at ss_hot, mismatch sample 2 (schematic comparator, CI of
the first landing), and 2.82 mV at ss_hot in the comparator bench at that corner. The row stayed
unmet. Design notes, "Trim step at ss_hot", items 3 and 4 and the paragraph after them.
