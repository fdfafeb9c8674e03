# fill before detailed routing, so that the router's violation count covers the fillers too
filler_placement $::env(FILL_CELLS)
check_placement
