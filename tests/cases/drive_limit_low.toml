name = "drive_limit_low"
about = "The drive-limit case mirrored: centre 4, z -4, driven 7 units past the lower bound"
source = "Design review of the Hasmir plan, finding 4"
boundary = 0.0
step = 0.01
steps = 1000

[template]
a = [[0, 0, 0], [0, 4, 0], [0, 0, 0]]
z = -4.0

[[pattern]]
name = "from +1"
initial = [1]
expect = [-1]

[[pattern]]
name = "from 0"
initial = [0]
expect = [-1]
