# The spec's own corner, so that the prediction can be held against the one the sizing step wrote

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27
