* supply: frcnn_cell supply current at S = 8, 6 and 4, states at +1 and at -1
* written by benches/tau_supply_decks.py; do not edit

* rails and lines ramp up from zero
VDD vdd 0 pwl(0 0 2e-08 {vdd})
VPD vpd 0 pwl(0 0 2e-08 2.22)
VMID vmid 0 pwl(0 0 2e-08 1.5)
VCLH vclh 0 pwl(0 0 2e-08 1.85)
VCLL vcll 0 pwl(0 0 2e-08 1.15)
VLOAD load 0 pwl(0 0 2e-08 {vdd} 5e-07 {vdd} 5.0005e-07 0)

* S = 8, A11 = +4, Z = +4, from x = +0.5 to the bound, on rails of its own
VWA00p bw_a00p 0 0
VSGA00p sg_a00p 0 pwl(0 0 2e-08 {vdd})
VWA01p bw_a01p 0 0
VSGA01p sg_a01p 0 pwl(0 0 2e-08 {vdd})
VWA02p bw_a02p 0 0
VSGA02p sg_a02p 0 pwl(0 0 2e-08 {vdd})
VWA10p bw_a10p 0 0
VSGA10p sg_a10p 0 pwl(0 0 2e-08 {vdd})
BVwa11p vwa11p 0 V = 0.583333 * min(time / 2e-08, 1)
XRRwa11p0 vwa11p RRwa11p_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11p1 RRwa11p_1 RRwa11p_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11p2 RRwa11p_2 RRwa11p_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11p3 RRwa11p_3 RRwa11p_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11p4 RRwa11p_4 RRwa11p_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11p5 RRwa11p_5 RRwa11p_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11p6 RRwa11p_6 RRwa11p_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11p7 RRwa11p_7 swa11p 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSwa11p swa11p 0 0
Fwa11p vdd bw_a11p_ref VSwa11p 1
VBwa11p vmid qbwa11p 0
XQRwa11p vclh qbwa11p qewa11p 0 npn13G2 Nx=1 le=0.9u we=0.07u
FEwa11p qewa11p 0 VSwa11p 2.997
FBwa11p vdd bw_a11p_ref VBwa11p 1
XMRwa11p bw_a11p_ref bw_a11p_ref 0 0 sg13_hv_nmos w=2u l=20u ng=1
EBwa11p bw_a11p 0 bw_a11p_ref 0 1
VSGA11p sg_a11p 0 pwl(0 0 2e-08 {vdd})
VWA12p bw_a12p 0 0
VSGA12p sg_a12p 0 pwl(0 0 2e-08 {vdd})
VWA20p bw_a20p 0 0
VSGA20p sg_a20p 0 pwl(0 0 2e-08 {vdd})
VWA21p bw_a21p 0 0
VSGA21p sg_a21p 0 pwl(0 0 2e-08 {vdd})
VWA22p bw_a22p 0 0
VSGA22p sg_a22p 0 pwl(0 0 2e-08 {vdd})
VWB00p bw_b00p 0 0
VSGB00p sg_b00p 0 pwl(0 0 2e-08 {vdd})
VWB01p bw_b01p 0 0
VSGB01p sg_b01p 0 pwl(0 0 2e-08 {vdd})
VWB02p bw_b02p 0 0
VSGB02p sg_b02p 0 pwl(0 0 2e-08 {vdd})
VWB10p bw_b10p 0 0
VSGB10p sg_b10p 0 pwl(0 0 2e-08 {vdd})
VWB11p bw_b11p 0 0
VSGB11p sg_b11p 0 pwl(0 0 2e-08 {vdd})
VWB12p bw_b12p 0 0
VSGB12p sg_b12p 0 pwl(0 0 2e-08 {vdd})
VWB20p bw_b20p 0 0
VSGB20p sg_b20p 0 pwl(0 0 2e-08 {vdd})
VWB21p bw_b21p 0 0
VSGB21p sg_b21p 0 pwl(0 0 2e-08 {vdd})
VWB22p bw_b22p 0 0
VSGB22p sg_b22p 0 pwl(0 0 2e-08 {vdd})
BVwzp vwzp 0 V = 0.583333 * min(time / 2e-08, 1)
XRRwzp0 vwzp RRwzp_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzp1 RRwzp_1 RRwzp_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzp2 RRwzp_2 RRwzp_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzp3 RRwzp_3 RRwzp_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzp4 RRwzp_4 RRwzp_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzp5 RRwzp_5 RRwzp_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzp6 RRwzp_6 RRwzp_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzp7 RRwzp_7 swzp 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSwzp swzp 0 0
Fwzp vdd bw_zp_ref VSwzp 1
VBwzp vmid qbwzp 0
XQRwzp vclh qbwzp qewzp 0 npn13G2 Nx=1 le=0.9u we=0.07u
FEwzp qewzp 0 VSwzp 2.997
FBwzp vdd bw_zp_ref VBwzp 1
XMRwzp bw_zp_ref bw_zp_ref 0 0 sg13_hv_nmos w=2u l=20u ng=1
EBwzp bw_zp 0 bw_zp_ref 0 1
VSGZp sg_zp 0 pwl(0 0 2e-08 {vdd})
BVI0p vi0p 0 V = (0.35 - 2 * (1.380649e-23*(temper+273.15)/1.602176634e-19) * 0.693147) / (0.6 * 2) * min(time / 2e-08, 1)
XRRDp0 vi0p RRDp_1 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDp1 RRDp_1 RRDp_2 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDp2 RRDp_2 RRDp_3 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDp3 RRDp_3 si0p 0 rppd w=0.5e-6 l=51.274e-6 b=0
VSI0p si0p 0 0
FI0p vdd vbi0p_ref VSI0p 1
XMRI0p vbi0p_ref vbi0p_ref 0 0 sg13_hv_nmos w=10u l=5u ng=1
EBI0p vbi0p 0 vbi0p_ref 0 1
IBCLp vdd vbclp_ref pwl(0 0 2e-08 10u)
XMBp vbclp_ref vbclp_ref 0 0 sg13_hv_nmos w=10u l=1u ng=10
IBLp vdd vblp_ref pwl(0 0 2e-08 3u)
XRBp vblp_ref vbmp 0 rppd w=0.5e-6 l=127.301e-6 b=0
XQBp vbmp vbmp vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
EBBCLp vbclp 0 vbclp_ref 0 1
EBBLp vblp 0 vblp_ref 0 1
XQCp vpd vpd cn_ep 0 npn13G2 Nx=1 le=0.9u we=0.07u
ICEp cn_ep 0 pwl(0 0 2e-08 5u)
BVcnup vcnup 0 V = 0.35 * min(time / 2e-08, 1)
XRRcnup0 vcnup RRcnup_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnup1 RRcnup_1 RRcnup_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnup2 RRcnup_2 RRcnup_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnup3 RRcnup_3 RRcnup_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnup4 RRcnup_4 RRcnup_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnup5 RRcnup_5 RRcnup_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnup6 RRcnup_6 RRcnup_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnup7 RRcnup_7 scnup 0 rppd w=0.5e-6 l=57.041e-6 b=0
VScnup scnup 0 0
Fcnup vdd cn_tp VScnup 1
XRCNp0 cn_tp RCNp_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNp1 RCNp_1 RCNp_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNp2 RCNp_2 RCNp_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNp3 RCNp_3 RCNp_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNp4 RCNp_4 RCNp_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNp5 RCNp_5 RCNp_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNp6 RCNp_6 RCNp_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNp7 RCNp_7 cn_ep 0 rppd w=0.5e-6 l=57.041e-6 b=0
ECNp cn_sp 0 cn_tp 0 1
ICNp vdd vcnp_ref pwl(0 0 2e-08 2.5u)
XMCNp vcnp_ref vcnp_ref cn_sp 0 sg13_hv_nmos w=32u l=1u ng=1
EBCNp vcnp 0 vcnp_ref 0 1
ICPp vcpp_ref 0 pwl(0 0 2e-08 5.0u)
XMCPpT vcpp_mid vcpp_ref vdd vdd sg13_hv_pmos w=1.75u l=1u ng=1
XMCPpD vcpp_ref vcpp_ref vcpp_mid vdd sg13_hv_pmos w=2u l=1u ng=1
EBCPp vcpp 0 vcpp_ref 0 1
ICMp vdd vcmp_ref pwl(0 0 2e-08 5.0u)
XMCMpT vcmp_mid vcmp_ref 0 0 sg13_hv_nmos w=2u l=4u ng=1
XMCMpD vcmp_ref vcmp_ref vcmp_mid 0 sg13_hv_nmos w=4u l=2u ng=1
EBCMp vcmp 0 vcmp_ref 0 1
XQZBIAp znp vclh zb_einp 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBRAp zpp vmid zb_erefp 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBIBp znp vclh zb_einp 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBRBp zpp vmid zb_erefp 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBDNp vpd vpd znp 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBDPp vpd vpd zpp 0 npn13G2 Nx=1 le=0.9u we=0.07u
XMZBTI1p zb_einp vbi0p 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTI2p zb_einp vbi0p 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTR1p zb_erefp vbi0p 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTR2p zb_erefp vbi0p 0 0 sg13_hv_nmos w=10u l=5u ng=1
XRZBD1p zb_einp zb_rd1p 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD2p zb_rd1p zb_rd2p 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD3p zb_rd2p zb_rd3p 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD4p zb_rd3p zb_erefp 0 rppd w=0.5e-6 l=51.274e-6 b=0
VXINp xinp 0 pwl(0 0 2e-08 1.675)
VDDp vddp 0 pwl(0 0 2e-08 {vdd})
VPDp vpd vpdp 0
VBLp vblp cellblp 0
XCELLp vddp 0 vpdp vmid vclh vcll xp xinp load vmid ypp ynp upp unp cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep zpp znp bw_a00p bw_a01p bw_a02p bw_a10p bw_a11p bw_a12p bw_a20p bw_a21p bw_a22p bw_b00p bw_b01p bw_b02p bw_b10p bw_b11p bw_b12p bw_b20p bw_b21p bw_b22p bw_zp sg_a00p sg_a01p sg_a02p sg_a10p sg_a11p sg_a12p sg_a20p sg_a21p sg_a22p sg_b00p sg_b01p sg_b02p sg_b10p sg_b11p sg_b12p sg_b20p sg_b21p sg_b22p sg_zp vbi0p vcnp vcpp vcmp vbclp cellblp frcnn_cell

