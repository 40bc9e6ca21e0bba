* bound: frcnn_cell state bound for every template of tests/cases, driven up and down from x = 0
* written by benches/bound_decks.py; do not edit

* rails and lines ramp up from zero
VDD vdd 0 pwl(0 0 2e-08 {vdd})
VPD vpd 0 pwl(0 0 2e-08 2.22)
VMID vmid 0 pwl(0 0 2e-08 1.5)
VCLH vclh 0 pwl(0 0 2e-08 1.85)
VCLL vcll 0 pwl(0 0 2e-08 1.15)
VLOAD load 0 pwl(0 0 2e-08 {vdd} 3e-07 {vdd} 3.0005e-07 0)

* Steps of about 25 ps resolved the first lower clamp's oscillation near 1 GHz at its bound,
* which the solver's own step control did not. The corners of VSTEP, one every 100 ps from
* the release, hold the step there, while the power-up runs at up to 1 ns.
.options klu
VSTEP step 0 pulse(0 1 3e-07 1e-10 1e-10 1e-10 4e-10)
RSTEP step 0 1k

* bias lines of every cell
BVI0 vi0 0 V = (0.35 - 2 * (1.380649e-23*(temper+273.15)/1.602176634e-19) * 0.693147) / (0.6 * 2) * min(time / 2e-08, 1)
XRRD0 vi0 RRD_1 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRD1 RRD_1 RRD_2 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRD2 RRD_2 RRD_3 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRD3 RRD_3 si0 0 rppd w=0.5e-6 l=51.274e-6 b=0
VSI0 si0 0 0
FI0 vdd vbi0_ref VSI0 1
XMRI0 vbi0_ref vbi0_ref 0 0 sg13_hv_nmos w=10u l=5u ng=1
EBI0 vbi0 0 vbi0_ref 0 1
IBCL vdd vbcl_ref pwl(0 0 2e-08 10u)
XMB vbcl_ref vbcl_ref 0 0 sg13_hv_nmos w=10u l=1u ng=10
IBL vdd vbl_ref pwl(0 0 2e-08 3u)
XRB vbl_ref vbm 0 rppd w=0.5e-6 l=127.301e-6 b=0
XQB vbm vbm vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
EBBCL vbcl 0 vbcl_ref 0 1
EBBL vbl 0 vbl_ref 0 1
XQC vpd vpd cn_e 0 npn13G2 Nx=1 le=0.9u we=0.07u
ICE cn_e 0 pwl(0 0 2e-08 5u)
BVcnu vcnu 0 V = 0.35 * min(time / 2e-08, 1)
XRRcnu0 vcnu RRcnu_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnu1 RRcnu_1 RRcnu_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnu2 RRcnu_2 RRcnu_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnu3 RRcnu_3 RRcnu_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnu4 RRcnu_4 RRcnu_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnu5 RRcnu_5 RRcnu_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnu6 RRcnu_6 RRcnu_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnu7 RRcnu_7 scnu 0 rppd w=0.5e-6 l=57.041e-6 b=0
VScnu scnu 0 0
Fcnu vdd cn_t VScnu 1
XRCN0 cn_t RCN_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCN1 RCN_1 RCN_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCN2 RCN_2 RCN_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCN3 RCN_3 RCN_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCN4 RCN_4 RCN_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCN5 RCN_5 RCN_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCN6 RCN_6 RCN_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCN7 RCN_7 cn_e 0 rppd w=0.5e-6 l=57.041e-6 b=0
ECN cn_s 0 cn_t 0 1
ICN vdd vcn_ref pwl(0 0 2e-08 2.5u)
XMCN vcn_ref vcn_ref cn_s 0 sg13_hv_nmos w=32u l=1u ng=1
EBCN vcn 0 vcn_ref 0 1
ICP vcp_ref 0 pwl(0 0 2e-08 5.0u)
XMCPT vcp_mid vcp_ref vdd vdd sg13_hv_pmos w=1.75u l=1u ng=1
XMCPD vcp_ref vcp_ref vcp_mid vdd sg13_hv_pmos w=2u l=1u ng=1
EBCP vcp 0 vcp_ref 0 1
ICM vdd vcm_ref pwl(0 0 2e-08 5.0u)
XMCMT vcm_mid vcm_ref 0 0 sg13_hv_nmos w=2u l=4u ng=1
XMCMD vcm_ref vcm_ref vcm_mid 0 sg13_hv_nmos w=4u l=2u ng=1
EBCM vcm 0 vcm_ref 0 1
BVu0p25 vu0p25 0 V = 0.145833 * min(time / 2e-08, 1)
XRRu0p250 vu0p25 RRu0p25_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRu0p251 RRu0p25_1 RRu0p25_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRu0p252 RRu0p25_2 RRu0p25_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRu0p253 RRu0p25_3 RRu0p25_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRu0p254 RRu0p25_4 RRu0p25_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRu0p255 RRu0p25_5 RRu0p25_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRu0p256 RRu0p25_6 RRu0p25_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRu0p257 RRu0p25_7 su0p25 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSu0p25 su0p25 0 0
Fu0p25 vdd bw_u0p25_ref VSu0p25 1
VBu0p25 vmid qbu0p25 0
XQRu0p25 vclh qbu0p25 qeu0p25 0 npn13G2 Nx=1 le=0.9u we=0.07u
FEu0p25 qeu0p25 0 VSu0p25 2.997
FBu0p25 vdd bw_u0p25_ref VBu0p25 1
XMRu0p25 bw_u0p25_ref bw_u0p25_ref 0 0 sg13_hv_nmos w=2u l=20u ng=1
EBu0p25 bw_u0p25 0 bw_u0p25_ref 0 1
BVu0p375 vu0p375 0 V = 0.21875 * min(time / 2e-08, 1)
XRRu0p3750 vu0p375 RRu0p375_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRu0p3751 RRu0p375_1 RRu0p375_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRu0p3752 RRu0p375_2 RRu0p375_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRu0p3753 RRu0p375_3 RRu0p375_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRu0p3754 RRu0p375_4 RRu0p375_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRu0p3755 RRu0p375_5 RRu0p375_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRu0p3756 RRu0p375_6 RRu0p375_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRu0p3757 RRu0p375_7 su0p375 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSu0p375 su0p375 0 0
Fu0p375 vdd bw_u0p375_ref VSu0p375 1
VBu0p375 vmid qbu0p375 0
XQRu0p375 vclh qbu0p375 qeu0p375 0 npn13G2 Nx=1 le=0.9u we=0.07u
FEu0p375 qeu0p375 0 VSu0p375 2.997
FBu0p375 vdd bw_u0p375_ref VBu0p375 1
XMRu0p375 bw_u0p375_ref bw_u0p375_ref 0 0 sg13_hv_nmos w=2u l=20u ng=1
EBu0p375 bw_u0p375 0 bw_u0p375_ref 0 1
BVu0p5 vu0p5 0 V = 0.291667 * min(time / 2e-08, 1)
XRRu0p50 vu0p5 RRu0p5_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRu0p51 RRu0p5_1 RRu0p5_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRu0p52 RRu0p5_2 RRu0p5_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRu0p53 RRu0p5_3 RRu0p5_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRu0p54 RRu0p5_4 RRu0p5_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRu0p55 RRu0p5_5 RRu0p5_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRu0p56 RRu0p5_6 RRu0p5_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRu0p57 RRu0p5_7 su0p5 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSu0p5 su0p5 0 0
Fu0p5 vdd bw_u0p5_ref VSu0p5 1
VBu0p5 vmid qbu0p5 0
XQRu0p5 vclh qbu0p5 qeu0p5 0 npn13G2 Nx=1 le=0.9u we=0.07u
FEu0p5 qeu0p5 0 VSu0p5 2.997
FBu0p5 vdd bw_u0p5_ref VBu0p5 1
XMRu0p5 bw_u0p5_ref bw_u0p5_ref 0 0 sg13_hv_nmos w=2u l=20u ng=1
EBu0p5 bw_u0p5 0 bw_u0p5_ref 0 1
BVu1 vu1 0 V = 0.583333 * min(time / 2e-08, 1)
XRRu10 vu1 RRu1_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRu11 RRu1_1 RRu1_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRu12 RRu1_2 RRu1_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRu13 RRu1_3 RRu1_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRu14 RRu1_4 RRu1_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRu15 RRu1_5 RRu1_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRu16 RRu1_6 RRu1_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRu17 RRu1_7 su1 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSu1 su1 0 0
Fu1 vdd bw_u1_ref VSu1 1
VBu1 vmid qbu1 0
XQRu1 vclh qbu1 qeu1 0 npn13G2 Nx=1 le=0.9u we=0.07u
FEu1 qeu1 0 VSu1 2.997
FBu1 vdd bw_u1_ref VBu1 1
XMRu1 bw_u1_ref bw_u1_ref 0 0 sg13_hv_nmos w=2u l=20u ng=1
EBu1 bw_u1 0 bw_u1_ref 0 1

