* clamp_mc: frcnn_state clamps at excess 3, 5 and 7 from x = 0, for ranges of 4, 6 and 8
* written by benches/clamp_decks.py; do not edit

* supplies and lines ramp up from zero, which starts every device in a known state
VDD vdd 0 pwl(0 0 1e-09 {vdd})
VMID vmid 0 pwl(0 0 1e-09 1.5)
VCLH vclh 0 pwl(0 0 1e-09 1.85)
VCLL vcll 0 pwl(0 0 1e-09 1.15)
VLOAD load 0 pwl(0 0 1e-09 {vdd} 4e-08 {vdd} 4.005e-08 0)
VOFF off 0 0

* excess 3 from x = 0.0, upward
VXINb3p000p xinb3p000p 0 pwl(0 0 1e-09 1.5)
VRb3p000p rrb3p000p 0 pwl(0 0 4e-08 0 4.001e-08 1.4)
XRRb3p000p_0 rrb3p000p rrb3p000p_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb3p000p_1 rrb3p000p_1 rrb3p000p_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb3p000p_2 rrb3p000p_2 rrb3p000p_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb3p000p_3 rrb3p000p_3 rrb3p000p_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb3p000p_4 rrb3p000p_4 rrb3p000p_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb3p000p_5 rrb3p000p_5 rrb3p000p_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb3p000p_6 rrb3p000p_6 rrb3p000p_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb3p000p_7 rrb3p000p_7 rsb3p000p 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSb3p000p rsb3p000p 0 0
Fb3p000p 0 xb3p000pn VSb3p000p 1
IBCLb3p000p vdd vbclb3p000p pwl(0 0 1e-09 300u 6e-09 300u 7e-09 10u)
XMBb3p000p vbclb3p000p vbclb3p000p 0 0 sg13_hv_nmos w=10u l=1u ng=10
VPUb3p000p vpub3p000p 0 pwl(0 0 1e-09 2.22)
VPLb3p000p vplb3p000p 0 pwl(0 0 1e-09 2.22)
IBLb3p000p vdd vblb3p000p_ref pwl(0 0 1e-09 3u)
XRBb3p000p vblb3p000p_ref vbmb3p000p 0 rppd w=0.5e-6 l=127.301e-6 b=0
XQBb3p000p vbmb3p000p vbmb3p000p vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
EBLb3p000p vblb3p000p 0 vblb3p000p_ref 0 1
Xb3p000p xb3p000pn vmid vclh vcll xinb3p000p load vbclb3p000p vblb3p000p vpub3p000p vplb3p000p vdd 0 frcnn_state

* excess 3 from x = 0.0, downward
VXINb3p000m xinb3p000m 0 pwl(0 0 1e-09 1.5)
VRb3p000m rrb3p000m 0 pwl(0 0 4e-08 0 4.001e-08 1.4)
XRRb3p000m_0 rrb3p000m rrb3p000m_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb3p000m_1 rrb3p000m_1 rrb3p000m_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb3p000m_2 rrb3p000m_2 rrb3p000m_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb3p000m_3 rrb3p000m_3 rrb3p000m_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb3p000m_4 rrb3p000m_4 rrb3p000m_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb3p000m_5 rrb3p000m_5 rrb3p000m_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb3p000m_6 rrb3p000m_6 rrb3p000m_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb3p000m_7 rrb3p000m_7 rsb3p000m 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSb3p000m rsb3p000m 0 0
Fb3p000m xb3p000mn 0 VSb3p000m 1
IBCLb3p000m vdd vbclb3p000m pwl(0 0 1e-09 300u 6e-09 300u 7e-09 10u)
XMBb3p000m vbclb3p000m vbclb3p000m 0 0 sg13_hv_nmos w=10u l=1u ng=10
VPUb3p000m vpub3p000m 0 pwl(0 0 1e-09 2.22)
VPLb3p000m vplb3p000m 0 pwl(0 0 1e-09 2.22)
IBLb3p000m vdd vblb3p000m_ref pwl(0 0 1e-09 3u)
XRBb3p000m vblb3p000m_ref vbmb3p000m 0 rppd w=0.5e-6 l=127.301e-6 b=0
XQBb3p000m vbmb3p000m vbmb3p000m vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
EBLb3p000m vblb3p000m 0 vblb3p000m_ref 0 1
Xb3p000m xb3p000mn vmid vclh vcll xinb3p000m load vbclb3p000m vblb3p000m vpub3p000m vplb3p000m vdd 0 frcnn_state

