kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = "high"
temp = 25
