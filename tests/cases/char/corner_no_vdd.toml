kind = "cells"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 25

[[corner]]
name    = "ss"
process = "ss"
temp    = 125