* S = 8, A11 = +4, Z = -4, from x = -0.5 to the bound, on rails of its own
VWA00m bw_a00m 0 0
VSGA00m sg_a00m 0 pwl(0 0 2e-08 {vdd})
VWA01m bw_a01m 0 0
VSGA01m sg_a01m 0 pwl(0 0 2e-08 {vdd})
VWA02m bw_a02m 0 0
VSGA02m sg_a02m 0 pwl(0 0 2e-08 {vdd})
VWA10m bw_a10m 0 0
VSGA10m sg_a10m 0 pwl(0 0 2e-08 {vdd})
BVwa11m vwa11m 0 V = 0.583333 * min(time / 2e-08, 1)
XRRwa11m0 vwa11m RRwa11m_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11m1 RRwa11m_1 RRwa11m_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11m2 RRwa11m_2 RRwa11m_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11m3 RRwa11m_3 RRwa11m_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11m4 RRwa11m_4 RRwa11m_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11m5 RRwa11m_5 RRwa11m_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11m6 RRwa11m_6 RRwa11m_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11m7 RRwa11m_7 swa11m 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSwa11m swa11m 0 0
Fwa11m vdd bw_a11m_ref VSwa11m 1
VBwa11m vmid qbwa11m 0
XQRwa11m vclh qbwa11m qewa11m 0 npn13G2 Nx=1 le=0.9u we=0.07u
FEwa11m qewa11m 0 VSwa11m 2.997
FBwa11m vdd bw_a11m_ref VBwa11m 1
XMRwa11m bw_a11m_ref bw_a11m_ref 0 0 sg13_hv_nmos w=2u l=20u ng=1
EBwa11m bw_a11m 0 bw_a11m_ref 0 1
VSGA11m sg_a11m 0 pwl(0 0 2e-08 {vdd})
VWA12m bw_a12m 0 0
VSGA12m sg_a12m 0 pwl(0 0 2e-08 {vdd})
VWA20m bw_a20m 0 0
VSGA20m sg_a20m 0 pwl(0 0 2e-08 {vdd})
VWA21m bw_a21m 0 0
VSGA21m sg_a21m 0 pwl(0 0 2e-08 {vdd})
VWA22m bw_a22m 0 0
VSGA22m sg_a22m 0 pwl(0 0 2e-08 {vdd})
VWB00m bw_b00m 0 0
VSGB00m sg_b00m 0 pwl(0 0 2e-08 {vdd})
VWB01m bw_b01m 0 0
VSGB01m sg_b01m 0 pwl(0 0 2e-08 {vdd})
VWB02m bw_b02m 0 0
VSGB02m sg_b02m 0 pwl(0 0 2e-08 {vdd})
VWB10m bw_b10m 0 0
VSGB10m sg_b10m 0 pwl(0 0 2e-08 {vdd})
VWB11m bw_b11m 0 0
VSGB11m sg_b11m 0 pwl(0 0 2e-08 {vdd})
VWB12m bw_b12m 0 0
VSGB12m sg_b12m 0 pwl(0 0 2e-08 {vdd})
VWB20m bw_b20m 0 0
VSGB20m sg_b20m 0 pwl(0 0 2e-08 {vdd})
VWB21m bw_b21m 0 0
VSGB21m sg_b21m 0 pwl(0 0 2e-08 {vdd})
VWB22m bw_b22m 0 0
VSGB22m sg_b22m 0 pwl(0 0 2e-08 {vdd})
BVwzm vwzm 0 V = 0.583333 * min(time / 2e-08, 1)
XRRwzm0 vwzm RRwzm_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzm1 RRwzm_1 RRwzm_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzm2 RRwzm_2 RRwzm_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzm3 RRwzm_3 RRwzm_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzm4 RRwzm_4 RRwzm_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzm5 RRwzm_5 RRwzm_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzm6 RRwzm_6 RRwzm_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzm7 RRwzm_7 swzm 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSwzm swzm 0 0
Fwzm vdd bw_zm_ref VSwzm 1
VBwzm vmid qbwzm 0
XQRwzm vclh qbwzm qewzm 0 npn13G2 Nx=1 le=0.9u we=0.07u
FEwzm qewzm 0 VSwzm 2.997
FBwzm vdd bw_zm_ref VBwzm 1
XMRwzm bw_zm_ref bw_zm_ref 0 0 sg13_hv_nmos w=2u l=20u ng=1
EBwzm bw_zm 0 bw_zm_ref 0 1
VSGZm sg_zm 0 pwl(0 0 2e-08 0)
BVI0m vi0m 0 V = (0.35 - 2 * (1.380649e-23*(temper+273.15)/1.602176634e-19) * 0.693147) / (0.6 * 2) * min(time / 2e-08, 1)
XRRDm0 vi0m RRDm_1 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDm1 RRDm_1 RRDm_2 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDm2 RRDm_2 RRDm_3 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDm3 RRDm_3 si0m 0 rppd w=0.5e-6 l=51.274e-6 b=0
VSI0m si0m 0 0
FI0m vdd vbi0m_ref VSI0m 1
XMRI0m vbi0m_ref vbi0m_ref 0 0 sg13_hv_nmos w=10u l=5u ng=1
EBI0m vbi0m 0 vbi0m_ref 0 1
IBCLm vdd vbclm_ref pwl(0 0 2e-08 10u)
XMBm vbclm_ref vbclm_ref 0 0 sg13_hv_nmos w=10u l=1u ng=10
IBLm vdd vblm_ref pwl(0 0 2e-08 3u)
XRBm vblm_ref vbmm 0 rppd w=0.5e-6 l=127.301e-6 b=0
XQBm vbmm vbmm vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
EBBCLm vbclm 0 vbclm_ref 0 1
EBBLm vblm 0 vblm_ref 0 1
XQCm vpd vpd cn_em 0 npn13G2 Nx=1 le=0.9u we=0.07u
ICEm cn_em 0 pwl(0 0 2e-08 5u)
BVcnum vcnum 0 V = 0.35 * min(time / 2e-08, 1)
XRRcnum0 vcnum RRcnum_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnum1 RRcnum_1 RRcnum_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnum2 RRcnum_2 RRcnum_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnum3 RRcnum_3 RRcnum_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnum4 RRcnum_4 RRcnum_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnum5 RRcnum_5 RRcnum_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnum6 RRcnum_6 RRcnum_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnum7 RRcnum_7 scnum 0 rppd w=0.5e-6 l=57.041e-6 b=0
VScnum scnum 0 0
Fcnum vdd cn_tm VScnum 1
XRCNm0 cn_tm RCNm_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNm1 RCNm_1 RCNm_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNm2 RCNm_2 RCNm_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNm3 RCNm_3 RCNm_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNm4 RCNm_4 RCNm_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNm5 RCNm_5 RCNm_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNm6 RCNm_6 RCNm_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNm7 RCNm_7 cn_em 0 rppd w=0.5e-6 l=57.041e-6 b=0
ECNm cn_sm 0 cn_tm 0 1
ICNm vdd vcnm_ref pwl(0 0 2e-08 2.5u)
XMCNm vcnm_ref vcnm_ref cn_sm 0 sg13_hv_nmos w=32u l=1u ng=1
EBCNm vcnm 0 vcnm_ref 0 1
ICPm vcpm_ref 0 pwl(0 0 2e-08 5.0u)
XMCPmT vcpm_mid vcpm_ref vdd vdd sg13_hv_pmos w=1.75u l=1u ng=1
XMCPmD vcpm_ref vcpm_ref vcpm_mid vdd sg13_hv_pmos w=2u l=1u ng=1
EBCPm vcpm 0 vcpm_ref 0 1
ICMm vdd vcmm_ref pwl(0 0 2e-08 5.0u)
XMCMmT vcmm_mid vcmm_ref 0 0 sg13_hv_nmos w=2u l=4u ng=1
XMCMmD vcmm_ref vcmm_ref vcmm_mid 0 sg13_hv_nmos w=4u l=2u ng=1
EBCMm vcmm 0 vcmm_ref 0 1
XQZBIAm znm vclh zb_einm 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBRAm zpm vmid zb_erefm 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBIBm znm vclh zb_einm 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBRBm zpm vmid zb_erefm 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBDNm vpd vpd znm 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBDPm vpd vpd zpm 0 npn13G2 Nx=1 le=0.9u we=0.07u
XMZBTI1m zb_einm vbi0m 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTI2m zb_einm vbi0m 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTR1m zb_erefm vbi0m 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTR2m zb_erefm vbi0m 0 0 sg13_hv_nmos w=10u l=5u ng=1
XRZBD1m zb_einm zb_rd1m 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD2m zb_rd1m zb_rd2m 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD3m zb_rd2m zb_rd3m 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD4m zb_rd3m zb_erefm 0 rppd w=0.5e-6 l=51.274e-6 b=0
VXINm xinm 0 pwl(0 0 2e-08 1.325)
VDDm vddm 0 pwl(0 0 2e-08 {vdd})
VPDm vpd vpdm 0
VBLm vblm cellblm 0
XCELLm vddm 0 vpdm vmid vclh vcll xm xinm load vmid ypm ynm upm unm cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em zpm znm bw_a00m bw_a01m bw_a02m bw_a10m bw_a11m bw_a12m bw_a20m bw_a21m bw_a22m bw_b00m bw_b01m bw_b02m bw_b10m bw_b11m bw_b12m bw_b20m bw_b21m bw_b22m bw_zm sg_a00m sg_a01m sg_a02m sg_a10m sg_a11m sg_a12m sg_a20m sg_a21m sg_a22m sg_b00m sg_b01m sg_b02m sg_b10m sg_b11m sg_b12m sg_b20m sg_b21m sg_b22m sg_zm vbi0m vcnm vcpm vcmm vbclm cellblm frcnn_cell

