name = "two_cell"
about = "The 2-cell example of the basin study: x1' = -x1 + 1.5 y1 + y2 + 1 and x2' = -x2 + y1 + 1.5 y2 + 1, equilibria at (1, 1) and (-1, -1) in full range"
source = "Report on the hardware design of a full-range cellular neural network, chapter 9, equation (37)"
boundary = 0.0
step = 0.01
steps = 3000

[template]
a = [[0, 0, 0], [1, 1.5, 1], [0, 0, 0]]
z = 1.0

[basin]
points = 7
full_points = 21

[[pattern]]
name = "both low"
initial = [-0.9, -0.9]
expect = [-1, -1]

[[pattern]]
name = "both high"
initial = [0.5, 0.5]
expect = [1, 1]

[[pattern]]
name = "one high"
initial = [0.9, -0.9]
expect = [1, 1]
