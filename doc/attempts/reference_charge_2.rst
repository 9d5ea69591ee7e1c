reference_charge, second attempt
================================

The placement scorer gained a count of facing pairs, and the array was drawn with each group in
whole columns mirrored through the centre ("stripes"), with the TopMetal1 sheet and the Metal4
shield unchanged. The coupling between bit lines fell from 579 fF to 164 fF, and the estimate
from the extracted capacitances from 1.45 pC to 0.99 pC, only 1% under the row. The array bench
at tt read a weight error of 0.122 LSB and a top-plate parasitic of 2.62%. The shield then loaded
the bit lines with 168 fF to VSS and no longer held the weights, so the third attempt removed it.
Design notes, "Drawn array: groups in whole columns".