* a neighbour, or the z lines, held at x = +1 (IN at VCLH) or -1 (VCLL)
.subckt sender IN P N VBI0 VMID VPD VSS
XQSIA N IN s_ein VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQSRA P VMID s_eref VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQSIB N IN s_ein VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQSRB P VMID s_eref VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQSDN VPD VPD N VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQSDP VPD VPD P VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMSTI1 s_ein VBI0 VSS VSS sg13_hv_nmos w=10u l=5u ng=1
XMSTI2 s_ein VBI0 VSS VSS sg13_hv_nmos w=10u l=5u ng=1
XMSTR1 s_eref VBI0 VSS VSS sg13_hv_nmos w=10u l=5u ng=1
XMSTR2 s_eref VBI0 VSS VSS sg13_hv_nmos w=10u l=5u ng=1
XRSD1 s_ein s_rd1 VSS rppd w=0.5e-6 l=51.274e-6 b=0
XRSD2 s_rd1 s_rd2 VSS rppd w=0.5e-6 l=51.274e-6 b=0
XRSD3 s_rd2 s_rd3 VSS rppd w=0.5e-6 l=51.274e-6 b=0
XRSD4 s_rd3 s_eref VSS rppd w=0.5e-6 l=51.274e-6 b=0
.ends sender

* ccd_row8: A10 = +1, A11 = +2, A12 = -1
XSA10_ccd_row8_up vclh yp_w_ccd_row8_up yn_w_ccd_row8_up vbi0 vmid vpd 0 sender
XSA12_ccd_row8_up vcll yp_e_ccd_row8_up yn_e_ccd_row8_up vbi0 vmid vpd 0 sender
XQC_ccd_row8_up vpd vpd cn_e_ccd_row8_up 0 npn13G2 Nx=1 le=0.9u we=0.07u
ICE_ccd_row8_up cn_e_ccd_row8_up 0 pwl(0 0 2e-08 5u)
XCELL_ccd_row8_up vdd 0 vpd vmid vclh vcll x_ccd_row8_up vmid load vmid yp_ccd_row8_up yn_ccd_row8_up up_ccd_row8_up un_ccd_row8_up cn_e_ccd_row8_up cn_e_ccd_row8_up cn_e_ccd_row8_up yp_w_ccd_row8_up yp_e_ccd_row8_up cn_e_ccd_row8_up cn_e_ccd_row8_up cn_e_ccd_row8_up cn_e_ccd_row8_up cn_e_ccd_row8_up cn_e_ccd_row8_up yn_w_ccd_row8_up yn_e_ccd_row8_up cn_e_ccd_row8_up cn_e_ccd_row8_up cn_e_ccd_row8_up cn_e_ccd_row8_up cn_e_ccd_row8_up cn_e_ccd_row8_up cn_e_ccd_row8_up cn_e_ccd_row8_up cn_e_ccd_row8_up cn_e_ccd_row8_up cn_e_ccd_row8_up cn_e_ccd_row8_up cn_e_ccd_row8_up cn_e_ccd_row8_up cn_e_ccd_row8_up cn_e_ccd_row8_up cn_e_ccd_row8_up cn_e_ccd_row8_up cn_e_ccd_row8_up cn_e_ccd_row8_up cn_e_ccd_row8_up 0 0 0 bw_u0p5 bw_u0p5 bw_u0p5 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vbi0 vcn vcp vcm vbcl vbl frcnn_cell
XSA10_ccd_row8_down vcll yp_w_ccd_row8_down yn_w_ccd_row8_down vbi0 vmid vpd 0 sender
XSA12_ccd_row8_down vclh yp_e_ccd_row8_down yn_e_ccd_row8_down vbi0 vmid vpd 0 sender
XQC_ccd_row8_down vpd vpd cn_e_ccd_row8_down 0 npn13G2 Nx=1 le=0.9u we=0.07u
ICE_ccd_row8_down cn_e_ccd_row8_down 0 pwl(0 0 2e-08 5u)
XCELL_ccd_row8_down vdd 0 vpd vmid vclh vcll x_ccd_row8_down vmid load vmid yp_ccd_row8_down yn_ccd_row8_down up_ccd_row8_down un_ccd_row8_down cn_e_ccd_row8_down cn_e_ccd_row8_down cn_e_ccd_row8_down yp_w_ccd_row8_down yp_e_ccd_row8_down cn_e_ccd_row8_down cn_e_ccd_row8_down cn_e_ccd_row8_down cn_e_ccd_row8_down cn_e_ccd_row8_down cn_e_ccd_row8_down yn_w_ccd_row8_down yn_e_ccd_row8_down cn_e_ccd_row8_down cn_e_ccd_row8_down cn_e_ccd_row8_down cn_e_ccd_row8_down cn_e_ccd_row8_down cn_e_ccd_row8_down cn_e_ccd_row8_down cn_e_ccd_row8_down cn_e_ccd_row8_down cn_e_ccd_row8_down cn_e_ccd_row8_down cn_e_ccd_row8_down cn_e_ccd_row8_down cn_e_ccd_row8_down cn_e_ccd_row8_down cn_e_ccd_row8_down cn_e_ccd_row8_down cn_e_ccd_row8_down cn_e_ccd_row8_down cn_e_ccd_row8_down cn_e_ccd_row8_down 0 0 0 bw_u0p5 bw_u0p5 bw_u0p5 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vbi0 vcn vcp vcm vbcl vbl frcnn_cell

