* mirror: output ratio error of the 1:2:2 common-centroid hv NMOS and hv PMOS mirrors, 5 uA per unit

VDD vdd 0 {vdd}

* hv NMOS mirror, input diode-connected, both outputs forced to the input's drain voltage
IN0 vdd n0 5u
XN n0 n1 n2 n0 0 0 mirror_hvn_1_2_2_cc_d1
EN1 fn1 0 n0 0 1
VN1 fn1 n1 0
EN2 fn2 0 n0 0 1
VN2 fn2 n2 0

* hv PMOS mirror, the same from VDD
IP0 p0 0 5u
XP p0 p1 p2 p0 vdd vdd mirror_hvp_1_2_2_cc_d1
EP1 fp1 0 p0 0 1
VP1 p1 fp1 0
EP2 fp2 0 p0 0 1
VP2 p2 fp2 0

.control
op
let unit = 5e-6
let error_n1 = 100 * (i(vn1) / (2 * unit) - 1)
let error_n2 = 100 * (i(vn2) / (2 * unit) - 1)
let error_p1 = 100 * (i(vp1) / (2 * unit) - 1)
let error_p2 = 100 * (i(vp2) / (2 * unit) - 1)
* the larger magnitude, max(a, b) = (a + b + abs(a - b)) / 2
let hvn = (abs(error_n1) + abs(error_n2) + abs(abs(error_n1) - abs(error_n2))) / 2
let hvp = (abs(error_p1) + abs(error_p2) + abs(abs(error_p1) - abs(error_p2))) / 2
echo "hvn_error_d1_pct = $&error_n1"
echo "hvn_error_d2_pct = $&error_n2"
echo "hvp_error_d1_pct = $&error_p1"
echo "hvp_error_d2_pct = $&error_p2"
let vgs_n = v(n0)
let vsg_p = v(vdd) - v(p0)
echo "hvn_vgs_v = $&vgs_n"
echo "hvp_vsg_v = $&vsg_p"
echo "ratio_error_pct = $&hvn"
echo "ratio_error_pct = $&hvp"
.endc
.end
