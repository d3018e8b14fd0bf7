# a limits file with two corners
kind = "cells"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
params = {vbias = 0.7}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 125
params = {vbias = 0.7}

[[spec]]
name = "row"