* drive_limit: A11 = +4, Z = +4
XSZ_drive_limit_up vclh zp_drive_limit_up zn_drive_limit_up vbi0 vmid vpd 0 sender
XQC_drive_limit_up vpd vpd cn_e_drive_limit_up 0 npn13G2 Nx=1 le=0.9u we=0.07u
ICE_drive_limit_up cn_e_drive_limit_up 0 pwl(0 0 2e-08 5u)
XCELL_drive_limit_up vdd 0 vpd vmid vclh vcll x_drive_limit_up vmid load vmid yp_drive_limit_up yn_drive_limit_up up_drive_limit_up un_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up cn_e_drive_limit_up zp_drive_limit_up zn_drive_limit_up 0 0 0 0 bw_u1 0 0 0 0 0 0 0 0 0 0 0 0 0 bw_u1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vbi0 vcn vcp vcm vbcl vbl frcnn_cell
XSZ_drive_limit_down vclh zp_drive_limit_down zn_drive_limit_down vbi0 vmid vpd 0 sender
XQC_drive_limit_down vpd vpd cn_e_drive_limit_down 0 npn13G2 Nx=1 le=0.9u we=0.07u
ICE_drive_limit_down cn_e_drive_limit_down 0 pwl(0 0 2e-08 5u)
XCELL_drive_limit_down vdd 0 vpd vmid vclh vcll x_drive_limit_down vmid load vmid yp_drive_limit_down yn_drive_limit_down up_drive_limit_down un_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down cn_e_drive_limit_down zp_drive_limit_down zn_drive_limit_down 0 0 0 0 bw_u1 0 0 0 0 0 0 0 0 0 0 0 0 0 bw_u1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vbi0 vcn vcp vcm vbcl vbl frcnn_cell

