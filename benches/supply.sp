* supply: frcnn_cell supply current at S = 8, states at +1 and at -1
* written by benches/tau_supply_decks.py; do not edit

* rails and lines ramp up from zero
VDD vdd 0 pwl(0 0 2e-08 {vdd})
VPD vpd 0 pwl(0 0 2e-08 2.22)
VMID vmid 0 pwl(0 0 2e-08 1.5)
VCLH vclh 0 pwl(0 0 2e-08 1.85)
VCLL vcll 0 pwl(0 0 2e-08 1.15)
VLOAD load 0 pwl(0 0 2e-08 {vdd} 5e-07 {vdd} 5.0005e-07 0)

* A11 = +4, Z = +4, from x = +0.5 to the bound, on rails of its own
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
XQZBIAp znp vclh zb_ein 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBRAp zpp vmid zb_eref 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBIBp znp vclh zb_ein 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBRBp zpp vmid zb_eref 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBDNp vpd vpd znp 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBDPp vpd vpd zpp 0 npn13G2 Nx=1 le=0.9u we=0.07u
XMZBTI1p zb_ein vbi0p 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTI2p zb_ein vbi0p 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTR1p zb_eref vbi0p 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTR2p zb_eref vbi0p 0 0 sg13_hv_nmos w=10u l=5u ng=1
XRZBD1p zb_ein zb_rd1 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD2p zb_rd1 zb_rd2 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD3p zb_rd2 zb_rd3 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD4p zb_rd3 zb_eref 0 rppd w=0.5e-6 l=51.274e-6 b=0
VXINp xinp 0 pwl(0 0 2e-08 1.675)
VDDp vddp 0 pwl(0 0 2e-08 {vdd})
VPDp vpd vpdp 0
VBLp vblp cellblp 0
XCELLp vddp 0 vpdp vmid vclh vcll xp xinp load vmid ypp ynp upp unp cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep cn_ep zpp znp bw_a00p bw_a01p bw_a02p bw_a10p bw_a11p bw_a12p bw_a20p bw_a21p bw_a22p bw_b00p bw_b01p bw_b02p bw_b10p bw_b11p bw_b12p bw_b20p bw_b21p bw_b22p bw_zp sg_a00p sg_a01p sg_a02p sg_a10p sg_a11p sg_a12p sg_a20p sg_a21p sg_a22p sg_b00p sg_b01p sg_b02p sg_b10p sg_b11p sg_b12p sg_b20p sg_b21p sg_b22p sg_zp vbi0p vcnp vcpp vcmp vbclp cellblp frcnn_cell

* A11 = +4, Z = -4, from x = -0.5 to the bound, on rails of its own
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
XQZBIAm znm vclh zb_ein 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBRAm zpm vmid zb_eref 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBIBm znm vclh zb_ein 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBRBm zpm vmid zb_eref 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBDNm vpd vpd znm 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBDPm vpd vpd zpm 0 npn13G2 Nx=1 le=0.9u we=0.07u
XMZBTI1m zb_ein vbi0m 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTI2m zb_ein vbi0m 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTR1m zb_eref vbi0m 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTR2m zb_eref vbi0m 0 0 sg13_hv_nmos w=10u l=5u ng=1
XRZBD1m zb_ein zb_rd1 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD2m zb_rd1 zb_rd2 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD3m zb_rd2 zb_rd3 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD4m zb_rd3 zb_eref 0 rppd w=0.5e-6 l=51.274e-6 b=0
VXINm xinm 0 pwl(0 0 2e-08 1.325)
VDDm vddm 0 pwl(0 0 2e-08 {vdd})
VPDm vpd vpdm 0
VBLm vblm cellblm 0
XCELLm vddm 0 vpdm vmid vclh vcll xm xinm load vmid ypm ynm upm unm cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em cn_em zpm znm bw_a00m bw_a01m bw_a02m bw_a10m bw_a11m bw_a12m bw_a20m bw_a21m bw_a22m bw_b00m bw_b01m bw_b02m bw_b10m bw_b11m bw_b12m bw_b20m bw_b21m bw_b22m bw_zm sg_a00m sg_a01m sg_a02m sg_a10m sg_a11m sg_a12m sg_a20m sg_a21m sg_a22m sg_b00m sg_b01m sg_b02m sg_b10m sg_b11m sg_b12m sg_b20m sg_b21m sg_b22m sg_zm vbi0m vcnm vcpm vcmm vbclm cellblm frcnn_cell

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
let idd_ua = max(idd_plus_ua, idd_minus_ua)
echo "idd_ua = $&idd_ua"
.endc
.end