* excess 5 from x = 0.0, upward
VXINb5p000p xinb5p000p 0 pwl(0 0 1e-09 1.5)
VRb5p000p rrb5p000p 0 pwl(0 0 4e-08 0 4.001e-08 2.1)
XRRb5p000p_0 rrb5p000p rrb5p000p_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb5p000p_1 rrb5p000p_1 rrb5p000p_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb5p000p_2 rrb5p000p_2 rrb5p000p_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb5p000p_3 rrb5p000p_3 rrb5p000p_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb5p000p_4 rrb5p000p_4 rrb5p000p_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb5p000p_5 rrb5p000p_5 rrb5p000p_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb5p000p_6 rrb5p000p_6 rrb5p000p_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb5p000p_7 rrb5p000p_7 rsb5p000p 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSb5p000p rsb5p000p 0 0
Fb5p000p 0 xb5p000pn VSb5p000p 1
IBCLb5p000p vdd vbclb5p000p pwl(0 0 1e-09 300u 6e-09 300u 7e-09 10u)
XMBb5p000p vbclb5p000p vbclb5p000p 0 0 sg13_hv_nmos w=10u l=1u ng=10
VPUb5p000p vpub5p000p 0 pwl(0 0 1e-09 2.22)
VPLb5p000p vplb5p000p 0 pwl(0 0 1e-09 2.22)
IBLb5p000p vdd vblb5p000p_ref pwl(0 0 1e-09 3u)
XRBb5p000p vblb5p000p_ref vbmb5p000p 0 rppd w=0.5e-6 l=127.301e-6 b=0
XQBb5p000p vbmb5p000p vbmb5p000p vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
EBLb5p000p vblb5p000p 0 vblb5p000p_ref 0 1
Xb5p000p xb5p000pn vmid vclh vcll xinb5p000p load vbclb5p000p vblb5p000p vpub5p000p vplb5p000p vdd 0 frcnn_state

* excess 5 from x = 0.0, downward
VXINb5p000m xinb5p000m 0 pwl(0 0 1e-09 1.5)
VRb5p000m rrb5p000m 0 pwl(0 0 4e-08 0 4.001e-08 2.1)
XRRb5p000m_0 rrb5p000m rrb5p000m_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb5p000m_1 rrb5p000m_1 rrb5p000m_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb5p000m_2 rrb5p000m_2 rrb5p000m_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb5p000m_3 rrb5p000m_3 rrb5p000m_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb5p000m_4 rrb5p000m_4 rrb5p000m_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb5p000m_5 rrb5p000m_5 rrb5p000m_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb5p000m_6 rrb5p000m_6 rrb5p000m_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb5p000m_7 rrb5p000m_7 rsb5p000m 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSb5p000m rsb5p000m 0 0
Fb5p000m xb5p000mn 0 VSb5p000m 1
IBCLb5p000m vdd vbclb5p000m pwl(0 0 1e-09 300u 6e-09 300u 7e-09 10u)
XMBb5p000m vbclb5p000m vbclb5p000m 0 0 sg13_hv_nmos w=10u l=1u ng=10
VPUb5p000m vpub5p000m 0 pwl(0 0 1e-09 2.22)
VPLb5p000m vplb5p000m 0 pwl(0 0 1e-09 2.22)
IBLb5p000m vdd vblb5p000m_ref pwl(0 0 1e-09 3u)
XRBb5p000m vblb5p000m_ref vbmb5p000m 0 rppd w=0.5e-6 l=127.301e-6 b=0
XQBb5p000m vbmb5p000m vbmb5p000m vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
EBLb5p000m vblb5p000m 0 vblb5p000m_ref 0 1
Xb5p000m xb5p000mn vmid vclh vcll xinb5p000m load vbclb5p000m vblb5p000m vpub5p000m vplb5p000m vdd 0 frcnn_state

