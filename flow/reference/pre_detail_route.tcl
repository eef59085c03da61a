# Fill and decap cells before detailed routing (after it, M1.b fires on the kit's DRC).
filler_placement $::env(FILL_CELLS)
check_placement
