trim_step_mismatch, third attempt
=================================

The bias diode was made four times larger in area (2 by 0.25 um, four fingers), with the
comparator's tails and the delay cell's starving device scaled to keep their ratios. NBIAS fell
by 67 mV, the trim gain rose, and at ss_hot the largest step read 2.82, 2.96 and 3.71 mV
(nominal and samples 1 and 2). The change was not merged. Design notes, "Trim step at ss_hot",
third attempt, and the analysis after it, which shows the row out of reach while the tail current
is a copy of IBIAS.