* S = 6, A11 = +3, Z = +3, from x = +0.5 to the bound, on rails of its own
VWA00p6 bw_a00p6 0 0
VSGA00p6 sg_a00p6 0 pwl(0 0 2e-08 {vdd})
VWA01p6 bw_a01p6 0 0
VSGA01p6 sg_a01p6 0 pwl(0 0 2e-08 {vdd})
VWA02p6 bw_a02p6 0 0
VSGA02p6 sg_a02p6 0 pwl(0 0 2e-08 {vdd})
VWA10p6 bw_a10p6 0 0
VSGA10p6 sg_a10p6 0 pwl(0 0 2e-08 {vdd})
BVwa11p6 vwa11p6 0 V = 0.4375 * min(time / 2e-08, 1)
XRRwa11p60 vwa11p6 RRwa11p6_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11p61 RRwa11p6_1 RRwa11p6_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11p62 RRwa11p6_2 RRwa11p6_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11p63 RRwa11p6_3 RRwa11p6_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11p64 RRwa11p6_4 RRwa11p6_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11p65 RRwa11p6_5 RRwa11p6_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11p66 RRwa11p6_6 RRwa11p6_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11p67 RRwa11p6_7 swa11p6 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSwa11p6 swa11p6 0 0
Fwa11p6 vdd bw_a11p6_ref VSwa11p6 1
VBwa11p6 vmid qbwa11p6 0
XQRwa11p6 vclh qbwa11p6 qewa11p6 0 npn13G2 Nx=1 le=0.9u we=0.07u
FEwa11p6 qewa11p6 0 VSwa11p6 2.997
FBwa11p6 vdd bw_a11p6_ref VBwa11p6 1
XMRwa11p6 bw_a11p6_ref bw_a11p6_ref 0 0 sg13_hv_nmos w=2u l=20u ng=1
EBwa11p6 bw_a11p6 0 bw_a11p6_ref 0 1
VSGA11p6 sg_a11p6 0 pwl(0 0 2e-08 {vdd})
VWA12p6 bw_a12p6 0 0
VSGA12p6 sg_a12p6 0 pwl(0 0 2e-08 {vdd})
VWA20p6 bw_a20p6 0 0
VSGA20p6 sg_a20p6 0 pwl(0 0 2e-08 {vdd})
VWA21p6 bw_a21p6 0 0
VSGA21p6 sg_a21p6 0 pwl(0 0 2e-08 {vdd})
VWA22p6 bw_a22p6 0 0
VSGA22p6 sg_a22p6 0 pwl(0 0 2e-08 {vdd})
VWB00p6 bw_b00p6 0 0
VSGB00p6 sg_b00p6 0 pwl(0 0 2e-08 {vdd})
VWB01p6 bw_b01p6 0 0
VSGB01p6 sg_b01p6 0 pwl(0 0 2e-08 {vdd})
VWB02p6 bw_b02p6 0 0
VSGB02p6 sg_b02p6 0 pwl(0 0 2e-08 {vdd})
VWB10p6 bw_b10p6 0 0
VSGB10p6 sg_b10p6 0 pwl(0 0 2e-08 {vdd})
VWB11p6 bw_b11p6 0 0
VSGB11p6 sg_b11p6 0 pwl(0 0 2e-08 {vdd})
VWB12p6 bw_b12p6 0 0
VSGB12p6 sg_b12p6 0 pwl(0 0 2e-08 {vdd})
VWB20p6 bw_b20p6 0 0
VSGB20p6 sg_b20p6 0 pwl(0 0 2e-08 {vdd})
VWB21p6 bw_b21p6 0 0
VSGB21p6 sg_b21p6 0 pwl(0 0 2e-08 {vdd})
VWB22p6 bw_b22p6 0 0
VSGB22p6 sg_b22p6 0 pwl(0 0 2e-08 {vdd})
BVwzp6 vwzp6 0 V = 0.4375 * min(time / 2e-08, 1)
XRRwzp60 vwzp6 RRwzp6_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzp61 RRwzp6_1 RRwzp6_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzp62 RRwzp6_2 RRwzp6_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzp63 RRwzp6_3 RRwzp6_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzp64 RRwzp6_4 RRwzp6_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzp65 RRwzp6_5 RRwzp6_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzp66 RRwzp6_6 RRwzp6_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzp67 RRwzp6_7 swzp6 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSwzp6 swzp6 0 0
Fwzp6 vdd bw_zp6_ref VSwzp6 1
VBwzp6 vmid qbwzp6 0
XQRwzp6 vclh qbwzp6 qewzp6 0 npn13G2 Nx=1 le=0.9u we=0.07u
FEwzp6 qewzp6 0 VSwzp6 2.997
FBwzp6 vdd bw_zp6_ref VBwzp6 1
XMRwzp6 bw_zp6_ref bw_zp6_ref 0 0 sg13_hv_nmos w=2u l=20u ng=1
EBwzp6 bw_zp6 0 bw_zp6_ref 0 1
VSGZp6 sg_zp6 0 pwl(0 0 2e-08 {vdd})
BVI0p6 vi0p6 0 V = (0.35 - 2 * (1.380649e-23*(temper+273.15)/1.602176634e-19) * 0.693147) / (0.6 * 2) * min(time / 2e-08, 1)
XRRDp60 vi0p6 RRDp6_1 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDp61 RRDp6_1 RRDp6_2 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDp62 RRDp6_2 RRDp6_3 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDp63 RRDp6_3 si0p6 0 rppd w=0.5e-6 l=51.274e-6 b=0
VSI0p6 si0p6 0 0
FI0p6 vdd vbi0p6_ref VSI0p6 1
XMRI0p6 vbi0p6_ref vbi0p6_ref 0 0 sg13_hv_nmos w=10u l=5u ng=1
EBI0p6 vbi0p6 0 vbi0p6_ref 0 1
IBCLp6 vdd vbclp6_ref pwl(0 0 2e-08 10u)
XMBp6 vbclp6_ref vbclp6_ref 0 0 sg13_hv_nmos w=10u l=1u ng=10
IBLp6 vdd vblp6_ref pwl(0 0 2e-08 3u)
XRBp6 vblp6_ref vbmp6 0 rppd w=0.5e-6 l=127.301e-6 b=0
XQBp6 vbmp6 vbmp6 vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
EBBCLp6 vbclp6 0 vbclp6_ref 0 1
EBBLp6 vblp6 0 vblp6_ref 0 1
XQCp6 vpd vpd cn_ep6 0 npn13G2 Nx=1 le=0.9u we=0.07u
ICEp6 cn_ep6 0 pwl(0 0 2e-08 5u)
BVcnup6 vcnup6 0 V = 0.35 * min(time / 2e-08, 1)
XRRcnup60 vcnup6 RRcnup6_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnup61 RRcnup6_1 RRcnup6_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnup62 RRcnup6_2 RRcnup6_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnup63 RRcnup6_3 RRcnup6_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnup64 RRcnup6_4 RRcnup6_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnup65 RRcnup6_5 RRcnup6_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnup66 RRcnup6_6 RRcnup6_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnup67 RRcnup6_7 scnup6 0 rppd w=0.5e-6 l=57.041e-6 b=0
VScnup6 scnup6 0 0
Fcnup6 vdd cn_tp6 VScnup6 1
XRCNp60 cn_tp6 RCNp6_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNp61 RCNp6_1 RCNp6_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNp62 RCNp6_2 RCNp6_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNp63 RCNp6_3 RCNp6_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNp64 RCNp6_4 RCNp6_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNp65 RCNp6_5 RCNp6_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNp66 RCNp6_6 RCNp6_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNp67 RCNp6_7 cn_ep6 0 rppd w=0.5e-6 l=57.041e-6 b=0
ECNp6 cn_sp6 0 cn_tp6 0 1
ICNp6 vdd vcnp6_ref pwl(0 0 2e-08 2.5u)
XMCNp6 vcnp6_ref vcnp6_ref cn_sp6 0 sg13_hv_nmos w=32u l=1u ng=1
EBCNp6 vcnp6 0 vcnp6_ref 0 1
ICPp6 vcpp6_ref 0 pwl(0 0 2e-08 5.0u)
XMCPp6T vcpp6_mid vcpp6_ref vdd vdd sg13_hv_pmos w=1.75u l=1u ng=1
XMCPp6D vcpp6_ref vcpp6_ref vcpp6_mid vdd sg13_hv_pmos w=2u l=1u ng=1
EBCPp6 vcpp6 0 vcpp6_ref 0 1
ICMp6 vdd vcmp6_ref pwl(0 0 2e-08 5.0u)
XMCMp6T vcmp6_mid vcmp6_ref 0 0 sg13_hv_nmos w=2u l=4u ng=1
XMCMp6D vcmp6_ref vcmp6_ref vcmp6_mid 0 sg13_hv_nmos w=4u l=2u ng=1
EBCMp6 vcmp6 0 vcmp6_ref 0 1
XQZBIAp6 znp6 vclh zb_einp6 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBRAp6 zpp6 vmid zb_erefp6 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBIBp6 znp6 vclh zb_einp6 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBRBp6 zpp6 vmid zb_erefp6 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBDNp6 vpd vpd znp6 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBDPp6 vpd vpd zpp6 0 npn13G2 Nx=1 le=0.9u we=0.07u
XMZBTI1p6 zb_einp6 vbi0p6 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTI2p6 zb_einp6 vbi0p6 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTR1p6 zb_erefp6 vbi0p6 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTR2p6 zb_erefp6 vbi0p6 0 0 sg13_hv_nmos w=10u l=5u ng=1
XRZBD1p6 zb_einp6 zb_rd1p6 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD2p6 zb_rd1p6 zb_rd2p6 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD3p6 zb_rd2p6 zb_rd3p6 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD4p6 zb_rd3p6 zb_erefp6 0 rppd w=0.5e-6 l=51.274e-6 b=0
VXINp6 xinp6 0 pwl(0 0 2e-08 1.675)
VDDp6 vddp6 0 pwl(0 0 2e-08 {vdd})
VPDp6 vpd vpdp6 0
VBLp6 vblp6 cellblp6 0
XCELLp6 vddp6 0 vpdp6 vmid vclh vcll xp6 xinp6 load vmid ypp6 ynp6 upp6 unp6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 cn_ep6 zpp6 znp6 bw_a00p6 bw_a01p6 bw_a02p6 bw_a10p6 bw_a11p6 bw_a12p6 bw_a20p6 bw_a21p6 bw_a22p6 bw_b00p6 bw_b01p6 bw_b02p6 bw_b10p6 bw_b11p6 bw_b12p6 bw_b20p6 bw_b21p6 bw_b22p6 bw_zp6 sg_a00p6 sg_a01p6 sg_a02p6 sg_a10p6 sg_a11p6 sg_a12p6 sg_a20p6 sg_a21p6 sg_a22p6 sg_b00p6 sg_b01p6 sg_b02p6 sg_b10p6 sg_b11p6 sg_b12p6 sg_b20p6 sg_b21p6 sg_b22p6 sg_zp6 vbi0p6 vcnp6 vcpp6 vcmp6 vbclp6 cellblp6 frcnn_cell

