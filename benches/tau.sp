* tau: frcnn_cell time constant, z = 0.5 programmed before the release of LOAD
* written by benches/tau_supply_decks.py; do not edit

* rails and lines ramp up from zero
VDD vdd 0 pwl(0 0 2e-08 {vdd})
VPD vpd 0 pwl(0 0 2e-08 2.22)
VMID vmid 0 pwl(0 0 2e-08 1.5)
VCLH vclh 0 pwl(0 0 2e-08 1.85)
VCLL vcll 0 pwl(0 0 2e-08 1.15)
VLOAD load 0 pwl(0 0 2e-08 {vdd} 8e-07 {vdd} 8.0005e-07 0)

* X held at VMID through LOAD, then released towards x = 0.5
VWA00 bw_a00 0 0
VSGA00 sg_a00 0 pwl(0 0 2e-08 {vdd})
VWA01 bw_a01 0 0
VSGA01 sg_a01 0 pwl(0 0 2e-08 {vdd})
VWA02 bw_a02 0 0
VSGA02 sg_a02 0 pwl(0 0 2e-08 {vdd})
VWA10 bw_a10 0 0
VSGA10 sg_a10 0 pwl(0 0 2e-08 {vdd})
VWA11 bw_a11 0 0
VSGA11 sg_a11 0 pwl(0 0 2e-08 {vdd})
VWA12 bw_a12 0 0
VSGA12 sg_a12 0 pwl(0 0 2e-08 {vdd})
VWA20 bw_a20 0 0
VSGA20 sg_a20 0 pwl(0 0 2e-08 {vdd})
VWA21 bw_a21 0 0
VSGA21 sg_a21 0 pwl(0 0 2e-08 {vdd})
VWA22 bw_a22 0 0
VSGA22 sg_a22 0 pwl(0 0 2e-08 {vdd})
VWB00 bw_b00 0 0
VSGB00 sg_b00 0 pwl(0 0 2e-08 {vdd})
VWB01 bw_b01 0 0
VSGB01 sg_b01 0 pwl(0 0 2e-08 {vdd})
VWB02 bw_b02 0 0
VSGB02 sg_b02 0 pwl(0 0 2e-08 {vdd})
VWB10 bw_b10 0 0
VSGB10 sg_b10 0 pwl(0 0 2e-08 {vdd})
VWB11 bw_b11 0 0
VSGB11 sg_b11 0 pwl(0 0 2e-08 {vdd})
VWB12 bw_b12 0 0
VSGB12 sg_b12 0 pwl(0 0 2e-08 {vdd})
VWB20 bw_b20 0 0
VSGB20 sg_b20 0 pwl(0 0 2e-08 {vdd})
VWB21 bw_b21 0 0
VSGB21 sg_b21 0 pwl(0 0 2e-08 {vdd})
VWB22 bw_b22 0 0
VSGB22 sg_b22 0 pwl(0 0 2e-08 {vdd})
BVwz vwz 0 V = 0.0729167 * min(time / 2e-08, 1)
XRRwz0 vwz RRwz_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwz1 RRwz_1 RRwz_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwz2 RRwz_2 RRwz_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwz3 RRwz_3 RRwz_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwz4 RRwz_4 RRwz_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwz5 RRwz_5 RRwz_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwz6 RRwz_6 RRwz_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwz7 RRwz_7 swz 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSwz swz 0 0
Fwz vdd bw_z_ref VSwz 1
VBwz vmid qbwz 0
XQRwz vclh qbwz qewz 0 npn13G2 Nx=1 le=0.9u we=0.07u
FEwz qewz 0 VSwz 2.997
FBwz vdd bw_z_ref VBwz 1
XMRwz bw_z_ref bw_z_ref 0 0 sg13_hv_nmos w=2u l=20u ng=1
EBwz bw_z 0 bw_z_ref 0 1
VSGZ sg_z 0 pwl(0 0 2e-08 {vdd})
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
XQZBIA zn vclh zb_ein 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBRA zp vmid zb_eref 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBIB zn vclh zb_ein 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBRB zp vmid zb_eref 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBDN vpd vpd zn 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBDP vpd vpd zp 0 npn13G2 Nx=1 le=0.9u we=0.07u
XMZBTI1 zb_ein vbi0 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTI2 zb_ein vbi0 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTR1 zb_eref vbi0 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTR2 zb_eref vbi0 0 0 sg13_hv_nmos w=10u l=5u ng=1
XRZBD1 zb_ein zb_rd1 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD2 zb_rd1 zb_rd2 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD3 zb_rd2 zb_rd3 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD4 zb_rd3 zb_eref 0 rppd w=0.5e-6 l=51.274e-6 b=0
XCELL vdd 0 vpd vmid vclh vcll x vmid load vmid yp yn up un cn_e cn_e cn_e cn_e cn_e cn_e cn_e cn_e cn_e cn_e cn_e cn_e cn_e cn_e cn_e cn_e cn_e cn_e cn_e cn_e cn_e cn_e cn_e cn_e cn_e cn_e cn_e cn_e cn_e cn_e cn_e cn_e zp zn bw_a00 bw_a01 bw_a02 bw_a10 bw_a11 bw_a12 bw_a20 bw_a21 bw_a22 bw_b00 bw_b01 bw_b02 bw_b10 bw_b11 bw_b12 bw_b20 bw_b21 bw_b22 bw_z sg_a00 sg_a01 sg_a02 sg_a10 sg_a11 sg_a12 sg_a20 sg_a21 sg_a22 sg_b00 sg_b01 sg_b02 sg_b10 sg_b11 sg_b12 sg_b20 sg_b21 sg_b22 sg_z vbi0 vcn vcp vcm vbcl vbl frcnn_cell

