* clamp: frcnn_state clamps at the largest excess drive, leak, supply and Vce
* written by benches/clamp_decks.py; do not edit

* supplies and lines ramp up from zero, which starts every device in a known state
VDD vdd 0 pwl(0 0 1e-09 {vdd})
VMID vmid 0 pwl(0 0 1e-09 1.5)
VCLH vclh 0 pwl(0 0 1e-09 1.85)
VCLL vcll 0 pwl(0 0 1e-09 1.15)
VLOAD load 0 pwl(0 0 1e-09 {vdd} 4e-08 {vdd} 4.005e-08 0)
VOFF off 0 0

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
IBLb7p000p vdd vblb7p000p pwl(0 0 1e-09 50u)
XRBb7p000p vblb7p000p vbmb7p000p 0 rppd w=0.5e-6 l=9.792e-6 b=0
XQBb7p000p vbmb7p000p vbmb7p000p vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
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
IBLb7p000m vdd vblb7p000m pwl(0 0 1e-09 50u)
XRBb7p000m vblb7p000m vbmb7p000m 0 rppd w=0.5e-6 l=9.792e-6 b=0
XQBb7p000m vbmb7p000m vbmb7p000m vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
Xb7p000m xb7p000mn vmid vclh vcll xinb7p000m load vbclb7p000m vblb7p000m vpub7p000m vplb7p000m vdd 0 frcnn_state

* excess 7 from x = 0.9, upward
VXINb7p090p xinb7p090p 0 pwl(0 0 1e-09 1.815)
VRb7p090p rrb7p090p 0 pwl(0 0 4e-08 0 4.001e-08 2.8)
XRRb7p090p_0 rrb7p090p rrb7p090p_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb7p090p_1 rrb7p090p_1 rrb7p090p_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb7p090p_2 rrb7p090p_2 rrb7p090p_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb7p090p_3 rrb7p090p_3 rrb7p090p_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb7p090p_4 rrb7p090p_4 rrb7p090p_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb7p090p_5 rrb7p090p_5 rrb7p090p_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb7p090p_6 rrb7p090p_6 rrb7p090p_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb7p090p_7 rrb7p090p_7 rsb7p090p 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSb7p090p rsb7p090p 0 0
Fb7p090p 0 xb7p090pn VSb7p090p 1
IBCLb7p090p vdd vbclb7p090p pwl(0 0 1e-09 300u 6e-09 300u 7e-09 10u)
XMBb7p090p vbclb7p090p vbclb7p090p 0 0 sg13_hv_nmos w=10u l=1u ng=10
VPUb7p090p vpub7p090p 0 pwl(0 0 1e-09 2.22)
VPLb7p090p vplb7p090p 0 pwl(0 0 1e-09 2.22)
IBLb7p090p vdd vblb7p090p pwl(0 0 1e-09 50u)
XRBb7p090p vblb7p090p vbmb7p090p 0 rppd w=0.5e-6 l=9.792e-6 b=0
XQBb7p090p vbmb7p090p vbmb7p090p vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
Xb7p090p xb7p090pn vmid vclh vcll xinb7p090p load vbclb7p090p vblb7p090p vpub7p090p vplb7p090p vdd 0 frcnn_state

* excess 7 from x = 0.9, downward
VXINb7p090m xinb7p090m 0 pwl(0 0 1e-09 1.815)
VRb7p090m rrb7p090m 0 pwl(0 0 4e-08 0 4.001e-08 2.8)
XRRb7p090m_0 rrb7p090m rrb7p090m_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb7p090m_1 rrb7p090m_1 rrb7p090m_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb7p090m_2 rrb7p090m_2 rrb7p090m_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb7p090m_3 rrb7p090m_3 rrb7p090m_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb7p090m_4 rrb7p090m_4 rrb7p090m_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb7p090m_5 rrb7p090m_5 rrb7p090m_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb7p090m_6 rrb7p090m_6 rrb7p090m_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRb7p090m_7 rrb7p090m_7 rsb7p090m 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSb7p090m rsb7p090m 0 0
Fb7p090m xb7p090mn 0 VSb7p090m 1
IBCLb7p090m vdd vbclb7p090m pwl(0 0 1e-09 300u 6e-09 300u 7e-09 10u)
XMBb7p090m vbclb7p090m vbclb7p090m 0 0 sg13_hv_nmos w=10u l=1u ng=10
VPUb7p090m vpub7p090m 0 pwl(0 0 1e-09 2.22)
VPLb7p090m vplb7p090m 0 pwl(0 0 1e-09 2.22)
IBLb7p090m vdd vblb7p090m pwl(0 0 1e-09 50u)
XRBb7p090m vblb7p090m vbmb7p090m 0 rppd w=0.5e-6 l=9.792e-6 b=0
XQBb7p090m vbmb7p090m vbmb7p090m vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
Xb7p090m xb7p090mn vmid vclh vcll xinb7p090m load vbclb7p090m vblb7p090m vpub7p090m vplb7p090m vdd 0 frcnn_state

* X held at x = 0.5
VXlp050 xlp050n 0 pwl(0 0 1e-09 1.675)
IBCLlp050 vdd vbcllp050 pwl(0 0 1e-09 300u 6e-09 300u 7e-09 10u)
XMBlp050 vbcllp050 vbcllp050 0 0 sg13_hv_nmos w=10u l=1u ng=10
VPUlp050 vpulp050 0 pwl(0 0 1e-09 2.22)
VPLlp050 vpllp050 0 pwl(0 0 1e-09 2.22)
IBLlp050 vdd vbllp050 pwl(0 0 1e-09 50u)
XRBlp050 vbllp050 vbmlp050 0 rppd w=0.5e-6 l=9.792e-6 b=0
XQBlp050 vbmlp050 vbmlp050 vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
Xlp050 xlp050n vmid vclh vcll vmid off vbcllp050 vbllp050 vpulp050 vpllp050 vdd 0 frcnn_state

