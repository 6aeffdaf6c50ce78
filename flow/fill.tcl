# filler before detailed routing, so that the router sees its rails and the
# route's drc count covers it
filler_placement $::env(FILL_CELLS)
check_placement