* excess 7 from x = 0.0, upward
VXINb7p000p xinb7p000p 0 pwl(0 0 1e-09 1.5)
VRb7p000p rrb7p000p 0 pwl(0 0 4e-08 0 4.001e-08 2.8)
XRRb7p000p_0 rrb7p000p rrb7p000p_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb7p000p_1 rrb7p000p_1 rrb7p000p_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb7p000p_2 rrb7p000p_2 rrb7p000p_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb7p000p_3 rrb7p000p_3 rrb7p000p_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb7p000p_4 rrb7p000p_4 rrb7p000p_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb7p000p_5 rrb7p000p_5 rrb7p000p_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb7p000p_6 rrb7p000p_6 rrb7p000p_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb7p000p_7 rrb7p000p_7 rsb7p000p 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSb7p000p rsb7p000p 0 0
Fb7p000p 0 xb7p000pn VSb7p000p 1
IBCLb7p000p vdd vbclb7p000p pwl(0 0 1e-09 300u 6e-09 300u 7e-09 10u)
XMBb7p000p vbclb7p000p vbclb7p000p 0 0 sg13_hv_nmos w=10u l=1u ng=10
VPUb7p000p vpub7p000p 0 pwl(0 0 1e-09 2.22)
VPLb7p000p vplb7p000p 0 pwl(0 0 1e-09 2.22)
IBLb7p000p vdd vblb7p000p_ref pwl(0 0 1e-09 3u)
XRBb7p000p vblb7p000p_ref vbmb7p000p 0 rppd w=0.5e-6 l=127.301e-6 b=0
XQBb7p000p vbmb7p000p vbmb7p000p vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
EBLb7p000p vblb7p000p 0 vblb7p000p_ref 0 1
Xb7p000p xb7p000pn vmid vclh vcll xinb7p000p load vbclb7p000p vblb7p000p vpub7p000p vplb7p000p vdd 0 frcnn_state

* excess 7 from x = 0.0, downward
VXINb7p000m xinb7p000m 0 pwl(0 0 1e-09 1.5)
VRb7p000m rrb7p000m 0 pwl(0 0 4e-08 0 4.001e-08 2.8)
XRRb7p000m_0 rrb7p000m rrb7p000m_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb7p000m_1 rrb7p000m_1 rrb7p000m_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb7p000m_2 rrb7p000m_2 rrb7p000m_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb7p000m_3 rrb7p000m_3 rrb7p000m_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb7p000m_4 rrb7p000m_4 rrb7p000m_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb7p000m_5 rrb7p000m_5 rrb7p000m_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb7p000m_6 rrb7p000m_6 rrb7p000m_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb7p000m_7 rrb7p000m_7 rsb7p000m 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSb7p000m rsb7p000m 0 0
Fb7p000m xb7p000mn 0 VSb7p000m 1
IBCLb7p000m vdd vbclb7p000m pwl(0 0 1e-09 300u 6e-09 300u 7e-09 10u)
XMBb7p000m vbclb7p000m vbclb7p000m 0 0 sg13_hv_nmos w=10u l=1u ng=10
VPUb7p000m vpub7p000m 0 pwl(0 0 1e-09 2.22)
VPLb7p000m vplb7p000m 0 pwl(0 0 1e-09 2.22)
IBLb7p000m vdd vblb7p000m_ref pwl(0 0 1e-09 3u)
XRBb7p000m vblb7p000m_ref vbmb7p000m 0 rppd w=0.5e-6 l=127.301e-6 b=0
XQBb7p000m vbmb7p000m vbmb7p000m vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
EBLb7p000m vblb7p000m 0 vblb7p000m_ref 0 1
Xb7p000m xb7p000mn vmid vclh vcll xinb7p000m load vbclb7p000m vblb7p000m vpub7p000m vplb7p000m vdd 0 frcnn_state

