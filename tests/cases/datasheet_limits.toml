# Two rows and three corners for the datasheet's tests
kind = "models"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.8
temp = 25

[[corner]]
name = "slow"
process = "ss"
vdd = 1.71
temp = 125

[[corner]]
name = "fast"
process = "ff"
vdd = 1.89
temp = -40

[[spec]]
name = "eye"
figure = "lane.eye_min_mv"
min = 40
unit = "mV"
about = "worst vertical eye # at the slicer inputs"

[[spec]]
name = "offset"
figure = "offset.residual_mv"
max = 10
unit = "mV"
samples = 3
about = "largest slicer offset after trim"