* X held at x = 0.9
VXlp090 xlp090n 0 pwl(0 0 1e-09 1.815)
IBCLlp090 vdd vbcllp090 pwl(0 0 1e-09 300u 6e-09 300u 7e-09 10u)
XMBlp090 vbcllp090 vbcllp090 0 0 sg13_hv_nmos w=10u l=1u ng=10
VPUlp090 vpulp090 0 pwl(0 0 1e-09 2.22)
VPLlp090 vpllp090 0 pwl(0 0 1e-09 2.22)
IBLlp090 vdd vbllp090 pwl(0 0 1e-09 50u)
XRBlp090 vbllp090 vbmlp090 0 rppd w=0.5e-6 l=9.792e-6 b=0
XQBlp090 vbmlp090 vbmlp090 vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
Xlp090 xlp090n vmid vclh vcll vmid off vbcllp090 vbllp090 vpulp090 vpllp090 vdd 0 frcnn_state

* X held at x = 0.97
VXlp097 xlp097n 0 pwl(0 0 1e-09 1.839)
IBCLlp097 vdd vbcllp097 pwl(0 0 1e-09 300u 6e-09 300u 7e-09 10u)
XMBlp097 vbcllp097 vbcllp097 0 0 sg13_hv_nmos w=10u l=1u ng=10
VPUlp097 vpulp097 0 pwl(0 0 1e-09 2.22)
VPLlp097 vpllp097 0 pwl(0 0 1e-09 2.22)
IBLlp097 vdd vbllp097 pwl(0 0 1e-09 50u)
XRBlp097 vbllp097 vbmlp097 0 rppd w=0.5e-6 l=9.792e-6 b=0
XQBlp097 vbmlp097 vbmlp097 vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
Xlp097 xlp097n vmid vclh vcll vmid off vbcllp097 vbllp097 vpulp097 vpllp097 vdd 0 frcnn_state

* X held at x = 1.0
VXlp100 xlp100n 0 pwl(0 0 1e-09 1.85)
IBCLlp100 vdd vbcllp100 pwl(0 0 1e-09 300u 6e-09 300u 7e-09 10u)
XMBlp100 vbcllp100 vbcllp100 0 0 sg13_hv_nmos w=10u l=1u ng=10
VPUlp100 vpulp100 0 pwl(0 0 1e-09 2.22)
VPLlp100 vpllp100 0 pwl(0 0 1e-09 2.22)
IBLlp100 vdd vbllp100 pwl(0 0 1e-09 50u)
XRBlp100 vbllp100 vbmlp100 0 rppd w=0.5e-6 l=9.792e-6 b=0
XQBlp100 vbmlp100 vbmlp100 vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
Xlp100 xlp100n vmid vclh vcll vmid off vbcllp100 vbllp100 vpulp100 vpllp100 vdd 0 frcnn_state

* X held at x = 1.02
VXlp102 xlp102n 0 pwl(0 0 1e-09 1.857)
IBCLlp102 vdd vbcllp102 pwl(0 0 1e-09 300u 6e-09 300u 7e-09 10u)
XMBlp102 vbcllp102 vbcllp102 0 0 sg13_hv_nmos w=10u l=1u ng=10
VPUlp102 vpulp102 0 pwl(0 0 1e-09 2.22)
VPLlp102 vpllp102 0 pwl(0 0 1e-09 2.22)
IBLlp102 vdd vbllp102 pwl(0 0 1e-09 50u)
XRBlp102 vbllp102 vbmlp102 0 rppd w=0.5e-6 l=9.792e-6 b=0
XQBlp102 vbmlp102 vbmlp102 vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
Xlp102 xlp102n vmid vclh vcll vmid off vbcllp102 vbllp102 vpulp102 vpllp102 vdd 0 frcnn_state

* X held at x = -0.9
VXlm090 xlm090n 0 pwl(0 0 1e-09 1.185)
IBCLlm090 vdd vbcllm090 pwl(0 0 1e-09 300u 6e-09 300u 7e-09 10u)
XMBlm090 vbcllm090 vbcllm090 0 0 sg13_hv_nmos w=10u l=1u ng=10
VPUlm090 vpulm090 0 pwl(0 0 1e-09 2.22)
VPLlm090 vpllm090 0 pwl(0 0 1e-09 2.22)
IBLlm090 vdd vbllm090 pwl(0 0 1e-09 50u)
XRBlm090 vbllm090 vbmlm090 0 rppd w=0.5e-6 l=9.792e-6 b=0
XQBlm090 vbmlm090 vbmlm090 vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
Xlm090 xlm090n vmid vclh vcll vmid off vbcllm090 vbllm090 vpulm090 vpllm090 vdd 0 frcnn_state

* X held at x = -0.97
VXlm097 xlm097n 0 pwl(0 0 1e-09 1.161)
IBCLlm097 vdd vbcllm097 pwl(0 0 1e-09 300u 6e-09 300u 7e-09 10u)
XMBlm097 vbcllm097 vbcllm097 0 0 sg13_hv_nmos w=10u l=1u ng=10
VPUlm097 vpulm097 0 pwl(0 0 1e-09 2.22)
VPLlm097 vpllm097 0 pwl(0 0 1e-09 2.22)
IBLlm097 vdd vbllm097 pwl(0 0 1e-09 50u)
XRBlm097 vbllm097 vbmlm097 0 rppd w=0.5e-6 l=9.792e-6 b=0
XQBlm097 vbmlm097 vbmlm097 vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
Xlm097 xlm097n vmid vclh vcll vmid off vbcllm097 vbllm097 vpulm097 vpllm097 vdd 0 frcnn_state