* drive_limit_low: A11 = +4, Z = -4
XSZ_drive_limit_low_up vclh zp_drive_limit_low_up zn_drive_limit_low_up vbi0 vmid vpd 0 sender
XQC_drive_limit_low_up vpd vpd cn_e_drive_limit_low_up 0 npn13G2 Nx=1 le=0.9u we=0.07u
ICE_drive_limit_low_up cn_e_drive_limit_low_up 0 pwl(0 0 2e-08 5u)
XCELL_drive_limit_low_up vdd 0 vpd vmid vclh vcll x_drive_limit_low_up vmid load vmid yp_drive_limit_low_up yn_drive_limit_low_up up_drive_limit_low_up un_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up cn_e_drive_limit_low_up zp_drive_limit_low_up zn_drive_limit_low_up 0 0 0 0 bw_u1 0 0 0 0 0 0 0 0 0 0 0 0 0 bw_u1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 vbi0 vcn vcp vcm vbcl vbl frcnn_cell
XSZ_drive_limit_low_down vclh zp_drive_limit_low_down zn_drive_limit_low_down vbi0 vmid vpd 0 sender
XQC_drive_limit_low_down vpd vpd cn_e_drive_limit_low_down 0 npn13G2 Nx=1 le=0.9u we=0.07u
ICE_drive_limit_low_down cn_e_drive_limit_low_down 0 pwl(0 0 2e-08 5u)
XCELL_drive_limit_low_down vdd 0 vpd vmid vclh vcll x_drive_limit_low_down vmid load vmid yp_drive_limit_low_down yn_drive_limit_low_down up_drive_limit_low_down un_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down cn_e_drive_limit_low_down zp_drive_limit_low_down zn_drive_limit_low_down 0 0 0 0 bw_u1 0 0 0 0 0 0 0 0 0 0 0 0 0 bw_u1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 vbi0 vcn vcp vcm vbcl vbl frcnn_cell

