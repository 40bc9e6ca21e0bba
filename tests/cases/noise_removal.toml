name = "noise_removal"
about = "Noise removal on a 6 by 6 image: a block of +1 on -1, with one pixel flipped inside the block and one outside; both flips are removed"
source = "Paper on a CMOS cellular neural network cell for noise removal (3x3 and 8x8 networks), section 2, Figure 3 b"
boundary = -1.0
step = 0.01
steps = 3000

# Figure 3 b of the paper holds the template, and its numbers did not survive the text extraction. We use
# the averaging template A = [0 1 0; 1 2 1; 0 1 0], z = 0, whose S of 6 is the plan's figure for this case.
[template]
a = [[0, 1, 0], [1, 2, 1], [0, 1, 0]]
z = 0.0

[[pattern]]
name = "block with two flipped pixels"
initial = [
    [-1, -1, -1, -1, -1, -1],
    [-1,  1,  1,  1, -1, -1],
    [-1,  1, -1,  1, -1,  1],
    [-1,  1,  1,  1, -1, -1],
    [-1, -1, -1, -1, -1, -1],
    [-1, -1, -1, -1, -1, -1],
]
expect = [
    [-1, -1, -1, -1, -1, -1],
    [-1,  1,  1,  1, -1, -1],
    [-1,  1,  1,  1, -1, -1],
    [-1,  1,  1,  1, -1, -1],
    [-1, -1, -1, -1, -1, -1],
    [-1, -1, -1, -1, -1, -1],
]
