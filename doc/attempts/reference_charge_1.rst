reference_charge, first attempt
===============================

The unit pitch was widened from 2.6 um to 3.0 um and to 3.3 um in the columns, with the
placement ("rings"), the TopMetal1 sheet and the Metal4 shield of the redrawn array. The coupling
between bit lines fell by about a third, but each plate's edge was more exposed to the top plate.
From the extracted couplings to the top plate, the small groups were predicted to gain weight
(0.32 and 0.47 LSB at the two pitches), over the weight_error limit of 0.25 LSB, and the
top-plate parasitic rose by 20 to 29 fF. The pitch stayed at 2.6 um and the charge at 1.45 pC.
Design notes, "Drawn array: plates of different bit lines face each other".