* X held at x = -1.0
VXlm100 xlm100n 0 pwl(0 0 1e-09 1.15)
IBCLlm100 vdd vbcllm100 pwl(0 0 1e-09 300u 6e-09 300u 7e-09 10u)
XMBlm100 vbcllm100 vbcllm100 0 0 sg13_hv_nmos w=10u l=1u ng=10
VPUlm100 vpulm100 0 pwl(0 0 1e-09 2.22)
VPLlm100 vpllm100 0 pwl(0 0 1e-09 2.22)
IBLlm100 vdd vbllm100 pwl(0 0 1e-09 50u)
XRBlm100 vbllm100 vbmlm100 0 rppd w=0.5e-6 l=9.792e-6 b=0
XQBlm100 vbmlm100 vbmlm100 vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
Xlm100 xlm100n vmid vclh vcll vmid off vbcllm100 vbllm100 vpulm100 vpllm100 vdd 0 frcnn_state

* X held at x = -1.02
VXlm102 xlm102n 0 pwl(0 0 1e-09 1.143)
IBCLlm102 vdd vbcllm102 pwl(0 0 1e-09 300u 6e-09 300u 7e-09 10u)
XMBlm102 vbcllm102 vbcllm102 0 0 sg13_hv_nmos w=10u l=1u ng=10
VPUlm102 vpulm102 0 pwl(0 0 1e-09 2.22)
VPLlm102 vpllm102 0 pwl(0 0 1e-09 2.22)
IBLlm102 vdd vbllm102 pwl(0 0 1e-09 50u)
XRBlm102 vbllm102 vbmlm102 0 rppd w=0.5e-6 l=9.792e-6 b=0
XQBlm102 vbmlm102 vbmlm102 vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
Xlm102 xlm102n vmid vclh vcll vmid off vbcllm102 vbllm102 vpulm102 vpllm102 vdd 0 frcnn_state

* supply instance at x = 0, with VCLL of its own
VCLLs vclls 0 pwl(0 0 1e-09 1.15)
VXs xsn 0 pwl(0 0 1e-09 1.5)
IBCLs vdd vbcls pwl(0 0 1e-09 300u 6e-09 300u 7e-09 10u)
XMBs vbcls vbcls 0 0 sg13_hv_nmos w=10u l=1u ng=10
VPUs vpus 0 pwl(0 0 1e-09 2.22)
VPLs vpls 0 pwl(0 0 1e-09 2.22)
IBLs vdd vbls pwl(0 0 1e-09 50u)
XRBs vbls vbms 0 rppd w=0.5e-6 l=9.792e-6 b=0
XQBs vbms vbms vclls 0 npn13G2 Nx=1 le=0.9u we=0.07u
Xs xsn vmid vclh vclls vmid off vbcls vbls vpus vpls vdd 0 frcnn_state

