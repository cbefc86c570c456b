# Fill goes in before detailed routing, so that the router sees the fill cells' own shapes.
filler_placement $::env(FILL_CELLS)
check_placement