* noise_removal: A01 = +1, A10 = +1, A11 = +2, A12 = +1, A21 = +1
XSA01_noise_removal_up vclh yp_n_noise_removal_up yn_n_noise_removal_up vbi0 vmid vpd 0 sender
XSA10_noise_removal_up vclh yp_w_noise_removal_up yn_w_noise_removal_up vbi0 vmid vpd 0 sender
XSA12_noise_removal_up vclh yp_e_noise_removal_up yn_e_noise_removal_up vbi0 vmid vpd 0 sender
XSA21_noise_removal_up vclh yp_s_noise_removal_up yn_s_noise_removal_up vbi0 vmid vpd 0 sender
XQC_noise_removal_up vpd vpd cn_e_noise_removal_up 0 npn13G2 Nx=1 le=0.9u we=0.07u
ICE_noise_removal_up cn_e_noise_removal_up 0 pwl(0 0 2e-08 5u)
XCELL_noise_removal_up vdd 0 vpd vmid vclh vcll x_noise_removal_up vmid load vmid yp_noise_removal_up yn_noise_removal_up up_noise_removal_up un_noise_removal_up cn_e_noise_removal_up yp_n_noise_removal_up cn_e_noise_removal_up yp_w_noise_removal_up yp_e_noise_removal_up cn_e_noise_removal_up yp_s_noise_removal_up cn_e_noise_removal_up cn_e_noise_removal_up yn_n_noise_removal_up cn_e_noise_removal_up yn_w_noise_removal_up yn_e_noise_removal_up cn_e_noise_removal_up yn_s_noise_removal_up cn_e_noise_removal_up cn_e_noise_removal_up cn_e_noise_removal_up cn_e_noise_removal_up cn_e_noise_removal_up cn_e_noise_removal_up cn_e_noise_removal_up cn_e_noise_removal_up cn_e_noise_removal_up cn_e_noise_removal_up cn_e_noise_removal_up cn_e_noise_removal_up cn_e_noise_removal_up cn_e_noise_removal_up cn_e_noise_removal_up cn_e_noise_removal_up cn_e_noise_removal_up cn_e_noise_removal_up cn_e_noise_removal_up 0 bw_u0p5 0 bw_u0p5 bw_u0p5 bw_u0p5 0 bw_u0p5 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vbi0 vcn vcp vcm vbcl vbl frcnn_cell
XSA01_noise_removal_down vcll yp_n_noise_removal_down yn_n_noise_removal_down vbi0 vmid vpd 0 sender
XSA10_noise_removal_down vcll yp_w_noise_removal_down yn_w_noise_removal_down vbi0 vmid vpd 0 sender
XSA12_noise_removal_down vcll yp_e_noise_removal_down yn_e_noise_removal_down vbi0 vmid vpd 0 sender
XSA21_noise_removal_down vcll yp_s_noise_removal_down yn_s_noise_removal_down vbi0 vmid vpd 0 sender
XQC_noise_removal_down vpd vpd cn_e_noise_removal_down 0 npn13G2 Nx=1 le=0.9u we=0.07u
ICE_noise_removal_down cn_e_noise_removal_down 0 pwl(0 0 2e-08 5u)
XCELL_noise_removal_down vdd 0 vpd vmid vclh vcll x_noise_removal_down vmid load vmid yp_noise_removal_down yn_noise_removal_down up_noise_removal_down un_noise_removal_down cn_e_noise_removal_down yp_n_noise_removal_down cn_e_noise_removal_down yp_w_noise_removal_down yp_e_noise_removal_down cn_e_noise_removal_down yp_s_noise_removal_down cn_e_noise_removal_down cn_e_noise_removal_down yn_n_noise_removal_down cn_e_noise_removal_down yn_w_noise_removal_down yn_e_noise_removal_down cn_e_noise_removal_down yn_s_noise_removal_down cn_e_noise_removal_down cn_e_noise_removal_down cn_e_noise_removal_down cn_e_noise_removal_down cn_e_noise_removal_down cn_e_noise_removal_down cn_e_noise_removal_down cn_e_noise_removal_down cn_e_noise_removal_down cn_e_noise_removal_down cn_e_noise_removal_down cn_e_noise_removal_down cn_e_noise_removal_down cn_e_noise_removal_down cn_e_noise_removal_down cn_e_noise_removal_down cn_e_noise_removal_down cn_e_noise_removal_down cn_e_noise_removal_down 0 bw_u0p5 0 bw_u0p5 bw_u0p5 bw_u0p5 0 bw_u0p5 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vbi0 vcn vcp vcm vbcl vbl frcnn_cell

