# Fillers go in ahead of detailed routing, so the router's check covers them.
filler_placement $::env(FILL_CELLS)
check_placement
