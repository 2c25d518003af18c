# global_connect skips a dont_touch instance: the clock gate is let go for
# the grid stage's supply connections, and held again after it
unset_dont_touch [get_cells clock_gate]