* row_excess: A10 = +1, A11 = +2, A12 = -1
XSA10_row_excess_up vclh yp_w_row_excess_up yn_w_row_excess_up vbi0 vmid vpd 0 sender
XSA12_row_excess_up vcll yp_e_row_excess_up yn_e_row_excess_up vbi0 vmid vpd 0 sender
XQC_row_excess_up vpd vpd cn_e_row_excess_up 0 npn13G2 Nx=1 le=0.9u we=0.07u
ICE_row_excess_up cn_e_row_excess_up 0 pwl(0 0 2e-08 5u)
XCELL_row_excess_up vdd 0 vpd vmid vclh vcll x_row_excess_up vmid load vmid yp_row_excess_up yn_row_excess_up up_row_excess_up un_row_excess_up cn_e_row_excess_up cn_e_row_excess_up cn_e_row_excess_up yp_w_row_excess_up yp_e_row_excess_up cn_e_row_excess_up cn_e_row_excess_up cn_e_row_excess_up cn_e_row_excess_up cn_e_row_excess_up cn_e_row_excess_up yn_w_row_excess_up yn_e_row_excess_up cn_e_row_excess_up cn_e_row_excess_up cn_e_row_excess_up cn_e_row_excess_up cn_e_row_excess_up cn_e_row_excess_up cn_e_row_excess_up cn_e_row_excess_up cn_e_row_excess_up cn_e_row_excess_up cn_e_row_excess_up cn_e_row_excess_up cn_e_row_excess_up cn_e_row_excess_up cn_e_row_excess_up cn_e_row_excess_up cn_e_row_excess_up cn_e_row_excess_up cn_e_row_excess_up cn_e_row_excess_up cn_e_row_excess_up 0 0 0 bw_u0p5 bw_u0p5 bw_u0p5 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vbi0 vcn vcp vcm vbcl vbl frcnn_cell
XSA10_row_excess_down vcll yp_w_row_excess_down yn_w_row_excess_down vbi0 vmid vpd 0 sender
XSA12_row_excess_down vclh yp_e_row_excess_down yn_e_row_excess_down vbi0 vmid vpd 0 sender
XQC_row_excess_down vpd vpd cn_e_row_excess_down 0 npn13G2 Nx=1 le=0.9u we=0.07u
ICE_row_excess_down cn_e_row_excess_down 0 pwl(0 0 2e-08 5u)
XCELL_row_excess_down vdd 0 vpd vmid vclh vcll x_row_excess_down vmid load vmid yp_row_excess_down yn_row_excess_down up_row_excess_down un_row_excess_down cn_e_row_excess_down cn_e_row_excess_down cn_e_row_excess_down yp_w_row_excess_down yp_e_row_excess_down cn_e_row_excess_down cn_e_row_excess_down cn_e_row_excess_down cn_e_row_excess_down cn_e_row_excess_down cn_e_row_excess_down yn_w_row_excess_down yn_e_row_excess_down cn_e_row_excess_down cn_e_row_excess_down cn_e_row_excess_down cn_e_row_excess_down cn_e_row_excess_down cn_e_row_excess_down cn_e_row_excess_down cn_e_row_excess_down cn_e_row_excess_down cn_e_row_excess_down cn_e_row_excess_down cn_e_row_excess_down cn_e_row_excess_down cn_e_row_excess_down cn_e_row_excess_down cn_e_row_excess_down cn_e_row_excess_down cn_e_row_excess_down cn_e_row_excess_down cn_e_row_excess_down cn_e_row_excess_down 0 0 0 bw_u0p5 bw_u0p5 bw_u0p5 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd vdd vdd vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vbi0 vcn vcp vcm vbcl vbl frcnn_cell

