# Filler ahead of detailed routing

# Fill the rows before the router runs, so that its DRC report covers the filler too
filler_placement $::env(FILL_CELLS)
check_placement