* X forced from x = 0 to 0.6 and back, 20 ns each way
VWA00c bw_a00c 0 0
VSGA00c sg_a00c 0 pwl(0 0 2e-08 {vdd})
VWA01c bw_a01c 0 0
VSGA01c sg_a01c 0 pwl(0 0 2e-08 {vdd})
VWA02c bw_a02c 0 0
VSGA02c sg_a02c 0 pwl(0 0 2e-08 {vdd})
VWA10c bw_a10c 0 0
VSGA10c sg_a10c 0 pwl(0 0 2e-08 {vdd})
VWA11c bw_a11c 0 0
VSGA11c sg_a11c 0 pwl(0 0 2e-08 {vdd})
VWA12c bw_a12c 0 0
VSGA12c sg_a12c 0 pwl(0 0 2e-08 {vdd})
VWA20c bw_a20c 0 0
VSGA20c sg_a20c 0 pwl(0 0 2e-08 {vdd})
VWA21c bw_a21c 0 0
VSGA21c sg_a21c 0 pwl(0 0 2e-08 {vdd})
VWA22c bw_a22c 0 0
VSGA22c sg_a22c 0 pwl(0 0 2e-08 {vdd})
VWB00c bw_b00c 0 0
VSGB00c sg_b00c 0 pwl(0 0 2e-08 {vdd})
VWB01c bw_b01c 0 0
VSGB01c sg_b01c 0 pwl(0 0 2e-08 {vdd})
VWB02c bw_b02c 0 0
VSGB02c sg_b02c 0 pwl(0 0 2e-08 {vdd})
VWB10c bw_b10c 0 0
VSGB10c sg_b10c 0 pwl(0 0 2e-08 {vdd})
VWB11c bw_b11c 0 0
VSGB11c sg_b11c 0 pwl(0 0 2e-08 {vdd})
VWB12c bw_b12c 0 0
VSGB12c sg_b12c 0 pwl(0 0 2e-08 {vdd})
VWB20c bw_b20c 0 0
VSGB20c sg_b20c 0 pwl(0 0 2e-08 {vdd})
VWB21c bw_b21c 0 0
VSGB21c sg_b21c 0 pwl(0 0 2e-08 {vdd})
VWB22c bw_b22c 0 0
VSGB22c sg_b22c 0 pwl(0 0 2e-08 {vdd})
BVwzc vwzc 0 V = 0.0729167 * min(time / 2e-08, 1)
XRRwzc0 vwzc RRwzc_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzc1 RRwzc_1 RRwzc_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzc2 RRwzc_2 RRwzc_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzc3 RRwzc_3 RRwzc_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzc4 RRwzc_4 RRwzc_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzc5 RRwzc_5 RRwzc_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzc6 RRwzc_6 RRwzc_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwzc7 RRwzc_7 swzc 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSwzc swzc 0 0
Fwzc vdd bw_zc_ref VSwzc 1
VBwzc vmid qbwzc 0
XQRwzc vclh qbwzc qewzc 0 npn13G2 Nx=1 le=0.9u we=0.07u
FEwzc qewzc 0 VSwzc 2.997
FBwzc vdd bw_zc_ref VBwzc 1
XMRwzc bw_zc_ref bw_zc_ref 0 0 sg13_hv_nmos w=2u l=20u ng=1
EBwzc bw_zc 0 bw_zc_ref 0 1
VSGZc sg_zc 0 pwl(0 0 2e-08 {vdd})
BVI0c vi0c 0 V = (0.35 - 2 * (1.380649e-23*(temper+273.15)/1.602176634e-19) * 0.693147) / (0.6 * 2) * min(time / 2e-08, 1)
XRRDc0 vi0c RRDc_1 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDc1 RRDc_1 RRDc_2 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDc2 RRDc_2 RRDc_3 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDc3 RRDc_3 si0c 0 rppd w=0.5e-6 l=51.274e-6 b=0
VSI0c si0c 0 0
FI0c vdd vbi0c_ref VSI0c 1
XMRI0c vbi0c_ref vbi0c_ref 0 0 sg13_hv_nmos w=10u l=5u ng=1
EBI0c vbi0c 0 vbi0c_ref 0 1
IBCLc vdd vbclc_ref pwl(0 0 2e-08 10u)
XMBc vbclc_ref vbclc_ref 0 0 sg13_hv_nmos w=10u l=1u ng=10
IBLc vdd vblc_ref pwl(0 0 2e-08 3u)
XRBc vblc_ref vbmc 0 rppd w=0.5e-6 l=127.301e-6 b=0
XQBc vbmc vbmc vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
EBBCLc vbclc 0 vbclc_ref 0 1
EBBLc vblc 0 vblc_ref 0 1
XQCc vpd vpd cn_ec 0 npn13G2 Nx=1 le=0.9u we=0.07u
ICEc cn_ec 0 pwl(0 0 2e-08 5u)
BVcnuc vcnuc 0 V = 0.35 * min(time / 2e-08, 1)
XRRcnuc0 vcnuc RRcnuc_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnuc1 RRcnuc_1 RRcnuc_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnuc2 RRcnuc_2 RRcnuc_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnuc3 RRcnuc_3 RRcnuc_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnuc4 RRcnuc_4 RRcnuc_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnuc5 RRcnuc_5 RRcnuc_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnuc6 RRcnuc_6 RRcnuc_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnuc7 RRcnuc_7 scnuc 0 rppd w=0.5e-6 l=57.041e-6 b=0
VScnuc scnuc 0 0
Fcnuc vdd cn_tc VScnuc 1
XRCNc0 cn_tc RCNc_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNc1 RCNc_1 RCNc_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNc2 RCNc_2 RCNc_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNc3 RCNc_3 RCNc_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNc4 RCNc_4 RCNc_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNc5 RCNc_5 RCNc_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNc6 RCNc_6 RCNc_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNc7 RCNc_7 cn_ec 0 rppd w=0.5e-6 l=57.041e-6 b=0
ECNc cn_sc 0 cn_tc 0 1
ICNc vdd vcnc_ref pwl(0 0 2e-08 2.5u)
XMCNc vcnc_ref vcnc_ref cn_sc 0 sg13_hv_nmos w=32u l=1u ng=1
EBCNc vcnc 0 vcnc_ref 0 1
ICPc vcpc_ref 0 pwl(0 0 2e-08 5.0u)
XMCPcT vcpc_mid vcpc_ref vdd vdd sg13_hv_pmos w=1.75u l=1u ng=1
XMCPcD vcpc_ref vcpc_ref vcpc_mid vdd sg13_hv_pmos w=2u l=1u ng=1
EBCPc vcpc 0 vcpc_ref 0 1
ICMc vdd vcmc_ref pwl(0 0 2e-08 5.0u)
XMCMcT vcmc_mid vcmc_ref 0 0 sg13_hv_nmos w=2u l=4u ng=1
XMCMcD vcmc_ref vcmc_ref vcmc_mid 0 sg13_hv_nmos w=4u l=2u ng=1
EBCMc vcmc 0 vcmc_ref 0 1
XQZBIAc znc vclh zb_einc 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBRAc zpc vmid zb_erefc 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBIBc znc vclh zb_einc 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBRBc zpc vmid zb_erefc 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBDNc vpd vpd znc 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBDPc vpd vpd zpc 0 npn13G2 Nx=1 le=0.9u we=0.07u
XMZBTI1c zb_einc vbi0c 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTI2c zb_einc vbi0c 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTR1c zb_erefc vbi0c 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTR2c zb_erefc vbi0c 0 0 sg13_hv_nmos w=10u l=5u ng=1
XRZBD1c zb_einc zb_rd1c 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD2c zb_rd1c zb_rd2c 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD3c zb_rd2c zb_rd3c 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD4c zb_rd3c zb_erefc 0 rppd w=0.5e-6 l=51.274e-6 b=0
VXC xc 0 pwl(0 0 2e-08 1.5 8e-07 1.5 8.2e-07 1.71 8.4e-07 1.5)
XCELLc vdd 0 vpd vmid vclh vcll xc vmid 0 vmid ypc ync upc unc cn_ec cn_ec cn_ec cn_ec cn_ec cn_ec cn_ec cn_ec cn_ec cn_ec cn_ec cn_ec cn_ec cn_ec cn_ec cn_ec cn_ec cn_ec cn_ec cn_ec cn_ec cn_ec cn_ec cn_ec cn_ec cn_ec cn_ec cn_ec cn_ec cn_ec cn_ec cn_ec zpc znc bw_a00c bw_a01c bw_a02c bw_a10c bw_a11c bw_a12c bw_a20c bw_a21c bw_a22c bw_b00c bw_b01c bw_b02c bw_b10c bw_b11c bw_b12c bw_b20c bw_b21c bw_b22c bw_zc sg_a00c sg_a01c sg_a02c sg_a10c sg_a11c sg_a12c sg_a20c sg_a21c sg_a22c sg_b00c sg_b01c sg_b02c sg_b10c sg_b11c sg_b12c sg_b20c sg_b21c sg_b22c sg_zc vbi0c vcnc vcpc vcmc vbclc vblc frcnn_cell

.control
tran 5e-10 1.2e-06 uic
meas tran start_v find v(x) at=8e-07
meas tran end_v find v(x) at=1.2e-06
let target_v = start_v + 0.632121*(end_v - start_v)
meas tran cross_s when v(x)=$&target_v rise=1 from=8e-07
meas tran rest_i find i(VXC) at=7.9e-07
meas tran up_i find i(VXC) at=8.1e-07
meas tran down_i find i(VXC) at=8.3e-07

let tau_ns = (cross_s - 8e-07)*1e9
echo "tau_ns = $&tau_ns"
let start_x = (start_v - 1.5)/0.35
echo "start_x = $&start_x"
let settled_x = (end_v - 1.5)/0.35
echo "settled_x = $&settled_x"
let cx_ff = (down_i - up_i)/(2*1.05e+07)*1e15
echo "cx_ff = $&cx_ff"
let rx_kohm = 0.105/(rest_i - (up_i + down_i)/2)/1e3
echo "rx_kohm = $&rx_kohm"
let rxcx_ns = rx_kohm*cx_ff*1e-3
echo "rxcx_ns = $&rxcx_ns"
.endc
.end
