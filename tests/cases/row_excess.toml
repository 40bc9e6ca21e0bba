name = "row_excess"
about = "CCD row in the pattern -1 +1 +1 -1, where a cell at +1 is driven 3 units past the bound by its neighbours"
source = "Design review of the Hasmir plan, finding 5"
boundary = -1.0
step = 0.01
steps = 3000

[template]
a = [[0, 0, 0], [1, 2, -1], [0, 0, 0]]
z = 0.0

[[pattern]]
name = "-1 +1 +1 -1 twice"
initial = [-1, 1, 1, -1, -1, 1, 1, -1]
expect = [-1, -1, -1, -1, -1, 1, -1, 1]

[[pattern]]
name = "-1 +1 +1 -1 at the right end"
initial = [-1, -1, -1, -1, -1, 1, 1, -1]
expect = [-1, -1, -1, -1, -1, -1, -1, 1]