* S = 6, A11 = +3, Z = -3, from x = -0.5 to the bound, on rails of its own
VWA00m6 bw_a00m6 0 0
VSGA00m6 sg_a00m6 0 pwl(0 0 2e-08 {vdd})
VWA01m6 bw_a01m6 0 0
VSGA01m6 sg_a01m6 0 pwl(0 0 2e-08 {vdd})
VWA02m6 bw_a02m6 0 0
VSGA02m6 sg_a02m6 0 pwl(0 0 2e-08 {vdd})
VWA10m6 bw_a10m6 0 0
VSGA10m6 sg_a10m6 0 pwl(0 0 2e-08 {vdd})
BVwa11m6 vwa11m6 0 V = 0.4375 * min(time / 2e-08, 1)
XRRwa11m60 vwa11m6 RRwa11m6_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11m61 RRwa11m6_1 RRwa11m6_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11m62 RRwa11m6_2 RRwa11m6_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11m63 RRwa11m6_3 RRwa11m6_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11m64 RRwa11m6_4 RRwa11m6_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11m65 RRwa11m6_5 RRwa11m6_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11m66 RRwa11m6_6 RRwa11m6_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11m67 RRwa11m6_7 swa11m6 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSwa11m6 swa11m6 0 0
Fwa11m6 vdd bw_a11m6_ref VSwa11m6 1
VBwa11m6 vmid qbwa11m6 0
XQRwa11m6 vclh qbwa11m6 qewa11m6 0 npn13G2 Nx=1 le=0.9u we=0.07u
FEwa11m6 qewa11m6 0 VSwa11m6 2.997
FBwa11m6 vdd bw_a11m6_ref VBwa11m6 1
XMRwa11m6 bw_a11m6_ref bw_a11m6_ref 0 0 sg13_hv_nmos w=2u l=20u ng=1
EBwa11m6 bw_a11m6 0 bw_a11m6_ref 0 1
VSGA11m6 sg_a11m6 0 pwl(0 0 2e-08 {vdd})
VWA12m6 bw_a12m6 0 0
VSGA12m6 sg_a12m6 0 pwl(0 0 2e-08 {vdd})
VWA20m6 bw_a20m6 0 0
VSGA20m6 sg_a20m6 0 pwl(0 0 2e-08 {vdd})
VWA21m6 bw_a21m6 0 0
VSGA21m6 sg_a21m6 0 pwl(0 0 2e-08 {vdd})
VWA22m6 bw_a22m6 0 0
VSGA22m6 sg_a22m6 0 pwl(0 0 2e-08 {vdd})
VWB00m6 bw_b00m6 0 0
VSGB00m6 sg_b00m6 0 pwl(0 0 2e-08 {vdd})
VWB01m6 bw_b01m6 0 0
VSGB01m6 sg_b01m6 0 pwl(0 0 2e-08 {vdd})
VWB02m6 bw_b02m6 0 0
VSGB02m6 sg_b02m6 0 pwl(0 0 2e-08 {vdd})
VWB10m6 bw_b10m6 0 0
VSGB10m6 sg_b10m6 0 pwl(0 0 2e-08 {vdd})
VWB11m6 bw_b11m6 0 0
VSGB11m6 sg_b11m6 0 pwl(0 0 2e-08 {vdd})
VWB12m6 bw_b12m6 0 0
VSGB12m6 sg_b12m6 0 pwl(0 0 2e-08 {vdd})
VWB20m6 bw_b20m6 0 0
VSGB20m6 sg_b20m6 0 pwl(0 0 2e-08 {vdd})
VWB21m6 bw_b21m6 0 0
VSGB21m6 sg_b21m6 0 pwl(0 0 2e-08 {vdd})
VWB22m6 bw_b22m6 0 0
VSGB22m6 sg_b22m6 0 pwl(0 0 2e-08 {vdd})
BVwzm6 vwzm6 0 V = 0.4375 * min(time / 2e-08, 1)
XRRwzm60 vwzm6 RRwzm6_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzm61 RRwzm6_1 RRwzm6_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzm62 RRwzm6_2 RRwzm6_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzm63 RRwzm6_3 RRwzm6_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzm64 RRwzm6_4 RRwzm6_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzm65 RRwzm6_5 RRwzm6_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzm66 RRwzm6_6 RRwzm6_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzm67 RRwzm6_7 swzm6 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSwzm6 swzm6 0 0
Fwzm6 vdd bw_zm6_ref VSwzm6 1
VBwzm6 vmid qbwzm6 0
XQRwzm6 vclh qbwzm6 qewzm6 0 npn13G2 Nx=1 le=0.9u we=0.07u
FEwzm6 qewzm6 0 VSwzm6 2.997
FBwzm6 vdd bw_zm6_ref VBwzm6 1
XMRwzm6 bw_zm6_ref bw_zm6_ref 0 0 sg13_hv_nmos w=2u l=20u ng=1
EBwzm6 bw_zm6 0 bw_zm6_ref 0 1
VSGZm6 sg_zm6 0 pwl(0 0 2e-08 0)
BVI0m6 vi0m6 0 V = (0.35 - 2 * (1.380649e-23*(temper+273.15)/1.602176634e-19) * 0.693147) / (0.6 * 2) * min(time / 2e-08, 1)
XRRDm60 vi0m6 RRDm6_1 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDm61 RRDm6_1 RRDm6_2 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDm62 RRDm6_2 RRDm6_3 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDm63 RRDm6_3 si0m6 0 rppd w=0.5e-6 l=51.274e-6 b=0
VSI0m6 si0m6 0 0
FI0m6 vdd vbi0m6_ref VSI0m6 1
XMRI0m6 vbi0m6_ref vbi0m6_ref 0 0 sg13_hv_nmos w=10u l=5u ng=1
EBI0m6 vbi0m6 0 vbi0m6_ref 0 1
IBCLm6 vdd vbclm6_ref pwl(0 0 2e-08 10u)
XMBm6 vbclm6_ref vbclm6_ref 0 0 sg13_hv_nmos w=10u l=1u ng=10
IBLm6 vdd vblm6_ref pwl(0 0 2e-08 3u)
XRBm6 vblm6_ref vbmm6 0 rppd w=0.5e-6 l=127.301e-6 b=0
XQBm6 vbmm6 vbmm6 vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
EBBCLm6 vbclm6 0 vbclm6_ref 0 1
EBBLm6 vblm6 0 vblm6_ref 0 1
XQCm6 vpd vpd cn_em6 0 npn13G2 Nx=1 le=0.9u we=0.07u
ICEm6 cn_em6 0 pwl(0 0 2e-08 5u)
BVcnum6 vcnum6 0 V = 0.35 * min(time / 2e-08, 1)
XRRcnum60 vcnum6 RRcnum6_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnum61 RRcnum6_1 RRcnum6_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnum62 RRcnum6_2 RRcnum6_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnum63 RRcnum6_3 RRcnum6_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnum64 RRcnum6_4 RRcnum6_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnum65 RRcnum6_5 RRcnum6_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnum66 RRcnum6_6 RRcnum6_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnum67 RRcnum6_7 scnum6 0 rppd w=0.5e-6 l=57.041e-6 b=0
VScnum6 scnum6 0 0
Fcnum6 vdd cn_tm6 VScnum6 1
XRCNm60 cn_tm6 RCNm6_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNm61 RCNm6_1 RCNm6_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNm62 RCNm6_2 RCNm6_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNm63 RCNm6_3 RCNm6_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNm64 RCNm6_4 RCNm6_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNm65 RCNm6_5 RCNm6_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNm66 RCNm6_6 RCNm6_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNm67 RCNm6_7 cn_em6 0 rppd w=0.5e-6 l=57.041e-6 b=0
ECNm6 cn_sm6 0 cn_tm6 0 1
ICNm6 vdd vcnm6_ref pwl(0 0 2e-08 2.5u)
XMCNm6 vcnm6_ref vcnm6_ref cn_sm6 0 sg13_hv_nmos w=32u l=1u ng=1
EBCNm6 vcnm6 0 vcnm6_ref 0 1
ICPm6 vcpm6_ref 0 pwl(0 0 2e-08 5.0u)
XMCPm6T vcpm6_mid vcpm6_ref vdd vdd sg13_hv_pmos w=1.75u l=1u ng=1
XMCPm6D vcpm6_ref vcpm6_ref vcpm6_mid vdd sg13_hv_pmos w=2u l=1u ng=1
EBCPm6 vcpm6 0 vcpm6_ref 0 1
ICMm6 vdd vcmm6_ref pwl(0 0 2e-08 5.0u)
XMCMm6T vcmm6_mid vcmm6_ref 0 0 sg13_hv_nmos w=2u l=4u ng=1
XMCMm6D vcmm6_ref vcmm6_ref vcmm6_mid 0 sg13_hv_nmos w=4u l=2u ng=1
EBCMm6 vcmm6 0 vcmm6_ref 0 1
XQZBIAm6 znm6 vclh zb_einm6 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBRAm6 zpm6 vmid zb_erefm6 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBIBm6 znm6 vclh zb_einm6 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBRBm6 zpm6 vmid zb_erefm6 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBDNm6 vpd vpd znm6 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBDPm6 vpd vpd zpm6 0 npn13G2 Nx=1 le=0.9u we=0.07u
XMZBTI1m6 zb_einm6 vbi0m6 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTI2m6 zb_einm6 vbi0m6 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTR1m6 zb_erefm6 vbi0m6 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTR2m6 zb_erefm6 vbi0m6 0 0 sg13_hv_nmos w=10u l=5u ng=1
XRZBD1m6 zb_einm6 zb_rd1m6 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD2m6 zb_rd1m6 zb_rd2m6 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD3m6 zb_rd2m6 zb_rd3m6 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD4m6 zb_rd3m6 zb_erefm6 0 rppd w=0.5e-6 l=51.274e-6 b=0
VXINm6 xinm6 0 pwl(0 0 2e-08 1.325)
VDDm6 vddm6 0 pwl(0 0 2e-08 {vdd})
VPDm6 vpd vpdm6 0
VBLm6 vblm6 cellblm6 0
XCELLm6 vddm6 0 vpdm6 vmid vclh vcll xm6 xinm6 load vmid ypm6 ynm6 upm6 unm6 cn_em6 cn_em6 cn_em6 cn_em6 cn_em6 cn_em6 cn_em6 cn_em6 cn_em6 cn_em6 cn_em6 cn_em6 cn_em6 cn_em6 cn_em6 cn_em6 cn_em6 cn_em6 cn_em6 cn_em6 cn_em6 cn_em6 cn_em6 cn_em6 cn_em6 cn_em6 cn_em6 cn_em6 cn_em6 cn_em6 cn_em6 cn_em6 zpm6 znm6 bw_a00m6 bw_a01m6 bw_a02m6 bw_a10m6 bw_a11m6 bw_a12m6 bw_a20m6 bw_a21m6 bw_a22m6 bw_b00m6 bw_b01m6 bw_b02m6 bw_b10m6 bw_b11m6 bw_b12m6 bw_b20m6 bw_b21m6 bw_b22m6 bw_zm6 sg_a00m6 sg_a01m6 sg_a02m6 sg_a10m6 sg_a11m6 sg_a12m6 sg_a20m6 sg_a21m6 sg_a22m6 sg_b00m6 sg_b01m6 sg_b02m6 sg_b10m6 sg_b11m6 sg_b12m6 sg_b20m6 sg_b21m6 sg_b22m6 sg_zm6 vbi0m6 vcnm6 vcpm6 vcmm6 vbclm6 cellblm6 frcnn_cell

