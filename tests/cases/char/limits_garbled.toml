[[corner]]
name = "tt"
vdd 1.2
