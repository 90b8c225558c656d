kind = "cells"
kit  = "ihp-sg13g2"

[[spec]]
name   = "hold_shift"
figure = "hold.shift_max_pct"
max    = 10