* S = 4, A11 = +2, Z = +2, from x = +0.5 to the bound, on rails of its own
VWA00p4 bw_a00p4 0 0
VSGA00p4 sg_a00p4 0 pwl(0 0 2e-08 {vdd})
VWA01p4 bw_a01p4 0 0
VSGA01p4 sg_a01p4 0 pwl(0 0 2e-08 {vdd})
VWA02p4 bw_a02p4 0 0
VSGA02p4 sg_a02p4 0 pwl(0 0 2e-08 {vdd})
VWA10p4 bw_a10p4 0 0
VSGA10p4 sg_a10p4 0 pwl(0 0 2e-08 {vdd})
BVwa11p4 vwa11p4 0 V = 0.291667 * min(time / 2e-08, 1)
XRRwa11p40 vwa11p4 RRwa11p4_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11p41 RRwa11p4_1 RRwa11p4_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11p42 RRwa11p4_2 RRwa11p4_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11p43 RRwa11p4_3 RRwa11p4_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11p44 RRwa11p4_4 RRwa11p4_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11p45 RRwa11p4_5 RRwa11p4_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11p46 RRwa11p4_6 RRwa11p4_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11p47 RRwa11p4_7 swa11p4 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSwa11p4 swa11p4 0 0
Fwa11p4 vdd bw_a11p4_ref VSwa11p4 1
VBwa11p4 vmid qbwa11p4 0
XQRwa11p4 vclh qbwa11p4 qewa11p4 0 npn13G2 Nx=1 le=0.9u we=0.07u
FEwa11p4 qewa11p4 0 VSwa11p4 2.997
FBwa11p4 vdd bw_a11p4_ref VBwa11p4 1
XMRwa11p4 bw_a11p4_ref bw_a11p4_ref 0 0 sg13_hv_nmos w=2u l=20u ng=1
EBwa11p4 bw_a11p4 0 bw_a11p4_ref 0 1
VSGA11p4 sg_a11p4 0 pwl(0 0 2e-08 {vdd})
VWA12p4 bw_a12p4 0 0
VSGA12p4 sg_a12p4 0 pwl(0 0 2e-08 {vdd})
VWA20p4 bw_a20p4 0 0
VSGA20p4 sg_a20p4 0 pwl(0 0 2e-08 {vdd})
VWA21p4 bw_a21p4 0 0
VSGA21p4 sg_a21p4 0 pwl(0 0 2e-08 {vdd})
VWA22p4 bw_a22p4 0 0
VSGA22p4 sg_a22p4 0 pwl(0 0 2e-08 {vdd})
VWB00p4 bw_b00p4 0 0
VSGB00p4 sg_b00p4 0 pwl(0 0 2e-08 {vdd})
VWB01p4 bw_b01p4 0 0
VSGB01p4 sg_b01p4 0 pwl(0 0 2e-08 {vdd})
VWB02p4 bw_b02p4 0 0
VSGB02p4 sg_b02p4 0 pwl(0 0 2e-08 {vdd})
VWB10p4 bw_b10p4 0 0
VSGB10p4 sg_b10p4 0 pwl(0 0 2e-08 {vdd})
VWB11p4 bw_b11p4 0 0
VSGB11p4 sg_b11p4 0 pwl(0 0 2e-08 {vdd})
VWB12p4 bw_b12p4 0 0
VSGB12p4 sg_b12p4 0 pwl(0 0 2e-08 {vdd})
VWB20p4 bw_b20p4 0 0
VSGB20p4 sg_b20p4 0 pwl(0 0 2e-08 {vdd})
VWB21p4 bw_b21p4 0 0
VSGB21p4 sg_b21p4 0 pwl(0 0 2e-08 {vdd})
VWB22p4 bw_b22p4 0 0
VSGB22p4 sg_b22p4 0 pwl(0 0 2e-08 {vdd})
BVwzp4 vwzp4 0 V = 0.291667 * min(time / 2e-08, 1)
XRRwzp40 vwzp4 RRwzp4_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzp41 RRwzp4_1 RRwzp4_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzp42 RRwzp4_2 RRwzp4_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzp43 RRwzp4_3 RRwzp4_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzp44 RRwzp4_4 RRwzp4_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzp45 RRwzp4_5 RRwzp4_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzp46 RRwzp4_6 RRwzp4_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzp47 RRwzp4_7 swzp4 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSwzp4 swzp4 0 0
Fwzp4 vdd bw_zp4_ref VSwzp4 1
VBwzp4 vmid qbwzp4 0
XQRwzp4 vclh qbwzp4 qewzp4 0 npn13G2 Nx=1 le=0.9u we=0.07u
FEwzp4 qewzp4 0 VSwzp4 2.997
FBwzp4 vdd bw_zp4_ref VBwzp4 1
XMRwzp4 bw_zp4_ref bw_zp4_ref 0 0 sg13_hv_nmos w=2u l=20u ng=1
EBwzp4 bw_zp4 0 bw_zp4_ref 0 1
VSGZp4 sg_zp4 0 pwl(0 0 2e-08 {vdd})
BVI0p4 vi0p4 0 V = (0.35 - 2 * (1.380649e-23*(temper+273.15)/1.602176634e-19) * 0.693147) / (0.6 * 2) * min(time / 2e-08, 1)
XRRDp40 vi0p4 RRDp4_1 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDp41 RRDp4_1 RRDp4_2 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDp42 RRDp4_2 RRDp4_3 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDp43 RRDp4_3 si0p4 0 rppd w=0.5e-6 l=51.274e-6 b=0
VSI0p4 si0p4 0 0
FI0p4 vdd vbi0p4_ref VSI0p4 1
XMRI0p4 vbi0p4_ref vbi0p4_ref 0 0 sg13_hv_nmos w=10u l=5u ng=1
EBI0p4 vbi0p4 0 vbi0p4_ref 0 1
IBCLp4 vdd vbclp4_ref pwl(0 0 2e-08 10u)
XMBp4 vbclp4_ref vbclp4_ref 0 0 sg13_hv_nmos w=10u l=1u ng=10
IBLp4 vdd vblp4_ref pwl(0 0 2e-08 3u)
XRBp4 vblp4_ref vbmp4 0 rppd w=0.5e-6 l=127.301e-6 b=0
XQBp4 vbmp4 vbmp4 vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
EBBCLp4 vbclp4 0 vbclp4_ref 0 1
EBBLp4 vblp4 0 vblp4_ref 0 1
XQCp4 vpd vpd cn_ep4 0 npn13G2 Nx=1 le=0.9u we=0.07u
ICEp4 cn_ep4 0 pwl(0 0 2e-08 5u)
BVcnup4 vcnup4 0 V = 0.35 * min(time / 2e-08, 1)
XRRcnup40 vcnup4 RRcnup4_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnup41 RRcnup4_1 RRcnup4_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnup42 RRcnup4_2 RRcnup4_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnup43 RRcnup4_3 RRcnup4_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnup44 RRcnup4_4 RRcnup4_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnup45 RRcnup4_5 RRcnup4_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnup46 RRcnup4_6 RRcnup4_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnup47 RRcnup4_7 scnup4 0 rppd w=0.5e-6 l=57.041e-6 b=0
VScnup4 scnup4 0 0
Fcnup4 vdd cn_tp4 VScnup4 1
XRCNp40 cn_tp4 RCNp4_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNp41 RCNp4_1 RCNp4_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNp42 RCNp4_2 RCNp4_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNp43 RCNp4_3 RCNp4_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNp44 RCNp4_4 RCNp4_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNp45 RCNp4_5 RCNp4_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNp46 RCNp4_6 RCNp4_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNp47 RCNp4_7 cn_ep4 0 rppd w=0.5e-6 l=57.041e-6 b=0
ECNp4 cn_sp4 0 cn_tp4 0 1
ICNp4 vdd vcnp4_ref pwl(0 0 2e-08 2.5u)
XMCNp4 vcnp4_ref vcnp4_ref cn_sp4 0 sg13_hv_nmos w=32u l=1u ng=1
EBCNp4 vcnp4 0 vcnp4_ref 0 1
ICPp4 vcpp4_ref 0 pwl(0 0 2e-08 5.0u)
XMCPp4T vcpp4_mid vcpp4_ref vdd vdd sg13_hv_pmos w=1.75u l=1u ng=1
XMCPp4D vcpp4_ref vcpp4_ref vcpp4_mid vdd sg13_hv_pmos w=2u l=1u ng=1
EBCPp4 vcpp4 0 vcpp4_ref 0 1
ICMp4 vdd vcmp4_ref pwl(0 0 2e-08 5.0u)
XMCMp4T vcmp4_mid vcmp4_ref 0 0 sg13_hv_nmos w=2u l=4u ng=1
XMCMp4D vcmp4_ref vcmp4_ref vcmp4_mid 0 sg13_hv_nmos w=4u l=2u ng=1
EBCMp4 vcmp4 0 vcmp4_ref 0 1
XQZBIAp4 znp4 vclh zb_einp4 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBRAp4 zpp4 vmid zb_erefp4 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBIBp4 znp4 vclh zb_einp4 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBRBp4 zpp4 vmid zb_erefp4 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBDNp4 vpd vpd znp4 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBDPp4 vpd vpd zpp4 0 npn13G2 Nx=1 le=0.9u we=0.07u
XMZBTI1p4 zb_einp4 vbi0p4 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTI2p4 zb_einp4 vbi0p4 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTR1p4 zb_erefp4 vbi0p4 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTR2p4 zb_erefp4 vbi0p4 0 0 sg13_hv_nmos w=10u l=5u ng=1
XRZBD1p4 zb_einp4 zb_rd1p4 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD2p4 zb_rd1p4 zb_rd2p4 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD3p4 zb_rd2p4 zb_rd3p4 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD4p4 zb_rd3p4 zb_erefp4 0 rppd w=0.5e-6 l=51.274e-6 b=0
VXINp4 xinp4 0 pwl(0 0 2e-08 1.675)
VDDp4 vddp4 0 pwl(0 0 2e-08 {vdd})
VPDp4 vpd vpdp4 0
VBLp4 vblp4 cellblp4 0
XCELLp4 vddp4 0 vpdp4 vmid vclh vcll xp4 xinp4 load vmid ypp4 ynp4 upp4 unp4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 cn_ep4 zpp4 znp4 bw_a00p4 bw_a01p4 bw_a02p4 bw_a10p4 bw_a11p4 bw_a12p4 bw_a20p4 bw_a21p4 bw_a22p4 bw_b00p4 bw_b01p4 bw_b02p4 bw_b10p4 bw_b11p4 bw_b12p4 bw_b20p4 bw_b21p4 bw_b22p4 bw_zp4 sg_a00p4 sg_a01p4 sg_a02p4 sg_a10p4 sg_a11p4 sg_a12p4 sg_a20p4 sg_a21p4 sg_a22p4 sg_b00p4 sg_b01p4 sg_b02p4 sg_b10p4 sg_b11p4 sg_b12p4 sg_b20p4 sg_b21p4 sg_b22p4 sg_zp4 vbi0p4 vcnp4 vcpp4 vcmp4 vbclp4 cellblp4 frcnn_cell

