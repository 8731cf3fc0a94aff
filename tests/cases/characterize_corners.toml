kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.95
temp = -40
