# Filler placed here is seen by the detailed router, and the fill step after routing finds no gap left.
filler_placement $::env(FILL_CELLS)
check_placement