* S = 4, A11 = +2, Z = -2, from x = -0.5 to the bound, on rails of its own
VWA00m4 bw_a00m4 0 0
VSGA00m4 sg_a00m4 0 pwl(0 0 2e-08 {vdd})
VWA01m4 bw_a01m4 0 0
VSGA01m4 sg_a01m4 0 pwl(0 0 2e-08 {vdd})
VWA02m4 bw_a02m4 0 0
VSGA02m4 sg_a02m4 0 pwl(0 0 2e-08 {vdd})
VWA10m4 bw_a10m4 0 0
VSGA10m4 sg_a10m4 0 pwl(0 0 2e-08 {vdd})
BVwa11m4 vwa11m4 0 V = 0.291667 * min(time / 2e-08, 1)
XRRwa11m40 vwa11m4 RRwa11m4_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11m41 RRwa11m4_1 RRwa11m4_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11m42 RRwa11m4_2 RRwa11m4_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11m43 RRwa11m4_3 RRwa11m4_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11m44 RRwa11m4_4 RRwa11m4_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11m45 RRwa11m4_5 RRwa11m4_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11m46 RRwa11m4_6 RRwa11m4_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11m47 RRwa11m4_7 swa11m4 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSwa11m4 swa11m4 0 0
Fwa11m4 vdd bw_a11m4_ref VSwa11m4 1
VBwa11m4 vmid qbwa11m4 0
XQRwa11m4 vclh qbwa11m4 qewa11m4 0 npn13G2 Nx=1 le=0.9u we=0.07u
FEwa11m4 qewa11m4 0 VSwa11m4 2.997
FBwa11m4 vdd bw_a11m4_ref VBwa11m4 1
XMRwa11m4 bw_a11m4_ref bw_a11m4_ref 0 0 sg13_hv_nmos w=2u l=20u ng=1
EBwa11m4 bw_a11m4 0 bw_a11m4_ref 0 1
VSGA11m4 sg_a11m4 0 pwl(0 0 2e-08 {vdd})
VWA12m4 bw_a12m4 0 0
VSGA12m4 sg_a12m4 0 pwl(0 0 2e-08 {vdd})
VWA20m4 bw_a20m4 0 0
VSGA20m4 sg_a20m4 0 pwl(0 0 2e-08 {vdd})
VWA21m4 bw_a21m4 0 0
VSGA21m4 sg_a21m4 0 pwl(0 0 2e-08 {vdd})
VWA22m4 bw_a22m4 0 0
VSGA22m4 sg_a22m4 0 pwl(0 0 2e-08 {vdd})
VWB00m4 bw_b00m4 0 0
VSGB00m4 sg_b00m4 0 pwl(0 0 2e-08 {vdd})
VWB01m4 bw_b01m4 0 0
VSGB01m4 sg_b01m4 0 pwl(0 0 2e-08 {vdd})
VWB02m4 bw_b02m4 0 0
VSGB02m4 sg_b02m4 0 pwl(0 0 2e-08 {vdd})
VWB10m4 bw_b10m4 0 0
VSGB10m4 sg_b10m4 0 pwl(0 0 2e-08 {vdd})
VWB11m4 bw_b11m4 0 0
VSGB11m4 sg_b11m4 0 pwl(0 0 2e-08 {vdd})
VWB12m4 bw_b12m4 0 0
VSGB12m4 sg_b12m4 0 pwl(0 0 2e-08 {vdd})
VWB20m4 bw_b20m4 0 0
VSGB20m4 sg_b20m4 0 pwl(0 0 2e-08 {vdd})
VWB21m4 bw_b21m4 0 0
VSGB21m4 sg_b21m4 0 pwl(0 0 2e-08 {vdd})
VWB22m4 bw_b22m4 0 0
VSGB22m4 sg_b22m4 0 pwl(0 0 2e-08 {vdd})
BVwzm4 vwzm4 0 V = 0.291667 * min(time / 2e-08, 1)
XRRwzm40 vwzm4 RRwzm4_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzm41 RRwzm4_1 RRwzm4_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzm42 RRwzm4_2 RRwzm4_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzm43 RRwzm4_3 RRwzm4_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzm44 RRwzm4_4 RRwzm4_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzm45 RRwzm4_5 RRwzm4_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzm46 RRwzm4_6 RRwzm4_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzm47 RRwzm4_7 swzm4 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSwzm4 swzm4 0 0
Fwzm4 vdd bw_zm4_ref VSwzm4 1
VBwzm4 vmid qbwzm4 0
XQRwzm4 vclh qbwzm4 qewzm4 0 npn13G2 Nx=1 le=0.9u we=0.07u
FEwzm4 qewzm4 0 VSwzm4 2.997
FBwzm4 vdd bw_zm4_ref VBwzm4 1
XMRwzm4 bw_zm4_ref bw_zm4_ref 0 0 sg13_hv_nmos w=2u l=20u ng=1
EBwzm4 bw_zm4 0 bw_zm4_ref 0 1
VSGZm4 sg_zm4 0 pwl(0 0 2e-08 0)
BVI0m4 vi0m4 0 V = (0.35 - 2 * (1.380649e-23*(temper+273.15)/1.602176634e-19) * 0.693147) / (0.6 * 2) * min(time / 2e-08, 1)
XRRDm40 vi0m4 RRDm4_1 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDm41 RRDm4_1 RRDm4_2 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDm42 RRDm4_2 RRDm4_3 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDm43 RRDm4_3 si0m4 0 rppd w=0.5e-6 l=51.274e-6 b=0
VSI0m4 si0m4 0 0
FI0m4 vdd vbi0m4_ref VSI0m4 1
XMRI0m4 vbi0m4_ref vbi0m4_ref 0 0 sg13_hv_nmos w=10u l=5u ng=1
EBI0m4 vbi0m4 0 vbi0m4_ref 0 1
IBCLm4 vdd vbclm4_ref pwl(0 0 2e-08 10u)
XMBm4 vbclm4_ref vbclm4_ref 0 0 sg13_hv_nmos w=10u l=1u ng=10
IBLm4 vdd vblm4_ref pwl(0 0 2e-08 3u)
XRBm4 vblm4_ref vbmm4 0 rppd w=0.5e-6 l=127.301e-6 b=0
XQBm4 vbmm4 vbmm4 vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
EBBCLm4 vbclm4 0 vbclm4_ref 0 1
EBBLm4 vblm4 0 vblm4_ref 0 1
XQCm4 vpd vpd cn_em4 0 npn13G2 Nx=1 le=0.9u we=0.07u
ICEm4 cn_em4 0 pwl(0 0 2e-08 5u)
BVcnum4 vcnum4 0 V = 0.35 * min(time / 2e-08, 1)
XRRcnum40 vcnum4 RRcnum4_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnum41 RRcnum4_1 RRcnum4_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnum42 RRcnum4_2 RRcnum4_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnum43 RRcnum4_3 RRcnum4_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnum44 RRcnum4_4 RRcnum4_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnum45 RRcnum4_5 RRcnum4_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnum46 RRcnum4_6 RRcnum4_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnum47 RRcnum4_7 scnum4 0 rppd w=0.5e-6 l=57.041e-6 b=0
VScnum4 scnum4 0 0
Fcnum4 vdd cn_tm4 VScnum4 1
XRCNm40 cn_tm4 RCNm4_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNm41 RCNm4_1 RCNm4_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNm42 RCNm4_2 RCNm4_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNm43 RCNm4_3 RCNm4_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNm44 RCNm4_4 RCNm4_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNm45 RCNm4_5 RCNm4_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNm46 RCNm4_6 RCNm4_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNm47 RCNm4_7 cn_em4 0 rppd w=0.5e-6 l=57.041e-6 b=0
ECNm4 cn_sm4 0 cn_tm4 0 1
ICNm4 vdd vcnm4_ref pwl(0 0 2e-08 2.5u)
XMCNm4 vcnm4_ref vcnm4_ref cn_sm4 0 sg13_hv_nmos w=32u l=1u ng=1
EBCNm4 vcnm4 0 vcnm4_ref 0 1
ICPm4 vcpm4_ref 0 pwl(0 0 2e-08 5.0u)
XMCPm4T vcpm4_mid vcpm4_ref vdd vdd sg13_hv_pmos w=1.75u l=1u ng=1
XMCPm4D vcpm4_ref vcpm4_ref vcpm4_mid vdd sg13_hv_pmos w=2u l=1u ng=1
EBCPm4 vcpm4 0 vcpm4_ref 0 1
ICMm4 vdd vcmm4_ref pwl(0 0 2e-08 5.0u)
XMCMm4T vcmm4_mid vcmm4_ref 0 0 sg13_hv_nmos w=2u l=4u ng=1
XMCMm4D vcmm4_ref vcmm4_ref vcmm4_mid 0 sg13_hv_nmos w=4u l=2u ng=1
EBCMm4 vcmm4 0 vcmm4_ref 0 1
XQZBIAm4 znm4 vclh zb_einm4 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBRAm4 zpm4 vmid zb_erefm4 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBIBm4 znm4 vclh zb_einm4 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBRBm4 zpm4 vmid zb_erefm4 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBDNm4 vpd vpd znm4 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBDPm4 vpd vpd zpm4 0 npn13G2 Nx=1 le=0.9u we=0.07u
XMZBTI1m4 zb_einm4 vbi0m4 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTI2m4 zb_einm4 vbi0m4 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTR1m4 zb_erefm4 vbi0m4 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTR2m4 zb_erefm4 vbi0m4 0 0 sg13_hv_nmos w=10u l=5u ng=1
XRZBD1m4 zb_einm4 zb_rd1m4 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD2m4 zb_rd1m4 zb_rd2m4 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD3m4 zb_rd2m4 zb_rd3m4 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD4m4 zb_rd3m4 zb_erefm4 0 rppd w=0.5e-6 l=51.274e-6 b=0
VXINm4 xinm4 0 pwl(0 0 2e-08 1.325)
VDDm4 vddm4 0 pwl(0 0 2e-08 {vdd})
VPDm4 vpd vpdm4 0
VBLm4 vblm4 cellblm4 0
XCELLm4 vddm4 0 vpdm4 vmid vclh vcll xm4 xinm4 load vmid ypm4 ynm4 upm4 unm4 cn_em4 cn_em4 cn_em4 cn_em4 cn_em4 cn_em4 cn_em4 cn_em4 cn_em4 cn_em4 cn_em4 cn_em4 cn_em4 cn_em4 cn_em4 cn_em4 cn_em4 cn_em4 cn_em4 cn_em4 cn_em4 cn_em4 cn_em4 cn_em4 cn_em4 cn_em4 cn_em4 cn_em4 cn_em4 cn_em4 cn_em4 cn_em4 zpm4 znm4 bw_a00m4 bw_a01m4 bw_a02m4 bw_a10m4 bw_a11m4 bw_a12m4 bw_a20m4 bw_a21m4 bw_a22m4 bw_b00m4 bw_b01m4 bw_b02m4 bw_b10m4 bw_b11m4 bw_b12m4 bw_b20m4 bw_b21m4 bw_b22m4 bw_zm4 sg_a00m4 sg_a01m4 sg_a02m4 sg_a10m4 sg_a11m4 sg_a12m4 sg_a20m4 sg_a21m4 sg_a22m4 sg_b00m4 sg_b01m4 sg_b02m4 sg_b10m4 sg_b11m4 sg_b12m4 sg_b20m4 sg_b21m4 sg_b22m4 sg_zm4 vbi0m4 vcnm4 vcpm4 vcmm4 vbclm4 cellblm4 frcnn_cell

