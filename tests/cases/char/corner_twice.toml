kind = "cells"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 25

[[corner]]
name    = "tt"
process = "ss"
vdd     = 1.08
temp    = 125