.control
tran 1e-11 6.5e-08 uic
meas tran b7p000p max v(xb7p000pn) from=4e-08
meas tran endb7p000p find v(xb7p000pn) at=6.5e-08
let settled_upper_x = (endb7p000p-1.5)/0.35
echo "settled_upper_x = $&settled_upper_x"
meas tran ramp_ns trig v(xb7p000pn) val=1.5875 rise=1 targ v(xb7p000pn) val=1.675 rise=1
let ramp_x_per_ns = 0.25/(ramp_ns*1e9)
echo "ramp_x_per_ns = $&ramp_x_per_ns"
let vq_b7p000p_QU1 = v(xb7p000p.cu1)-v(xb7p000p.eu)
meas tran vce_b7p000p_QU1 max vq_b7p000p_QU1 from=2e-08
let vq_b7p000p_QU2 = v(xb7p000p.cu2)-v(xb7p000p.eu)
meas tran vce_b7p000p_QU2 max vq_b7p000p_QU2 from=2e-08
let vq_b7p000p_QU3 = v(xb7p000p.ku1)-v(xb7p000p.fu1)
meas tran vce_b7p000p_QU3 max vq_b7p000p_QU3 from=2e-08
let vq_b7p000p_QU4 = v(xb7p000p.ku2)-v(xb7p000p.fu2)
meas tran vce_b7p000p_QU4 max vq_b7p000p_QU4 from=2e-08
let vq_b7p000p_QU5 = v(xb7p000pn)-v(xb7p000p.su)
meas tran vce_b7p000p_QU5 max vq_b7p000p_QU5 from=2e-08
let vq_b7p000p_QU6 = v(xb7p000p.du)-v(xb7p000p.su)
meas tran vce_b7p000p_QU6 max vq_b7p000p_QU6 from=2e-08
let vq_b7p000p_QL1 = v(xb7p000p.dl1)-v(xb7p000p.sl)
meas tran vce_b7p000p_QL1 max vq_b7p000p_QL1 from=2e-08
let vq_b7p000p_QL2 = v(xb7p000p.dl2)-v(xb7p000p.sl)
meas tran vce_b7p000p_QL2 max vq_b7p000p_QL2 from=2e-08
let vq_b7p000p_QL7 = v(vplb7p000p)-v(xb7p000pn)
meas tran vce_b7p000p_QL7 max vq_b7p000p_QL7 from=2e-08
meas tran b7p000m min v(xb7p000mn) from=4e-08
meas tran endb7p000m find v(xb7p000mn) at=6.5e-08
let settled_lower_x = (endb7p000m-1.5)/0.35
echo "settled_lower_x = $&settled_lower_x"
let vq_b7p000m_QU1 = v(xb7p000m.cu1)-v(xb7p000m.eu)
meas tran vce_b7p000m_QU1 max vq_b7p000m_QU1 from=2e-08
let vq_b7p000m_QU2 = v(xb7p000m.cu2)-v(xb7p000m.eu)
meas tran vce_b7p000m_QU2 max vq_b7p000m_QU2 from=2e-08
let vq_b7p000m_QU3 = v(xb7p000m.ku1)-v(xb7p000m.fu1)
meas tran vce_b7p000m_QU3 max vq_b7p000m_QU3 from=2e-08
let vq_b7p000m_QU4 = v(xb7p000m.ku2)-v(xb7p000m.fu2)
meas tran vce_b7p000m_QU4 max vq_b7p000m_QU4 from=2e-08
let vq_b7p000m_QU5 = v(xb7p000mn)-v(xb7p000m.su)
meas tran vce_b7p000m_QU5 max vq_b7p000m_QU5 from=2e-08
let vq_b7p000m_QU6 = v(xb7p000m.du)-v(xb7p000m.su)
meas tran vce_b7p000m_QU6 max vq_b7p000m_QU6 from=2e-08
let vq_b7p000m_QL1 = v(xb7p000m.dl1)-v(xb7p000m.sl)
meas tran vce_b7p000m_QL1 max vq_b7p000m_QL1 from=2e-08
let vq_b7p000m_QL2 = v(xb7p000m.dl2)-v(xb7p000m.sl)
meas tran vce_b7p000m_QL2 max vq_b7p000m_QL2 from=2e-08
let vq_b7p000m_QL7 = v(vplb7p000m)-v(xb7p000mn)
meas tran vce_b7p000m_QL7 max vq_b7p000m_QL7 from=2e-08
meas tran b7p090p max v(xb7p090pn) from=4e-08
let vq_b7p090p_QU1 = v(xb7p090p.cu1)-v(xb7p090p.eu)
meas tran vce_b7p090p_QU1 max vq_b7p090p_QU1 from=2e-08
let vq_b7p090p_QU2 = v(xb7p090p.cu2)-v(xb7p090p.eu)
meas tran vce_b7p090p_QU2 max vq_b7p090p_QU2 from=2e-08
let vq_b7p090p_QU3 = v(xb7p090p.ku1)-v(xb7p090p.fu1)
meas tran vce_b7p090p_QU3 max vq_b7p090p_QU3 from=2e-08
let vq_b7p090p_QU4 = v(xb7p090p.ku2)-v(xb7p090p.fu2)
meas tran vce_b7p090p_QU4 max vq_b7p090p_QU4 from=2e-08
let vq_b7p090p_QU5 = v(xb7p090pn)-v(xb7p090p.su)
meas tran vce_b7p090p_QU5 max vq_b7p090p_QU5 from=2e-08
let vq_b7p090p_QU6 = v(xb7p090p.du)-v(xb7p090p.su)
meas tran vce_b7p090p_QU6 max vq_b7p090p_QU6 from=2e-08
let vq_b7p090p_QL1 = v(xb7p090p.dl1)-v(xb7p090p.sl)
meas tran vce_b7p090p_QL1 max vq_b7p090p_QL1 from=2e-08
let vq_b7p090p_QL2 = v(xb7p090p.dl2)-v(xb7p090p.sl)
meas tran vce_b7p090p_QL2 max vq_b7p090p_QL2 from=2e-08
let vq_b7p090p_QL7 = v(vplb7p090p)-v(xb7p090pn)
meas tran vce_b7p090p_QL7 max vq_b7p090p_QL7 from=2e-08
meas tran b7p090m min v(xb7p090mn) from=4e-08
let vq_b7p090m_QU1 = v(xb7p090m.cu1)-v(xb7p090m.eu)
meas tran vce_b7p090m_QU1 max vq_b7p090m_QU1 from=2e-08
let vq_b7p090m_QU2 = v(xb7p090m.cu2)-v(xb7p090m.eu)
meas tran vce_b7p090m_QU2 max vq_b7p090m_QU2 from=2e-08
let vq_b7p090m_QU3 = v(xb7p090m.ku1)-v(xb7p090m.fu1)
meas tran vce_b7p090m_QU3 max vq_b7p090m_QU3 from=2e-08
let vq_b7p090m_QU4 = v(xb7p090m.ku2)-v(xb7p090m.fu2)
meas tran vce_b7p090m_QU4 max vq_b7p090m_QU4 from=2e-08
let vq_b7p090m_QU5 = v(xb7p090mn)-v(xb7p090m.su)
meas tran vce_b7p090m_QU5 max vq_b7p090m_QU5 from=2e-08
let vq_b7p090m_QU6 = v(xb7p090m.du)-v(xb7p090m.su)
meas tran vce_b7p090m_QU6 max vq_b7p090m_QU6 from=2e-08
let vq_b7p090m_QL1 = v(xb7p090m.dl1)-v(xb7p090m.sl)
meas tran vce_b7p090m_QL1 max vq_b7p090m_QL1 from=2e-08
let vq_b7p090m_QL2 = v(xb7p090m.dl2)-v(xb7p090m.sl)
meas tran vce_b7p090m_QL2 max vq_b7p090m_QL2 from=2e-08
let vq_b7p090m_QL7 = v(vplb7p090m)-v(xb7p090mn)
meas tran vce_b7p090m_QL7 max vq_b7p090m_QL7 from=2e-08
meas tran ilp050 find i(VXlp050) at=4e-08
let vq_lp050_QU1 = v(xlp050.cu1)-v(xlp050.eu)
meas tran vce_lp050_QU1 max vq_lp050_QU1 from=2e-08
let vq_lp050_QU2 = v(xlp050.cu2)-v(xlp050.eu)
meas tran vce_lp050_QU2 max vq_lp050_QU2 from=2e-08
let vq_lp050_QU3 = v(xlp050.ku1)-v(xlp050.fu1)
meas tran vce_lp050_QU3 max vq_lp050_QU3 from=2e-08
let vq_lp050_QU4 = v(xlp050.ku2)-v(xlp050.fu2)
meas tran vce_lp050_QU4 max vq_lp050_QU4 from=2e-08
let vq_lp050_QU5 = v(xlp050n)-v(xlp050.su)
meas tran vce_lp050_QU5 max vq_lp050_QU5 from=2e-08
let vq_lp050_QU6 = v(xlp050.du)-v(xlp050.su)
meas tran vce_lp050_QU6 max vq_lp050_QU6 from=2e-08
let vq_lp050_QL1 = v(xlp050.dl1)-v(xlp050.sl)
meas tran vce_lp050_QL1 max vq_lp050_QL1 from=2e-08
let vq_lp050_QL2 = v(xlp050.dl2)-v(xlp050.sl)
meas tran vce_lp050_QL2 max vq_lp050_QL2 from=2e-08
let vq_lp050_QL7 = v(vpllp050)-v(xlp050n)
meas tran vce_lp050_QL7 max vq_lp050_QL7 from=2e-08
meas tran ilp090 find i(VXlp090) at=4e-08
let vq_lp090_QU1 = v(xlp090.cu1)-v(xlp090.eu)
meas tran vce_lp090_QU1 max vq_lp090_QU1 from=2e-08
let vq_lp090_QU2 = v(xlp090.cu2)-v(xlp090.eu)
meas tran vce_lp090_QU2 max vq_lp090_QU2 from=2e-08
let vq_lp090_QU3 = v(xlp090.ku1)-v(xlp090.fu1)
meas tran vce_lp090_QU3 max vq_lp090_QU3 from=2e-08
let vq_lp090_QU4 = v(xlp090.ku2)-v(xlp090.fu2)
meas tran vce_lp090_QU4 max vq_lp090_QU4 from=2e-08
let vq_lp090_QU5 = v(xlp090n)-v(xlp090.su)
meas tran vce_lp090_QU5 max vq_lp090_QU5 from=2e-08
let vq_lp090_QU6 = v(xlp090.du)-v(xlp090.su)
meas tran vce_lp090_QU6 max vq_lp090_QU6 from=2e-08
let vq_lp090_QL1 = v(xlp090.dl1)-v(xlp090.sl)
meas tran vce_lp090_QL1 max vq_lp090_QL1 from=2e-08
let vq_lp090_QL2 = v(xlp090.dl2)-v(xlp090.sl)
meas tran vce_lp090_QL2 max vq_lp090_QL2 from=2e-08
let vq_lp090_QL7 = v(vpllp090)-v(xlp090n)
meas tran vce_lp090_QL7 max vq_lp090_QL7 from=2e-08
meas tran ilp097 find i(VXlp097) at=4e-08
let vq_lp097_QU1 = v(xlp097.cu1)-v(xlp097.eu)
meas tran vce_lp097_QU1 max vq_lp097_QU1 from=2e-08
let vq_lp097_QU2 = v(xlp097.cu2)-v(xlp097.eu)
meas tran vce_lp097_QU2 max vq_lp097_QU2 from=2e-08
let vq_lp097_QU3 = v(xlp097.ku1)-v(xlp097.fu1)
meas tran vce_lp097_QU3 max vq_lp097_QU3 from=2e-08
let vq_lp097_QU4 = v(xlp097.ku2)-v(xlp097.fu2)
meas tran vce_lp097_QU4 max vq_lp097_QU4 from=2e-08
let vq_lp097_QU5 = v(xlp097n)-v(xlp097.su)
meas tran vce_lp097_QU5 max vq_lp097_QU5 from=2e-08
let vq_lp097_QU6 = v(xlp097.du)-v(xlp097.su)
meas tran vce_lp097_QU6 max vq_lp097_QU6 from=2e-08
let vq_lp097_QL1 = v(xlp097.dl1)-v(xlp097.sl)
meas tran vce_lp097_QL1 max vq_lp097_QL1 from=2e-08
let vq_lp097_QL2 = v(xlp097.dl2)-v(xlp097.sl)
meas tran vce_lp097_QL2 max vq_lp097_QL2 from=2e-08
let vq_lp097_QL7 = v(vpllp097)-v(xlp097n)
meas tran vce_lp097_QL7 max vq_lp097_QL7 from=2e-08
meas tran ilp100 find i(VXlp100) at=4e-08
let vq_lp100_QU1 = v(xlp100.cu1)-v(xlp100.eu)
meas tran vce_lp100_QU1 max vq_lp100_QU1 from=2e-08
let vq_lp100_QU2 = v(xlp100.cu2)-v(xlp100.eu)
meas tran vce_lp100_QU2 max vq_lp100_QU2 from=2e-08
let vq_lp100_QU3 = v(xlp100.ku1)-v(xlp100.fu1)
meas tran vce_lp100_QU3 max vq_lp100_QU3 from=2e-08
let vq_lp100_QU4 = v(xlp100.ku2)-v(xlp100.fu2)
meas tran vce_lp100_QU4 max vq_lp100_QU4 from=2e-08
let vq_lp100_QU5 = v(xlp100n)-v(xlp100.su)
meas tran vce_lp100_QU5 max vq_lp100_QU5 from=2e-08
let vq_lp100_QU6 = v(xlp100.du)-v(xlp100.su)
meas tran vce_lp100_QU6 max vq_lp100_QU6 from=2e-08
let vq_lp100_QL1 = v(xlp100.dl1)-v(xlp100.sl)
meas tran vce_lp100_QL1 max vq_lp100_QL1 from=2e-08
let vq_lp100_QL2 = v(xlp100.dl2)-v(xlp100.sl)
meas tran vce_lp100_QL2 max vq_lp100_QL2 from=2e-08
let vq_lp100_QL7 = v(vpllp100)-v(xlp100n)
meas tran vce_lp100_QL7 max vq_lp100_QL7 from=2e-08
meas tran ilp102 find i(VXlp102) at=4e-08
let vq_lp102_QU1 = v(xlp102.cu1)-v(xlp102.eu)
meas tran vce_lp102_QU1 max vq_lp102_QU1 from=2e-08
let vq_lp102_QU2 = v(xlp102.cu2)-v(xlp102.eu)
meas tran vce_lp102_QU2 max vq_lp102_QU2 from=2e-08
let vq_lp102_QU3 = v(xlp102.ku1)-v(xlp102.fu1)
meas tran vce_lp102_QU3 max vq_lp102_QU3 from=2e-08
let vq_lp102_QU4 = v(xlp102.ku2)-v(xlp102.fu2)
meas tran vce_lp102_QU4 max vq_lp102_QU4 from=2e-08
let vq_lp102_QU5 = v(xlp102n)-v(xlp102.su)
meas tran vce_lp102_QU5 max vq_lp102_QU5 from=2e-08
let vq_lp102_QU6 = v(xlp102.du)-v(xlp102.su)
meas tran vce_lp102_QU6 max vq_lp102_QU6 from=2e-08
let vq_lp102_QL1 = v(xlp102.dl1)-v(xlp102.sl)
meas tran vce_lp102_QL1 max vq_lp102_QL1 from=2e-08
let vq_lp102_QL2 = v(xlp102.dl2)-v(xlp102.sl)
meas tran vce_lp102_QL2 max vq_lp102_QL2 from=2e-08
let vq_lp102_QL7 = v(vpllp102)-v(xlp102n)
meas tran vce_lp102_QL7 max vq_lp102_QL7 from=2e-08
meas tran ilm090 find i(VXlm090) at=4e-08
let vq_lm090_QU1 = v(xlm090.cu1)-v(xlm090.eu)
meas tran vce_lm090_QU1 max vq_lm090_QU1 from=2e-08
let vq_lm090_QU2 = v(xlm090.cu2)-v(xlm090.eu)
meas tran vce_lm090_QU2 max vq_lm090_QU2 from=2e-08
let vq_lm090_QU3 = v(xlm090.ku1)-v(xlm090.fu1)
meas tran vce_lm090_QU3 max vq_lm090_QU3 from=2e-08
let vq_lm090_QU4 = v(xlm090.ku2)-v(xlm090.fu2)
meas tran vce_lm090_QU4 max vq_lm090_QU4 from=2e-08
let vq_lm090_QU5 = v(xlm090n)-v(xlm090.su)
meas tran vce_lm090_QU5 max vq_lm090_QU5 from=2e-08
let vq_lm090_QU6 = v(xlm090.du)-v(xlm090.su)
meas tran vce_lm090_QU6 max vq_lm090_QU6 from=2e-08
let vq_lm090_QL1 = v(xlm090.dl1)-v(xlm090.sl)
meas tran vce_lm090_QL1 max vq_lm090_QL1 from=2e-08
let vq_lm090_QL2 = v(xlm090.dl2)-v(xlm090.sl)
meas tran vce_lm090_QL2 max vq_lm090_QL2 from=2e-08
let vq_lm090_QL7 = v(vpllm090)-v(xlm090n)
meas tran vce_lm090_QL7 max vq_lm090_QL7 from=2e-08
meas tran ilm097 find i(VXlm097) at=4e-08
let vq_lm097_QU1 = v(xlm097.cu1)-v(xlm097.eu)
meas tran vce_lm097_QU1 max vq_lm097_QU1 from=2e-08
let vq_lm097_QU2 = v(xlm097.cu2)-v(xlm097.eu)
meas tran vce_lm097_QU2 max vq_lm097_QU2 from=2e-08
let vq_lm097_QU3 = v(xlm097.ku1)-v(xlm097.fu1)
meas tran vce_lm097_QU3 max vq_lm097_QU3 from=2e-08
let vq_lm097_QU4 = v(xlm097.ku2)-v(xlm097.fu2)
meas tran vce_lm097_QU4 max vq_lm097_QU4 from=2e-08
let vq_lm097_QU5 = v(xlm097n)-v(xlm097.su)
meas tran vce_lm097_QU5 max vq_lm097_QU5 from=2e-08
let vq_lm097_QU6 = v(xlm097.du)-v(xlm097.su)
meas tran vce_lm097_QU6 max vq_lm097_QU6 from=2e-08
let vq_lm097_QL1 = v(xlm097.dl1)-v(xlm097.sl)
meas tran vce_lm097_QL1 max vq_lm097_QL1 from=2e-08
let vq_lm097_QL2 = v(xlm097.dl2)-v(xlm097.sl)
meas tran vce_lm097_QL2 max vq_lm097_QL2 from=2e-08
let vq_lm097_QL7 = v(vpllm097)-v(xlm097n)
meas tran vce_lm097_QL7 max vq_lm097_QL7 from=2e-08
meas tran ilm100 find i(VXlm100) at=4e-08
let vq_lm100_QU1 = v(xlm100.cu1)-v(xlm100.eu)
meas tran vce_lm100_QU1 max vq_lm100_QU1 from=2e-08
let vq_lm100_QU2 = v(xlm100.cu2)-v(xlm100.eu)
meas tran vce_lm100_QU2 max vq_lm100_QU2 from=2e-08
let vq_lm100_QU3 = v(xlm100.ku1)-v(xlm100.fu1)
meas tran vce_lm100_QU3 max vq_lm100_QU3 from=2e-08
let vq_lm100_QU4 = v(xlm100.ku2)-v(xlm100.fu2)
meas tran vce_lm100_QU4 max vq_lm100_QU4 from=2e-08
let vq_lm100_QU5 = v(xlm100n)-v(xlm100.su)
meas tran vce_lm100_QU5 max vq_lm100_QU5 from=2e-08
let vq_lm100_QU6 = v(xlm100.du)-v(xlm100.su)
meas tran vce_lm100_QU6 max vq_lm100_QU6 from=2e-08
let vq_lm100_QL1 = v(xlm100.dl1)-v(xlm100.sl)
meas tran vce_lm100_QL1 max vq_lm100_QL1 from=2e-08
let vq_lm100_QL2 = v(xlm100.dl2)-v(xlm100.sl)
meas tran vce_lm100_QL2 max vq_lm100_QL2 from=2e-08
let vq_lm100_QL7 = v(vpllm100)-v(xlm100n)
meas tran vce_lm100_QL7 max vq_lm100_QL7 from=2e-08
meas tran ilm102 find i(VXlm102) at=4e-08
let vq_lm102_QU1 = v(xlm102.cu1)-v(xlm102.eu)
meas tran vce_lm102_QU1 max vq_lm102_QU1 from=2e-08
let vq_lm102_QU2 = v(xlm102.cu2)-v(xlm102.eu)
meas tran vce_lm102_QU2 max vq_lm102_QU2 from=2e-08
let vq_lm102_QU3 = v(xlm102.ku1)-v(xlm102.fu1)
meas tran vce_lm102_QU3 max vq_lm102_QU3 from=2e-08
let vq_lm102_QU4 = v(xlm102.ku2)-v(xlm102.fu2)
meas tran vce_lm102_QU4 max vq_lm102_QU4 from=2e-08
let vq_lm102_QU5 = v(xlm102n)-v(xlm102.su)
meas tran vce_lm102_QU5 max vq_lm102_QU5 from=2e-08
let vq_lm102_QU6 = v(xlm102.du)-v(xlm102.su)
meas tran vce_lm102_QU6 max vq_lm102_QU6 from=2e-08
let vq_lm102_QL1 = v(xlm102.dl1)-v(xlm102.sl)
meas tran vce_lm102_QL1 max vq_lm102_QL1 from=2e-08
let vq_lm102_QL2 = v(xlm102.dl2)-v(xlm102.sl)
meas tran vce_lm102_QL2 max vq_lm102_QL2 from=2e-08
let vq_lm102_QL7 = v(vpllm102)-v(xlm102n)
meas tran vce_lm102_QL7 max vq_lm102_QL7 from=2e-08
meas tran ipu find i(VPUs) at=4e-08
meas tran ipl find i(VPLs) at=4e-08
meas tran icll find i(VCLLs) at=4e-08
let peaks = vector(4)
let peaks[0] = (b7p000p-1.5)/0.35
let peaks[1] = -(b7p000m-1.5)/0.35
let peaks[2] = (b7p090p-1.5)/0.35
let peaks[3] = -(b7p090m-1.5)/0.35
let peak_abs_x = vecmax(peaks)
echo "peak_abs_x = $&peak_abs_x"
let vce_upper = vector(78)
let vce_upper[0] = vce_b7p000p_QU1
let vce_upper[1] = vce_b7p000p_QU2
let vce_upper[2] = vce_b7p000p_QU3
let vce_upper[3] = vce_b7p000p_QU4
let vce_upper[4] = vce_b7p000p_QU5
let vce_upper[5] = vce_b7p000p_QU6
let vce_upper[6] = vce_b7p000m_QU1
let vce_upper[7] = vce_b7p000m_QU2
let vce_upper[8] = vce_b7p000m_QU3
let vce_upper[9] = vce_b7p000m_QU4
let vce_upper[10] = vce_b7p000m_QU5
let vce_upper[11] = vce_b7p000m_QU6
let vce_upper[12] = vce_b7p090p_QU1
let vce_upper[13] = vce_b7p090p_QU2
let vce_upper[14] = vce_b7p090p_QU3
let vce_upper[15] = vce_b7p090p_QU4
let vce_upper[16] = vce_b7p090p_QU5
let vce_upper[17] = vce_b7p090p_QU6
let vce_upper[18] = vce_b7p090m_QU1
let vce_upper[19] = vce_b7p090m_QU2
let vce_upper[20] = vce_b7p090m_QU3
let vce_upper[21] = vce_b7p090m_QU4
let vce_upper[22] = vce_b7p090m_QU5
let vce_upper[23] = vce_b7p090m_QU6
let vce_upper[24] = vce_lp050_QU1
let vce_upper[25] = vce_lp050_QU2
let vce_upper[26] = vce_lp050_QU3
let vce_upper[27] = vce_lp050_QU4
let vce_upper[28] = vce_lp050_QU5
let vce_upper[29] = vce_lp050_QU6
let vce_upper[30] = vce_lp090_QU1
let vce_upper[31] = vce_lp090_QU2
let vce_upper[32] = vce_lp090_QU3
let vce_upper[33] = vce_lp090_QU4
let vce_upper[34] = vce_lp090_QU5
let vce_upper[35] = vce_lp090_QU6
let vce_upper[36] = vce_lp097_QU1
let vce_upper[37] = vce_lp097_QU2
let vce_upper[38] = vce_lp097_QU3
let vce_upper[39] = vce_lp097_QU4
let vce_upper[40] = vce_lp097_QU5
let vce_upper[41] = vce_lp097_QU6
let vce_upper[42] = vce_lp100_QU1
let vce_upper[43] = vce_lp100_QU2
let vce_upper[44] = vce_lp100_QU3
let vce_upper[45] = vce_lp100_QU4
let vce_upper[46] = vce_lp100_QU5
let vce_upper[47] = vce_lp100_QU6
let vce_upper[48] = vce_lp102_QU1
let vce_upper[49] = vce_lp102_QU2
let vce_upper[50] = vce_lp102_QU3
let vce_upper[51] = vce_lp102_QU4
let vce_upper[52] = vce_lp102_QU5
let vce_upper[53] = vce_lp102_QU6
let vce_upper[54] = vce_lm090_QU1
let vce_upper[55] = vce_lm090_QU2
let vce_upper[56] = vce_lm090_QU3
let vce_upper[57] = vce_lm090_QU4
let vce_upper[58] = vce_lm090_QU5
let vce_upper[59] = vce_lm090_QU6
let vce_upper[60] = vce_lm097_QU1
let vce_upper[61] = vce_lm097_QU2
let vce_upper[62] = vce_lm097_QU3
let vce_upper[63] = vce_lm097_QU4
let vce_upper[64] = vce_lm097_QU5
let vce_upper[65] = vce_lm097_QU6
let vce_upper[66] = vce_lm100_QU1
let vce_upper[67] = vce_lm100_QU2
let vce_upper[68] = vce_lm100_QU3
let vce_upper[69] = vce_lm100_QU4
let vce_upper[70] = vce_lm100_QU5
let vce_upper[71] = vce_lm100_QU6
let vce_upper[72] = vce_lm102_QU1
let vce_upper[73] = vce_lm102_QU2
let vce_upper[74] = vce_lm102_QU3
let vce_upper[75] = vce_lm102_QU4
let vce_upper[76] = vce_lm102_QU5
let vce_upper[77] = vce_lm102_QU6
let vce_upper_max_v = vecmax(vce_upper)
echo "vce_upper_max_v = $&vce_upper_max_v"
let vce_lower = vector(39)
let vce_lower[0] = vce_b7p000p_QL1
let vce_lower[1] = vce_b7p000p_QL2
let vce_lower[2] = vce_b7p000p_QL7
let vce_lower[3] = vce_b7p000m_QL1
let vce_lower[4] = vce_b7p000m_QL2
let vce_lower[5] = vce_b7p000m_QL7
let vce_lower[6] = vce_b7p090p_QL1
let vce_lower[7] = vce_b7p090p_QL2
let vce_lower[8] = vce_b7p090p_QL7
let vce_lower[9] = vce_b7p090m_QL1
let vce_lower[10] = vce_b7p090m_QL2
let vce_lower[11] = vce_b7p090m_QL7
let vce_lower[12] = vce_lp050_QL1
let vce_lower[13] = vce_lp050_QL2
let vce_lower[14] = vce_lp050_QL7
let vce_lower[15] = vce_lp090_QL1
let vce_lower[16] = vce_lp090_QL2
let vce_lower[17] = vce_lp090_QL7
let vce_lower[18] = vce_lp097_QL1
let vce_lower[19] = vce_lp097_QL2
let vce_lower[20] = vce_lp097_QL7
let vce_lower[21] = vce_lp100_QL1
let vce_lower[22] = vce_lp100_QL2
let vce_lower[23] = vce_lp100_QL7
let vce_lower[24] = vce_lp102_QL1
let vce_lower[25] = vce_lp102_QL2
let vce_lower[26] = vce_lp102_QL7
let vce_lower[27] = vce_lm090_QL1
let vce_lower[28] = vce_lm090_QL2
let vce_lower[29] = vce_lm090_QL7
let vce_lower[30] = vce_lm097_QL1
let vce_lower[31] = vce_lm097_QL2
let vce_lower[32] = vce_lm097_QL7
let vce_lower[33] = vce_lm100_QL1
let vce_lower[34] = vce_lm100_QL2
let vce_lower[35] = vce_lm100_QL7
let vce_lower[36] = vce_lm102_QL1
let vce_lower[37] = vce_lm102_QL2
let vce_lower[38] = vce_lm102_QL7
let vce_lower_max_v = vecmax(vce_lower)
echo "vce_lower_max_v = $&vce_lower_max_v"
let vce_max_v = max(vce_upper_max_v, vce_lower_max_v)
echo "vce_max_v = $&vce_max_v"
let iunit = -ilp050/0.5
let iunit_ua = iunit*1e6
echo "iunit_ua = $&iunit_ua"
let leak_upper_090_pct = 100*abs((-ilp090-0.9*iunit)/iunit)
echo "leak_upper_090_pct = $&leak_upper_090_pct"
let leak_upper_097_pct = 100*abs((-ilp097-0.97*iunit)/iunit)
echo "leak_upper_097_pct = $&leak_upper_097_pct"
let clamp_upper_100_ua = (-ilp100-1.0*iunit)*1e6
echo "clamp_upper_100_ua = $&clamp_upper_100_ua"
let clamp_upper_102_ua = (-ilp102-1.02*iunit)*1e6
echo "clamp_upper_102_ua = $&clamp_upper_102_ua"
let leak_lower_090_pct = 100*abs((ilm090-0.9*iunit)/iunit)
echo "leak_lower_090_pct = $&leak_lower_090_pct"
let leak_lower_097_pct = 100*abs((ilm097-0.97*iunit)/iunit)
echo "leak_lower_097_pct = $&leak_lower_097_pct"
let clamp_lower_100_ua = (ilm100-1.0*iunit)*1e6
echo "clamp_lower_100_ua = $&clamp_lower_100_ua"
let clamp_lower_102_ua = (ilm102-1.02*iunit)*1e6
echo "clamp_lower_102_ua = $&clamp_lower_102_ua"
let leak_090_pct = max(leak_upper_090_pct, leak_lower_090_pct)
echo "leak_090_pct = $&leak_090_pct"
let leak_097_pct = max(leak_upper_097_pct, leak_lower_097_pct)
echo "leak_097_pct = $&leak_097_pct"
let idd_upper_ua = -ipu*1e6
let idd_lower_ua = (-ipl + 50e-6 - icll)*1e6
echo "idd_upper_ua = $&idd_upper_ua"
echo "idd_lower_ua = $&idd_lower_ua"
let idd_ua = idd_upper_ua + idd_lower_ua
echo "idd_ua = $&idd_ua"
.endc
.end
