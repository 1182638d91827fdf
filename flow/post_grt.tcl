# The flow's reference SDC step recreates the clock without its waveform, which would move the falling
# edge to 10 ns. The constraints are read again so that routing and the final reports keep the 5 ns high phase.
set ::clock_tree_built 1
read_sdc $::env(TRIM_SDC)