.control
tran 5e-10 2e-06 uic
meas tran x_plus_v avg v(xp) from=1.2e-06 to=2e-06
meas tran x_plus_top max v(xp) from=1.2e-06 to=2e-06
meas tran x_plus_bottom min v(xp) from=1.2e-06 to=2e-06
meas tran vdd_plus_i avg i(VDDp) from=1.2e-06 to=2e-06
meas tran vpd_plus_i avg i(VPDp) from=1.2e-06 to=2e-06
meas tran vbl_plus_i avg i(VBLp) from=1.2e-06 to=2e-06
meas tran x_minus_v avg v(xm) from=1.2e-06 to=2e-06
meas tran x_minus_top max v(xm) from=1.2e-06 to=2e-06
meas tran x_minus_bottom min v(xm) from=1.2e-06 to=2e-06
meas tran vdd_minus_i avg i(VDDm) from=1.2e-06 to=2e-06
meas tran vpd_minus_i avg i(VPDm) from=1.2e-06 to=2e-06
meas tran vbl_minus_i avg i(VBLm) from=1.2e-06 to=2e-06
meas tran x_plus_s6_v avg v(xp6) from=1.2e-06 to=2e-06
meas tran x_plus_s6_top max v(xp6) from=1.2e-06 to=2e-06
meas tran x_plus_s6_bottom min v(xp6) from=1.2e-06 to=2e-06
meas tran vdd_plus_s6_i avg i(VDDp6) from=1.2e-06 to=2e-06
meas tran vpd_plus_s6_i avg i(VPDp6) from=1.2e-06 to=2e-06
meas tran vbl_plus_s6_i avg i(VBLp6) from=1.2e-06 to=2e-06
meas tran x_minus_s6_v avg v(xm6) from=1.2e-06 to=2e-06
meas tran x_minus_s6_top max v(xm6) from=1.2e-06 to=2e-06
meas tran x_minus_s6_bottom min v(xm6) from=1.2e-06 to=2e-06
meas tran vdd_minus_s6_i avg i(VDDm6) from=1.2e-06 to=2e-06
meas tran vpd_minus_s6_i avg i(VPDm6) from=1.2e-06 to=2e-06
meas tran vbl_minus_s6_i avg i(VBLm6) from=1.2e-06 to=2e-06
meas tran x_plus_s4_v avg v(xp4) from=1.2e-06 to=2e-06
meas tran x_plus_s4_top max v(xp4) from=1.2e-06 to=2e-06
meas tran x_plus_s4_bottom min v(xp4) from=1.2e-06 to=2e-06
meas tran vdd_plus_s4_i avg i(VDDp4) from=1.2e-06 to=2e-06
meas tran vpd_plus_s4_i avg i(VPDp4) from=1.2e-06 to=2e-06
meas tran vbl_plus_s4_i avg i(VBLp4) from=1.2e-06 to=2e-06
meas tran x_minus_s4_v avg v(xm4) from=1.2e-06 to=2e-06
meas tran x_minus_s4_top max v(xm4) from=1.2e-06 to=2e-06
meas tran x_minus_s4_bottom min v(xm4) from=1.2e-06 to=2e-06
meas tran vdd_minus_s4_i avg i(VDDm4) from=1.2e-06 to=2e-06
meas tran vpd_minus_s4_i avg i(VPDm4) from=1.2e-06 to=2e-06
meas tran vbl_minus_s4_i avg i(VBLm4) from=1.2e-06 to=2e-06

