* cmim: each group's capacitance to the bottom plate in the 16-unit spiral MIM array, and the largest group-ratio error

* One copy of the array per group, with 1 V AC on that group's top plates and all other ports at
* ground. A 0 V source reads the bottom plate's current.
V0 t0 0 dc 0 ac 1
X0 t0 0 0 0 b0 0 cmim_array_u16_spiral
VB0 b0 0 0

V1 t1 0 dc 0 ac 1
X1 0 t1 0 0 b1 0 cmim_array_u16_spiral
VB1 b1 0 0

V2 t2 0 dc 0 ac 1
X2 0 0 t2 0 b2 0 cmim_array_u16_spiral
VB2 b2 0 0

V3 t3 0 dc 0 ac 1
X3 0 0 0 t3 b3 0 cmim_array_u16_spiral
VB3 b3 0 0

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6

* to the bottom plate, and all that the group's driver sees
let c0 = 1e15 * imag(i(vb0)) / omega
let c1 = 1e15 * imag(i(vb1)) / omega
let c2 = 1e15 * imag(i(vb2)) / omega
let c3 = 1e15 * imag(i(vb3)) / omega
let load0 = -1e15 * imag(i(v0)) / omega
let load1 = -1e15 * imag(i(v1)) / omega
let load2 = -1e15 * imag(i(v2)) / omega
let load3 = -1e15 * imag(i(v3)) / omega

* each group against its units' share of TOP0, which holds two units
let unit = c0 / 2
let error1 = 100 * (c1 / (2 * unit) - 1)
let error2 = 100 * (c2 / (4 * unit) - 1)
let error3 = 100 * (c3 / (8 * unit) - 1)
* the largest magnitude, max(a, b) = (a + b + abs(a - b)) / 2
let size1 = abs(error1)
let size2 = abs(error2)
let size3 = abs(error3)
let larger = (size1 + size2 + abs(size1 - size2)) / 2
let worst = (larger + size3 + abs(larger - size3)) / 2

echo "top0_ff = $&c0"
echo "top1_ff = $&c1"
echo "top2_ff = $&c2"
echo "top3_ff = $&c3"
echo "top0_load_ff = $&load0"
echo "top1_load_ff = $&load1"
echo "top2_load_ff = $&load2"
echo "top3_load_ff = $&load3"
echo "top1_error_pct = $&error1"
echo "top2_error_pct = $&error2"
echo "top3_error_pct = $&error3"
echo "ratio_error_pct = $&worst"
.endc
.end