.control
tran 1e-11 6.5e-08 uic
meas tran b3p000p max v(xb3p000pn) from=4e-08
let vq_b3p000p_QU1 = v(xb3p000p.cu1)-v(xb3p000p.eu)
meas tran vce_b3p000p_QU1 max vq_b3p000p_QU1 from=2e-08
let vq_b3p000p_QU2 = v(xb3p000p.cu2)-v(xb3p000p.eu)
meas tran vce_b3p000p_QU2 max vq_b3p000p_QU2 from=2e-08
let vq_b3p000p_QU5 = v(xb3p000pn)-v(xb3p000p.su)
meas tran vce_b3p000p_QU5 max vq_b3p000p_QU5 from=2e-08
let vq_b3p000p_QU6 = v(xb3p000p.pu)-v(xb3p000p.su)
meas tran vce_b3p000p_QU6 max vq_b3p000p_QU6 from=2e-08
let vq_b3p000p_QL1 = v(xb3p000p.dl1)-v(xb3p000p.sl1)
meas tran vce_b3p000p_QL1 max vq_b3p000p_QL1 from=2e-08
let vq_b3p000p_QL2 = v(xb3p000p.dl2)-v(xb3p000p.sl2)
meas tran vce_b3p000p_QL2 max vq_b3p000p_QL2 from=2e-08
let vq_b3p000p_QL7 = v(vplb3p000p)-v(xb3p000pn)
meas tran vce_b3p000p_QL7 max vq_b3p000p_QL7 from=2e-08
meas tran b3p000m min v(xb3p000mn) from=4e-08
let vq_b3p000m_QU1 = v(xb3p000m.cu1)-v(xb3p000m.eu)
meas tran vce_b3p000m_QU1 max vq_b3p000m_QU1 from=2e-08
let vq_b3p000m_QU2 = v(xb3p000m.cu2)-v(xb3p000m.eu)
meas tran vce_b3p000m_QU2 max vq_b3p000m_QU2 from=2e-08
let vq_b3p000m_QU5 = v(xb3p000mn)-v(xb3p000m.su)
meas tran vce_b3p000m_QU5 max vq_b3p000m_QU5 from=2e-08
let vq_b3p000m_QU6 = v(xb3p000m.pu)-v(xb3p000m.su)
meas tran vce_b3p000m_QU6 max vq_b3p000m_QU6 from=2e-08
let vq_b3p000m_QL1 = v(xb3p000m.dl1)-v(xb3p000m.sl1)
meas tran vce_b3p000m_QL1 max vq_b3p000m_QL1 from=2e-08
let vq_b3p000m_QL2 = v(xb3p000m.dl2)-v(xb3p000m.sl2)
meas tran vce_b3p000m_QL2 max vq_b3p000m_QL2 from=2e-08
let vq_b3p000m_QL7 = v(vplb3p000m)-v(xb3p000mn)
meas tran vce_b3p000m_QL7 max vq_b3p000m_QL7 from=2e-08
meas tran b5p000p max v(xb5p000pn) from=4e-08
let vq_b5p000p_QU1 = v(xb5p000p.cu1)-v(xb5p000p.eu)
meas tran vce_b5p000p_QU1 max vq_b5p000p_QU1 from=2e-08
let vq_b5p000p_QU2 = v(xb5p000p.cu2)-v(xb5p000p.eu)
meas tran vce_b5p000p_QU2 max vq_b5p000p_QU2 from=2e-08
let vq_b5p000p_QU5 = v(xb5p000pn)-v(xb5p000p.su)
meas tran vce_b5p000p_QU5 max vq_b5p000p_QU5 from=2e-08
let vq_b5p000p_QU6 = v(xb5p000p.pu)-v(xb5p000p.su)
meas tran vce_b5p000p_QU6 max vq_b5p000p_QU6 from=2e-08
let vq_b5p000p_QL1 = v(xb5p000p.dl1)-v(xb5p000p.sl1)
meas tran vce_b5p000p_QL1 max vq_b5p000p_QL1 from=2e-08
let vq_b5p000p_QL2 = v(xb5p000p.dl2)-v(xb5p000p.sl2)
meas tran vce_b5p000p_QL2 max vq_b5p000p_QL2 from=2e-08
let vq_b5p000p_QL7 = v(vplb5p000p)-v(xb5p000pn)
meas tran vce_b5p000p_QL7 max vq_b5p000p_QL7 from=2e-08
meas tran b5p000m min v(xb5p000mn) from=4e-08
let vq_b5p000m_QU1 = v(xb5p000m.cu1)-v(xb5p000m.eu)
meas tran vce_b5p000m_QU1 max vq_b5p000m_QU1 from=2e-08
let vq_b5p000m_QU2 = v(xb5p000m.cu2)-v(xb5p000m.eu)
meas tran vce_b5p000m_QU2 max vq_b5p000m_QU2 from=2e-08
let vq_b5p000m_QU5 = v(xb5p000mn)-v(xb5p000m.su)
meas tran vce_b5p000m_QU5 max vq_b5p000m_QU5 from=2e-08
let vq_b5p000m_QU6 = v(xb5p000m.pu)-v(xb5p000m.su)
meas tran vce_b5p000m_QU6 max vq_b5p000m_QU6 from=2e-08
let vq_b5p000m_QL1 = v(xb5p000m.dl1)-v(xb5p000m.sl1)
meas tran vce_b5p000m_QL1 max vq_b5p000m_QL1 from=2e-08
let vq_b5p000m_QL2 = v(xb5p000m.dl2)-v(xb5p000m.sl2)
meas tran vce_b5p000m_QL2 max vq_b5p000m_QL2 from=2e-08
let vq_b5p000m_QL7 = v(vplb5p000m)-v(xb5p000mn)
meas tran vce_b5p000m_QL7 max vq_b5p000m_QL7 from=2e-08
meas tran b7p000p max v(xb7p000pn) from=4e-08
meas tran ramp_ns trig v(xb7p000pn) val=1.5875 rise=1 targ v(xb7p000pn) val=1.675 rise=1
let ramp_x_per_ns = 0.25/(ramp_ns*1e9)
echo "ramp_x_per_ns = $&ramp_x_per_ns"
let vq_b7p000p_QU1 = v(xb7p000p.cu1)-v(xb7p000p.eu)
meas tran vce_b7p000p_QU1 max vq_b7p000p_QU1 from=2e-08
let vq_b7p000p_QU2 = v(xb7p000p.cu2)-v(xb7p000p.eu)
meas tran vce_b7p000p_QU2 max vq_b7p000p_QU2 from=2e-08
let vq_b7p000p_QU5 = v(xb7p000pn)-v(xb7p000p.su)
meas tran vce_b7p000p_QU5 max vq_b7p000p_QU5 from=2e-08
let vq_b7p000p_QU6 = v(xb7p000p.pu)-v(xb7p000p.su)
meas tran vce_b7p000p_QU6 max vq_b7p000p_QU6 from=2e-08
let vq_b7p000p_QL1 = v(xb7p000p.dl1)-v(xb7p000p.sl1)
meas tran vce_b7p000p_QL1 max vq_b7p000p_QL1 from=2e-08
let vq_b7p000p_QL2 = v(xb7p000p.dl2)-v(xb7p000p.sl2)
meas tran vce_b7p000p_QL2 max vq_b7p000p_QL2 from=2e-08
let vq_b7p000p_QL7 = v(vplb7p000p)-v(xb7p000pn)
meas tran vce_b7p000p_QL7 max vq_b7p000p_QL7 from=2e-08
meas tran b7p000m min v(xb7p000mn) from=4e-08
let vq_b7p000m_QU1 = v(xb7p000m.cu1)-v(xb7p000m.eu)
meas tran vce_b7p000m_QU1 max vq_b7p000m_QU1 from=2e-08
let vq_b7p000m_QU2 = v(xb7p000m.cu2)-v(xb7p000m.eu)
meas tran vce_b7p000m_QU2 max vq_b7p000m_QU2 from=2e-08
let vq_b7p000m_QU5 = v(xb7p000mn)-v(xb7p000m.su)
meas tran vce_b7p000m_QU5 max vq_b7p000m_QU5 from=2e-08
let vq_b7p000m_QU6 = v(xb7p000m.pu)-v(xb7p000m.su)
meas tran vce_b7p000m_QU6 max vq_b7p000m_QU6 from=2e-08
let vq_b7p000m_QL1 = v(xb7p000m.dl1)-v(xb7p000m.sl1)
meas tran vce_b7p000m_QL1 max vq_b7p000m_QL1 from=2e-08
let vq_b7p000m_QL2 = v(xb7p000m.dl2)-v(xb7p000m.sl2)
meas tran vce_b7p000m_QL2 max vq_b7p000m_QL2 from=2e-08
let vq_b7p000m_QL7 = v(vplb7p000m)-v(xb7p000mn)
meas tran vce_b7p000m_QL7 max vq_b7p000m_QL7 from=2e-08
let peak_0 = (b3p000p-1.5)/0.35
let peak_1 = -(b3p000m-1.5)/0.35
let peak_2 = (b5p000p-1.5)/0.35
let peak_3 = -(b5p000m-1.5)/0.35
let peak_4 = (b7p000p-1.5)/0.35
let peak_5 = -(b7p000m-1.5)/0.35
let peak_abs_x_all = vector(6)
let peak_abs_x_all[0] = peak_0
let peak_abs_x_all[1] = peak_1
let peak_abs_x_all[2] = peak_2
let peak_abs_x_all[3] = peak_3
let peak_abs_x_all[4] = peak_4
let peak_abs_x_all[5] = peak_5
let peak_abs_x = vecmax(peak_abs_x_all) + peak_0*0 + peak_1*0 + peak_2*0 + peak_3*0 + peak_4*0 + peak_5*0
echo "peak_abs_x = $&peak_abs_x"
let peak_abs_x_e3_all = vector(2)
let peak_abs_x_e3_all[0] = peak_0
let peak_abs_x_e3_all[1] = peak_1
let peak_abs_x_e3 = vecmax(peak_abs_x_e3_all) + peak_0*0 + peak_1*0
echo "peak_abs_x_e3 = $&peak_abs_x_e3"
let peak_abs_x_e5_all = vector(2)
let peak_abs_x_e5_all[0] = peak_2
let peak_abs_x_e5_all[1] = peak_3
let peak_abs_x_e5 = vecmax(peak_abs_x_e5_all) + peak_2*0 + peak_3*0
echo "peak_abs_x_e5 = $&peak_abs_x_e5"
let peak_abs_x_e7_all = vector(2)
let peak_abs_x_e7_all[0] = peak_4
let peak_abs_x_e7_all[1] = peak_5
let peak_abs_x_e7 = vecmax(peak_abs_x_e7_all) + peak_4*0 + peak_5*0
echo "peak_abs_x_e7 = $&peak_abs_x_e7"
let vce_upper_max_v_all = vector(24)
let vce_upper_max_v_all[0] = vce_b3p000p_QU1
let vce_upper_max_v_all[1] = vce_b3p000p_QU2
let vce_upper_max_v_all[2] = vce_b3p000p_QU5
let vce_upper_max_v_all[3] = vce_b3p000p_QU6
let vce_upper_max_v_all[4] = vce_b3p000m_QU1
let vce_upper_max_v_all[5] = vce_b3p000m_QU2
let vce_upper_max_v_all[6] = vce_b3p000m_QU5
let vce_upper_max_v_all[7] = vce_b3p000m_QU6
let vce_upper_max_v_all[8] = vce_b5p000p_QU1
let vce_upper_max_v_all[9] = vce_b5p000p_QU2
let vce_upper_max_v_all[10] = vce_b5p000p_QU5
let vce_upper_max_v_all[11] = vce_b5p000p_QU6
let vce_upper_max_v_all[12] = vce_b5p000m_QU1
let vce_upper_max_v_all[13] = vce_b5p000m_QU2
let vce_upper_max_v_all[14] = vce_b5p000m_QU5
let vce_upper_max_v_all[15] = vce_b5p000m_QU6
let vce_upper_max_v_all[16] = vce_b7p000p_QU1
let vce_upper_max_v_all[17] = vce_b7p000p_QU2
let vce_upper_max_v_all[18] = vce_b7p000p_QU5
let vce_upper_max_v_all[19] = vce_b7p000p_QU6
let vce_upper_max_v_all[20] = vce_b7p000m_QU1
let vce_upper_max_v_all[21] = vce_b7p000m_QU2
let vce_upper_max_v_all[22] = vce_b7p000m_QU5
let vce_upper_max_v_all[23] = vce_b7p000m_QU6
let vce_upper_max_v = vecmax(vce_upper_max_v_all) + vce_b3p000p_QU1*0 + vce_b3p000p_QU2*0 + vce_b3p000p_QU5*0 + vce_b3p000p_QU6*0 + vce_b3p000m_QU1*0 + vce_b3p000m_QU2*0 + vce_b3p000m_QU5*0 + vce_b3p000m_QU6*0 + vce_b5p000p_QU1*0 + vce_b5p000p_QU2*0 + vce_b5p000p_QU5*0 + vce_b5p000p_QU6*0 + vce_b5p000m_QU1*0 + vce_b5p000m_QU2*0 + vce_b5p000m_QU5*0 + vce_b5p000m_QU6*0 + vce_b7p000p_QU1*0 + vce_b7p000p_QU2*0 + vce_b7p000p_QU5*0 + vce_b7p000p_QU6*0 + vce_b7p000m_QU1*0 + vce_b7p000m_QU2*0 + vce_b7p000m_QU5*0 + vce_b7p000m_QU6*0
echo "vce_upper_max_v = $&vce_upper_max_v"
let vce_lower_max_v_all = vector(18)
let vce_lower_max_v_all[0] = vce_b3p000p_QL1
let vce_lower_max_v_all[1] = vce_b3p000p_QL2
let vce_lower_max_v_all[2] = vce_b3p000p_QL7
let vce_lower_max_v_all[3] = vce_b3p000m_QL1
let vce_lower_max_v_all[4] = vce_b3p000m_QL2
let vce_lower_max_v_all[5] = vce_b3p000m_QL7
let vce_lower_max_v_all[6] = vce_b5p000p_QL1
let vce_lower_max_v_all[7] = vce_b5p000p_QL2
let vce_lower_max_v_all[8] = vce_b5p000p_QL7
let vce_lower_max_v_all[9] = vce_b5p000m_QL1
let vce_lower_max_v_all[10] = vce_b5p000m_QL2
let vce_lower_max_v_all[11] = vce_b5p000m_QL7
let vce_lower_max_v_all[12] = vce_b7p000p_QL1
let vce_lower_max_v_all[13] = vce_b7p000p_QL2
let vce_lower_max_v_all[14] = vce_b7p000p_QL7
let vce_lower_max_v_all[15] = vce_b7p000m_QL1
let vce_lower_max_v_all[16] = vce_b7p000m_QL2
let vce_lower_max_v_all[17] = vce_b7p000m_QL7
let vce_lower_max_v = vecmax(vce_lower_max_v_all) + vce_b3p000p_QL1*0 + vce_b3p000p_QL2*0 + vce_b3p000p_QL7*0 + vce_b3p000m_QL1*0 + vce_b3p000m_QL2*0 + vce_b3p000m_QL7*0 + vce_b5p000p_QL1*0 + vce_b5p000p_QL2*0 + vce_b5p000p_QL7*0 + vce_b5p000m_QL1*0 + vce_b5p000m_QL2*0 + vce_b5p000m_QL7*0 + vce_b7p000p_QL1*0 + vce_b7p000p_QL2*0 + vce_b7p000p_QL7*0 + vce_b7p000m_QL1*0 + vce_b7p000m_QL2*0 + vce_b7p000m_QL7*0
echo "vce_lower_max_v = $&vce_lower_max_v"
let vce_max_v = max(vce_upper_max_v, vce_lower_max_v)
echo "vce_max_v = $&vce_max_v"
.endc
.end