let x_plus = (x_plus_v - 1.5)/0.35
echo "x_plus = $&x_plus"
let swing_plus = (x_plus_top - x_plus_bottom)/0.35
echo "swing_plus = $&swing_plus"
let vdd_plus_ua = -vdd_plus_i*1e6
echo "vdd_plus_ua = $&vdd_plus_ua"
let vpd_plus_ua = vpd_plus_i*1e6
echo "vpd_plus_ua = $&vpd_plus_ua"
let vbl_plus_ua = vbl_plus_i*1e6
echo "vbl_plus_ua = $&vbl_plus_ua"
let idd_plus_ua = vdd_plus_ua + vpd_plus_ua + vbl_plus_ua
echo "idd_plus_ua = $&idd_plus_ua"
let x_minus = (x_minus_v - 1.5)/0.35
echo "x_minus = $&x_minus"
let swing_minus = (x_minus_top - x_minus_bottom)/0.35
echo "swing_minus = $&swing_minus"
let vdd_minus_ua = -vdd_minus_i*1e6
echo "vdd_minus_ua = $&vdd_minus_ua"
let vpd_minus_ua = vpd_minus_i*1e6
echo "vpd_minus_ua = $&vpd_minus_ua"
let vbl_minus_ua = vbl_minus_i*1e6
echo "vbl_minus_ua = $&vbl_minus_ua"
let idd_minus_ua = vdd_minus_ua + vpd_minus_ua + vbl_minus_ua
echo "idd_minus_ua = $&idd_minus_ua"
let x_plus_s6 = (x_plus_s6_v - 1.5)/0.35
echo "x_plus_s6 = $&x_plus_s6"
let swing_plus_s6 = (x_plus_s6_top - x_plus_s6_bottom)/0.35
echo "swing_plus_s6 = $&swing_plus_s6"
let vdd_plus_s6_ua = -vdd_plus_s6_i*1e6
echo "vdd_plus_s6_ua = $&vdd_plus_s6_ua"
let vpd_plus_s6_ua = vpd_plus_s6_i*1e6
echo "vpd_plus_s6_ua = $&vpd_plus_s6_ua"
let vbl_plus_s6_ua = vbl_plus_s6_i*1e6
echo "vbl_plus_s6_ua = $&vbl_plus_s6_ua"
let idd_plus_s6_ua = vdd_plus_s6_ua + vpd_plus_s6_ua + vbl_plus_s6_ua
echo "idd_plus_s6_ua = $&idd_plus_s6_ua"
let x_minus_s6 = (x_minus_s6_v - 1.5)/0.35
echo "x_minus_s6 = $&x_minus_s6"
let swing_minus_s6 = (x_minus_s6_top - x_minus_s6_bottom)/0.35
echo "swing_minus_s6 = $&swing_minus_s6"
let vdd_minus_s6_ua = -vdd_minus_s6_i*1e6
echo "vdd_minus_s6_ua = $&vdd_minus_s6_ua"
let vpd_minus_s6_ua = vpd_minus_s6_i*1e6
echo "vpd_minus_s6_ua = $&vpd_minus_s6_ua"
let vbl_minus_s6_ua = vbl_minus_s6_i*1e6
echo "vbl_minus_s6_ua = $&vbl_minus_s6_ua"
let idd_minus_s6_ua = vdd_minus_s6_ua + vpd_minus_s6_ua + vbl_minus_s6_ua
echo "idd_minus_s6_ua = $&idd_minus_s6_ua"
let x_plus_s4 = (x_plus_s4_v - 1.5)/0.35
echo "x_plus_s4 = $&x_plus_s4"
let swing_plus_s4 = (x_plus_s4_top - x_plus_s4_bottom)/0.35
echo "swing_plus_s4 = $&swing_plus_s4"
let vdd_plus_s4_ua = -vdd_plus_s4_i*1e6
echo "vdd_plus_s4_ua = $&vdd_plus_s4_ua"
let vpd_plus_s4_ua = vpd_plus_s4_i*1e6
echo "vpd_plus_s4_ua = $&vpd_plus_s4_ua"
let vbl_plus_s4_ua = vbl_plus_s4_i*1e6
echo "vbl_plus_s4_ua = $&vbl_plus_s4_ua"
let idd_plus_s4_ua = vdd_plus_s4_ua + vpd_plus_s4_ua + vbl_plus_s4_ua
echo "idd_plus_s4_ua = $&idd_plus_s4_ua"
let x_minus_s4 = (x_minus_s4_v - 1.5)/0.35
echo "x_minus_s4 = $&x_minus_s4"
let swing_minus_s4 = (x_minus_s4_top - x_minus_s4_bottom)/0.35
echo "swing_minus_s4 = $&swing_minus_s4"
let vdd_minus_s4_ua = -vdd_minus_s4_i*1e6
echo "vdd_minus_s4_ua = $&vdd_minus_s4_ua"
let vpd_minus_s4_ua = vpd_minus_s4_i*1e6
echo "vpd_minus_s4_ua = $&vpd_minus_s4_ua"
let vbl_minus_s4_ua = vbl_minus_s4_i*1e6
echo "vbl_minus_s4_ua = $&vbl_minus_s4_ua"
let idd_minus_s4_ua = vdd_minus_s4_ua + vpd_minus_s4_ua + vbl_minus_s4_ua
echo "idd_minus_s4_ua = $&idd_minus_s4_ua"
let idd_ua = max(idd_plus_ua, idd_minus_ua)
echo "idd_ua = $&idd_ua"
let idd_s6_ua = max(idd_plus_s6_ua, idd_minus_s6_ua)
echo "idd_s6_ua = $&idd_s6_ua"
let idd_s4_ua = max(idd_plus_s4_ua, idd_minus_s4_ua)
echo "idd_s4_ua = $&idd_s4_ua"
.endc
.end
