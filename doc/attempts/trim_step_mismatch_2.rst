trim_step_mismatch, second attempt
==================================

The degeneration resistor was made four times larger in area (1 by 2.76 um in place of 0.5 by
1.28 um), against the sheet-resistance spread of rhigh. At ss_hot over three mismatch samples the
largest step read 2.30, 2.26, 3.01 and 2.63 mV (nominal and samples 1 to 3), and the mean step
still followed NBIAS, which moves with the bias diode's own threshold draw. The larger resistor
also cut the trim range at ff to +49.1 mV. The change was reverted. Design notes, "Trim step at
ss_hot", second attempt.
