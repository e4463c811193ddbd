[[corner]]
name = "tt"
process = "nokit"
vdd = 1.2
temp = 25
