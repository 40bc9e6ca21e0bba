name = "ccd_row8"
about = "Connected component detection on the 8-cell row, -1 outside the row, one pattern for every component count from 0 to 4"
source = "Report on the hardware design of a full-range cellular neural network, section 3.3 (template) and section 7, Table 7"
boundary = -1.0
step = 0.01
steps = 3000

[template]
a = [[0, 0, 0], [1, 2, -1], [0, 0, 0]]
z = 0.0

[[pattern]]
name = "00000000, 0 components"
initial = [-1, -1, -1, -1, -1, -1, -1, -1]
expect = [-1, -1, -1, -1, -1, -1, -1, -1]

[[pattern]]
name = "11111111, 1 component"
initial = [1, 1, 1, 1, 1, 1, 1, 1]
expect = [-1, -1, -1, -1, -1, -1, -1, 1]

[[pattern]]
name = "00011000, 1 component"
initial = [-1, -1, -1, 1, 1, -1, -1, -1]
expect = [-1, -1, -1, -1, -1, -1, -1, 1]

[[pattern]]
name = "10000000, 1 component"
initial = [1, -1, -1, -1, -1, -1, -1, -1]
expect = [-1, -1, -1, -1, -1, -1, -1, 1]

[[pattern]]
name = "00000001, 1 component"
initial = [-1, -1, -1, -1, -1, -1, -1, 1]
expect = [-1, -1, -1, -1, -1, -1, -1, 1]

[[pattern]]
name = "10000001, 2 components"
initial = [1, -1, -1, -1, -1, -1, -1, 1]
expect = [-1, -1, -1, -1, -1, 1, -1, 1]

[[pattern]]
name = "01101100, 2 components"
initial = [-1, 1, 1, -1, 1, 1, -1, -1]
expect = [-1, -1, -1, -1, -1, 1, -1, 1]

[[pattern]]
name = "00111110, 1 component"
initial = [-1, -1, 1, 1, 1, 1, 1, -1]
expect = [-1, -1, -1, -1, -1, -1, -1, 1]

[[pattern]]
name = "10101000, 3 components"
initial = [1, -1, 1, -1, 1, -1, -1, -1]
expect = [-1, -1, -1, 1, -1, 1, -1, 1]

[[pattern]]
name = "11011011, 3 components"
initial = [1, 1, -1, 1, 1, -1, 1, 1]
expect = [-1, -1, -1, 1, -1, 1, -1, 1]

[[pattern]]
name = "01001010, 3 components"
initial = [-1, 1, -1, -1, 1, -1, 1, -1]
expect = [-1, -1, -1, 1, -1, 1, -1, 1]

[[pattern]]
name = "10101010, 4 components"
initial = [1, -1, 1, -1, 1, -1, 1, -1]
expect = [-1, 1, -1, 1, -1, 1, -1, 1]

[[pattern]]
name = "01010101, 4 components"
initial = [-1, 1, -1, 1, -1, 1, -1, 1]
expect = [-1, 1, -1, 1, -1, 1, -1, 1]

[[pattern]]
name = "10100101, 4 components"
initial = [1, -1, 1, -1, -1, 1, -1, 1]
expect = [-1, 1, -1, 1, -1, 1, -1, 1]

[[pattern]]
name = "11011010, 3 components"
initial = [1, 1, -1, 1, 1, -1, 1, -1]
expect = [-1, -1, -1, 1, -1, 1, -1, 1]