* two_cell: A10 = +1, A11 = +1.5, A12 = +1, Z = +1
XSA10_two_cell_up vclh yp_w_two_cell_up yn_w_two_cell_up vbi0 vmid vpd 0 sender
XSA12_two_cell_up vclh yp_e_two_cell_up yn_e_two_cell_up vbi0 vmid vpd 0 sender
XSZ_two_cell_up vclh zp_two_cell_up zn_two_cell_up vbi0 vmid vpd 0 sender
XQC_two_cell_up vpd vpd cn_e_two_cell_up 0 npn13G2 Nx=1 le=0.9u we=0.07u
ICE_two_cell_up cn_e_two_cell_up 0 pwl(0 0 2e-08 5u)
XCELL_two_cell_up vdd 0 vpd vmid vclh vcll x_two_cell_up vmid load vmid yp_two_cell_up yn_two_cell_up up_two_cell_up un_two_cell_up cn_e_two_cell_up cn_e_two_cell_up cn_e_two_cell_up yp_w_two_cell_up yp_e_two_cell_up cn_e_two_cell_up cn_e_two_cell_up cn_e_two_cell_up cn_e_two_cell_up cn_e_two_cell_up cn_e_two_cell_up yn_w_two_cell_up yn_e_two_cell_up cn_e_two_cell_up cn_e_two_cell_up cn_e_two_cell_up cn_e_two_cell_up cn_e_two_cell_up cn_e_two_cell_up cn_e_two_cell_up cn_e_two_cell_up cn_e_two_cell_up cn_e_two_cell_up cn_e_two_cell_up cn_e_two_cell_up cn_e_two_cell_up cn_e_two_cell_up cn_e_two_cell_up cn_e_two_cell_up cn_e_two_cell_up cn_e_two_cell_up cn_e_two_cell_up zp_two_cell_up zn_two_cell_up 0 0 0 bw_u0p5 bw_u0p375 bw_u0p5 0 0 0 0 0 0 0 0 0 0 0 0 bw_u0p25 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vbi0 vcn vcp vcm vbcl vbl frcnn_cell
XSA10_two_cell_down vcll yp_w_two_cell_down yn_w_two_cell_down vbi0 vmid vpd 0 sender
XSA12_two_cell_down vcll yp_e_two_cell_down yn_e_two_cell_down vbi0 vmid vpd 0 sender
XSZ_two_cell_down vclh zp_two_cell_down zn_two_cell_down vbi0 vmid vpd 0 sender
XQC_two_cell_down vpd vpd cn_e_two_cell_down 0 npn13G2 Nx=1 le=0.9u we=0.07u
ICE_two_cell_down cn_e_two_cell_down 0 pwl(0 0 2e-08 5u)
XCELL_two_cell_down vdd 0 vpd vmid vclh vcll x_two_cell_down vmid load vmid yp_two_cell_down yn_two_cell_down up_two_cell_down un_two_cell_down cn_e_two_cell_down cn_e_two_cell_down cn_e_two_cell_down yp_w_two_cell_down yp_e_two_cell_down cn_e_two_cell_down cn_e_two_cell_down cn_e_two_cell_down cn_e_two_cell_down cn_e_two_cell_down cn_e_two_cell_down yn_w_two_cell_down yn_e_two_cell_down cn_e_two_cell_down cn_e_two_cell_down cn_e_two_cell_down cn_e_two_cell_down cn_e_two_cell_down cn_e_two_cell_down cn_e_two_cell_down cn_e_two_cell_down cn_e_two_cell_down cn_e_two_cell_down cn_e_two_cell_down cn_e_two_cell_down cn_e_two_cell_down cn_e_two_cell_down cn_e_two_cell_down cn_e_two_cell_down cn_e_two_cell_down cn_e_two_cell_down cn_e_two_cell_down zp_two_cell_down zn_two_cell_down 0 0 0 bw_u0p5 bw_u0p375 bw_u0p5 0 0 0 0 0 0 0 0 0 0 0 0 bw_u0p25 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vbi0 vcn vcp vcm vbcl vbl frcnn_cell

.control
tran 2e-11 3.5e-07 0 1e-09 uic
let worst = 0
foreach case ccd_row8_up ccd_row8_down drive_limit_up drive_limit_down drive_limit_low_up drive_limit_low_down noise_removal_up noise_removal_down row_excess_up row_excess_down two_cell_up two_cell_down
unlet top bottom peak next
meas tran top max v(x_$case) from=3e-07
meas tran bottom min v(x_$case) from=3e-07
let peak = max(top - 1.5, 1.5 - bottom)/0.35
echo "peak_abs_x_$case = $&peak"
let next = max(worst, peak)
unlet worst
let worst = next
end
echo "peak_abs_x = $&worst"
.endc
.end
