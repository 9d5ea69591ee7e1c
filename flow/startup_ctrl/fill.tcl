filler_placement $::env(FILL_CELLS)
