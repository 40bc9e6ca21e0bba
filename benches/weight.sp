* weight: A10, B11 at +-1/8, +-1 and +-its largest against the forced input, on minus off
* written by benches/weight_decks.py; do not edit

* The emitters of the off pairs float. Gear integration and 10 GOhm from every node to ground
* keep the solver on them; the shunt carries under 0.4 nA.
.options method=gear rshunt=1e10 klu
VSTEP step 0 pwl(0 0 1e-09 0 2e-09 0 3e-09 0 4e-09 0 5e-09 0 6e-09 0 7e-09 0 8e-09 0 9e-09 0 1e-08 0 1.1e-08 0 1.2e-08 0 1.3e-08 0 1.4e-08 0 1.5e-08 0 1.6e-08 0 1.7e-08 0 1.8e-08 0 1.9e-08 0 2e-08 0 2.1e-08 0 2.2e-08 0 2.3e-08 0 2.4e-08 0 2.5e-08 0 2.6e-08 0 2.7e-08 0 2.8e-08 0 2.9e-08 0 3e-08 0 3.1e-08 0 3.2e-08 0 3.3e-08 0 3.4e-08 0 3.5e-08 0 3.6e-08 0 3.7e-08 0 3.8e-08 0 3.9e-08 0 4e-08 0 4.1e-08 0 4.2e-08 0 4.3e-08 0 4.4e-08 0 4.5e-08 0 4.6e-08 0 4.7e-08 0 4.8e-08 0 4.9e-08 0 5e-08 0 5.1e-08 0 5.2e-08 0 5.3e-08 0 5.4e-08 0 5.5e-08 0 5.6e-08 0 5.7e-08 0 5.8e-08 0 5.9e-08 0 6e-08 0 6.1e-08 0 6.2e-08 0 6.3e-08 0 6.4e-08 0 6.5e-08 0 6.6e-08 0 6.7e-08 0 6.8e-08 0 6.9e-08 0 7e-08 0 7.1e-08 0 7.2e-08 0 7.3e-08 0 7.4e-08 0 7.5e-08 0 7.6e-08 0 7.7e-08 0 7.8e-08 0 7.9e-08 0 8e-08 0 8.1e-08 0 8.2e-08 0 8.3e-08 0 8.4e-08 0 8.5e-08 0 8.6e-08 0 8.7e-08 0 8.8e-08 0 8.9e-08 0 9e-08 0 9.1e-08 0 9.2e-08 0 9.3e-08 0 9.4e-08 0 9.5e-08 0 9.6e-08 0 9.7e-08 0 9.8e-08 0 9.9e-08 0 1e-07 0 1.01e-07 0 1.02e-07 0 1.03e-07 0 1.04e-07 0 1.05e-07 0 1.06e-07 0 1.07e-07 0 1.08e-07 0 1.09e-07 0 1.1e-07 0 1.11e-07 0 1.12e-07 0 1.13e-07 0 1.14e-07 0 1.15e-07 0 1.16e-07 0 1.17e-07 0 1.18e-07 0 1.19e-07 0 1.2e-07 0 1.21e-07 0 1.22e-07 0 1.23e-07 0 1.24e-07 0 1.25e-07 0 1.26e-07 0 1.27e-07 0 1.28e-07 0 1.29e-07 0 1.3e-07 0 1.31e-07 0 1.32e-07 0 1.33e-07 0 1.34e-07 0 1.35e-07 0 1.36e-07 0 1.37e-07 0 1.38e-07 0 1.39e-07 0 1.4e-07 0 1.41e-07 0 1.42e-07 0 1.43e-07 0 1.44e-07 0 1.45e-07 0 1.46e-07 0 1.47e-07 0 1.48e-07 0 1.49e-07 0 1.5e-07 0)
RSTEP step 0 1k

* supplies and lines ramp up from zero, which starts every device in a known state
VDD vdd 0 pwl(0 0 2e-08 {vdd})
VPD vpd 0 pwl(0 0 2e-08 2.22)
VMID vmid 0 pwl(0 0 2e-08 1.5)
VCLH vclh 0 pwl(0 0 2e-08 1.85)
VCLL vcll 0 pwl(0 0 2e-08 1.15)
Vxin xin 0 pwl(0 0 2e-08 1.15 9.7e-07 1.15 9.71e-07 1.15 1.06e-06 1.15 1.061e-06 1.5 1.12e-06 1.5 1.121e-06 1.85 1.3e-06 1.85 1.301e-06 1.15 1.39e-06 1.15 1.391e-06 1.5 1.45e-06 1.5 1.451e-06 1.85 1.63e-06 1.85 1.631e-06 1.15 1.72e-06 1.15 1.721e-06 1.5 1.78e-06 1.5 1.781e-06 1.85 2.41e-06 1.85 2.411e-06 1.15 2.5e-06 1.15 2.501e-06 1.5 2.56e-06 1.5 2.561e-06 1.85 2.74e-06 1.85 2.741e-06 1.15 2.83e-06 1.15 2.831e-06 1.5 2.89e-06 1.5 2.891e-06 1.85 3.07e-06 1.85 3.071e-06 1.15 3.16e-06 1.15 3.161e-06 1.5 3.22e-06 1.5 3.221e-06 1.85)
VSGA10 sg_a10 0 pwl(0 0 2e-08 {vdd} 2.381e-06 {vdd} 2.382e-06 0)
VSGB11 sg_b11 0 pwl(0 0 2e-08 {vdd} 2.381e-06 {vdd} 2.382e-06 0)

* sender
VWA00s bw_a00s 0 0
VWA01s bw_a01s 0 0
VWA02s bw_a02s 0 0
VWA10s bw_a10s 0 0
XRRwa11s0 vwa11s RRwa11s_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11s1 RRwa11s_1 RRwa11s_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11s2 RRwa11s_2 RRwa11s_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11s3 RRwa11s_3 RRwa11s_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11s4 RRwa11s_4 RRwa11s_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11s5 RRwa11s_5 RRwa11s_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11s6 RRwa11s_6 RRwa11s_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa11s7 RRwa11s_7 swa11s 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSwa11s swa11s 0 0
Fwa11s vdd bw_a11s_ref VSwa11s 1
VBwa11s vmid qbwa11s 0
XQRwa11s vclh qbwa11s qewa11s 0 npn13G2 Nx=1 le=0.9u we=0.07u
FEwa11s qewa11s 0 VSwa11s 2.997
FBwa11s vdd bw_a11s_ref VBwa11s 1
XMRwa11s bw_a11s_ref bw_a11s_ref 0 0 sg13_hv_nmos w=2u l=20u ng=1
EBwa11s bw_a11s 0 bw_a11s_ref 0 1
VWA12s bw_a12s 0 0
VWA20s bw_a20s 0 0
VWA21s bw_a21s 0 0
VWA22s bw_a22s 0 0
VWB00s bw_b00s 0 0
VWB01s bw_b01s 0 0
VWB02s bw_b02s 0 0
VWB10s bw_b10s 0 0
XRRwb11s0 vwb11s RRwb11s_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwb11s1 RRwb11s_1 RRwb11s_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwb11s2 RRwb11s_2 RRwb11s_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwb11s3 RRwb11s_3 RRwb11s_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwb11s4 RRwb11s_4 RRwb11s_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwb11s5 RRwb11s_5 RRwb11s_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwb11s6 RRwb11s_6 RRwb11s_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwb11s7 RRwb11s_7 swb11s 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSwb11s swb11s 0 0
Fwb11s vdd bw_b11s_ref VSwb11s 1
VBwb11s vmid qbwb11s 0
XQRwb11s vclh qbwb11s qewb11s 0 npn13G2 Nx=1 le=0.9u we=0.07u
FEwb11s qewb11s 0 VSwb11s 2.997
FBwb11s vdd bw_b11s_ref VBwb11s 1
XMRwb11s bw_b11s_ref bw_b11s_ref 0 0 sg13_hv_nmos w=2u l=20u ng=1
EBwb11s bw_b11s 0 bw_b11s_ref 0 1
VWB12s bw_b12s 0 0
VWB20s bw_b20s 0 0
VWB21s bw_b21s 0 0
VWB22s bw_b22s 0 0
VWZs bw_zs 0 0
BVI0s vi0s 0 V = (0.35 - 2 * (1.380649e-23*(temper+273.15)/1.602176634e-19) * 0.693147) / (0.6 * 2) * min(time / 2e-08, 1)
XRRDs0 vi0s RRDs_1 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDs1 RRDs_1 RRDs_2 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDs2 RRDs_2 RRDs_3 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDs3 RRDs_3 si0s 0 rppd w=0.5e-6 l=51.274e-6 b=0
VSI0s si0s 0 0
FI0s vdd vbi0s_ref VSI0s 1
XMRI0s vbi0s_ref vbi0s_ref 0 0 sg13_hv_nmos w=10u l=5u ng=1
EBI0s vbi0s 0 vbi0s_ref 0 1
IBCLs vdd vbcls_ref pwl(0 0 2e-08 10u)
XMBs vbcls_ref vbcls_ref 0 0 sg13_hv_nmos w=10u l=1u ng=10
IBLs vdd vbls_ref pwl(0 0 2e-08 3u)
XRBs vbls_ref vbms 0 rppd w=0.5e-6 l=127.301e-6 b=0
XQBs vbms vbms vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
EBBCLs vbcls 0 vbcls_ref 0 1
EBBLs vbls 0 vbls_ref 0 1
XQCs vpd vpd cn_es 0 npn13G2 Nx=1 le=0.9u we=0.07u
ICEs cn_es 0 pwl(0 0 2e-08 5u)
BVcnus vcnus 0 V = 0.35 * min(time / 2e-08, 1)
XRRcnus0 vcnus RRcnus_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnus1 RRcnus_1 RRcnus_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnus2 RRcnus_2 RRcnus_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnus3 RRcnus_3 RRcnus_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnus4 RRcnus_4 RRcnus_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnus5 RRcnus_5 RRcnus_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnus6 RRcnus_6 RRcnus_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnus7 RRcnus_7 scnus 0 rppd w=0.5e-6 l=57.041e-6 b=0
VScnus scnus 0 0
Fcnus vdd cn_ts VScnus 1
XRCNs0 cn_ts RCNs_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNs1 RCNs_1 RCNs_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNs2 RCNs_2 RCNs_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNs3 RCNs_3 RCNs_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNs4 RCNs_4 RCNs_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNs5 RCNs_5 RCNs_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNs6 RCNs_6 RCNs_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNs7 RCNs_7 cn_es 0 rppd w=0.5e-6 l=57.041e-6 b=0
ECNs cn_ss 0 cn_ts 0 1
ICNs vdd vcns_ref pwl(0 0 2e-08 2.5u)
XMCNs vcns_ref vcns_ref cn_ss 0 sg13_hv_nmos w=32u l=1u ng=1
EBCNs vcns 0 vcns_ref 0 1
ICPs vcps_ref 0 pwl(0 0 2e-08 5.0u)
XMCPsT vcps_mid vcps_ref vdd vdd sg13_hv_pmos w=1.75u l=1u ng=1
XMCPsD vcps_ref vcps_ref vcps_mid vdd sg13_hv_pmos w=2u l=1u ng=1
EBCPs vcps 0 vcps_ref 0 1
ICMs vdd vcms_ref pwl(0 0 2e-08 5.0u)
XMCMsT vcms_mid vcms_ref 0 0 sg13_hv_nmos w=2u l=4u ng=1
XMCMsD vcms_ref vcms_ref vcms_mid 0 sg13_hv_nmos w=4u l=2u ng=1
EBCMs vcms 0 vcms_ref 0 1
VRwa11s vwa11s 0 pwl(0 0 2e-08 0.0182292 1.181e-06 0.0182292 1.221e-06 0.145833 1.511e-06 0.145833 1.551e-06 0.583333 1.841e-06 0.583333 1.881e-06 0.0182292 2.621e-06 0.0182292 2.661e-06 0.145833 2.951e-06 0.145833 2.991e-06 0.583333)
VRwb11s vwb11s 0 pwl(0 0 2e-08 0.0182292 1.181e-06 0.0182292 1.221e-06 0.145833 1.511e-06 0.145833 1.551e-06 0.583333 1.841e-06 0.583333 1.881e-06 0.0182292 2.621e-06 0.0182292 2.661e-06 0.145833 2.951e-06 0.145833 2.991e-06 0.583333)
IBOOSTa11s vdd bw_a11s_ref pwl(0 0 2e-08 1e-06 1e-07 1e-06 3e-07 0)
IBOOSTb11s vdd bw_b11s_ref pwl(0 0 2e-08 1e-06 1e-07 1e-06 3e-07 0)
XCELLs vdd 0 vpd vmid vclh vcll xs xin vdd xin yps yns ups uns cn_es cn_es cn_es cn_es cn_es cn_es cn_es cn_es cn_es cn_es cn_es cn_es cn_es cn_es cn_es cn_es cn_es cn_es cn_es cn_es cn_es cn_es cn_es cn_es cn_es cn_es cn_es cn_es cn_es cn_es cn_es cn_es cn_es cn_es bw_a00s bw_a01s bw_a02s bw_a10s bw_a11s bw_a12s bw_a20s bw_a21s bw_a22s bw_b00s bw_b01s bw_b02s bw_b10s bw_b11s bw_b12s bw_b20s bw_b21s bw_b22s bw_zs vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vbi0s vcns vcps vcms vbcls vbls frcnn_cell

* z lines
XQZBIAz znz vclh zb_einz 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBRAz zpz vmid zb_erefz 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBIBz znz vclh zb_einz 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBRBz zpz vmid zb_erefz 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBDNz vpd vpd znz 0 npn13G2 Nx=1 le=0.9u we=0.07u
XQZBDPz vpd vpd zpz 0 npn13G2 Nx=1 le=0.9u we=0.07u
XMZBTI1z zb_einz vbi0z 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTI2z zb_einz vbi0z 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTR1z zb_erefz vbi0z 0 0 sg13_hv_nmos w=10u l=5u ng=1
XMZBTR2z zb_erefz vbi0z 0 0 sg13_hv_nmos w=10u l=5u ng=1
XRZBD1z zb_einz zb_rd1z 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD2z zb_rd1z zb_rd2z 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD3z zb_rd2z zb_rd3z 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRZBD4z zb_rd3z zb_erefz 0 rppd w=0.5e-6 l=51.274e-6 b=0

* receiver of A10
VWA00a10 bw_a00a10 0 0
VWA01a10 bw_a01a10 0 0
VWA02a10 bw_a02a10 0 0
XRRwa10a100 vwa10a10 RRwa10a10_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa10a101 RRwa10a10_1 RRwa10a10_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa10a102 RRwa10a10_2 RRwa10a10_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa10a103 RRwa10a10_3 RRwa10a10_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa10a104 RRwa10a10_4 RRwa10a10_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa10a105 RRwa10a10_5 RRwa10a10_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa10a106 RRwa10a10_6 RRwa10a10_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwa10a107 RRwa10a10_7 swa10a10 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSwa10a10 swa10a10 0 0
Fwa10a10 vdd bw_a10a10_ref VSwa10a10 1
VBwa10a10 vmid qbwa10a10 0
XQRwa10a10 vclh qbwa10a10 qewa10a10 0 npn13G2 Nx=1 le=0.9u we=0.07u
FEwa10a10 qewa10a10 0 VSwa10a10 2.997
FBwa10a10 vdd bw_a10a10_ref VBwa10a10 1
XMRwa10a10 bw_a10a10_ref bw_a10a10_ref 0 0 sg13_hv_nmos w=2u l=20u ng=1
EBwa10a10 bw_a10a10 0 bw_a10a10_ref 0 1
VWA11a10 bw_a11a10 0 0
VWA12a10 bw_a12a10 0 0
VWA20a10 bw_a20a10 0 0
VWA21a10 bw_a21a10 0 0
VWA22a10 bw_a22a10 0 0
VWB00a10 bw_b00a10 0 0
VWB01a10 bw_b01a10 0 0
VWB02a10 bw_b02a10 0 0
VWB10a10 bw_b10a10 0 0
VWB11a10 bw_b11a10 0 0
VWB12a10 bw_b12a10 0 0
VWB20a10 bw_b20a10 0 0
VWB21a10 bw_b21a10 0 0
VWB22a10 bw_b22a10 0 0
VWZa10 bw_za10 0 0
BVI0a10 vi0a10 0 V = (0.35 - 2 * (1.380649e-23*(temper+273.15)/1.602176634e-19) * 0.693147) / (0.6 * 2) * min(time / 2e-08, 1)
XRRDa100 vi0a10 RRDa10_1 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDa101 RRDa10_1 RRDa10_2 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDa102 RRDa10_2 RRDa10_3 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDa103 RRDa10_3 si0a10 0 rppd w=0.5e-6 l=51.274e-6 b=0
VSI0a10 si0a10 0 0
FI0a10 vdd vbi0a10_ref VSI0a10 1
XMRI0a10 vbi0a10_ref vbi0a10_ref 0 0 sg13_hv_nmos w=10u l=5u ng=1
EBI0a10 vbi0a10 0 vbi0a10_ref 0 1
IBCLa10 vdd vbcla10_ref pwl(0 0 2e-08 10u)
XMBa10 vbcla10_ref vbcla10_ref 0 0 sg13_hv_nmos w=10u l=1u ng=10
IBLa10 vdd vbla10_ref pwl(0 0 2e-08 3u)
XRBa10 vbla10_ref vbma10 0 rppd w=0.5e-6 l=127.301e-6 b=0
XQBa10 vbma10 vbma10 vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
EBBCLa10 vbcla10 0 vbcla10_ref 0 1
EBBLa10 vbla10 0 vbla10_ref 0 1
XQCa10 vpd vpd cn_ea10 0 npn13G2 Nx=1 le=0.9u we=0.07u
ICEa10 cn_ea10 0 pwl(0 0 2e-08 5u)
BVcnua10 vcnua10 0 V = 0.35 * min(time / 2e-08, 1)
XRRcnua100 vcnua10 RRcnua10_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnua101 RRcnua10_1 RRcnua10_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnua102 RRcnua10_2 RRcnua10_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnua103 RRcnua10_3 RRcnua10_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnua104 RRcnua10_4 RRcnua10_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnua105 RRcnua10_5 RRcnua10_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnua106 RRcnua10_6 RRcnua10_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnua107 RRcnua10_7 scnua10 0 rppd w=0.5e-6 l=57.041e-6 b=0
VScnua10 scnua10 0 0
Fcnua10 vdd cn_ta10 VScnua10 1
XRCNa100 cn_ta10 RCNa10_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNa101 RCNa10_1 RCNa10_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNa102 RCNa10_2 RCNa10_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNa103 RCNa10_3 RCNa10_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNa104 RCNa10_4 RCNa10_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNa105 RCNa10_5 RCNa10_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNa106 RCNa10_6 RCNa10_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNa107 RCNa10_7 cn_ea10 0 rppd w=0.5e-6 l=57.041e-6 b=0
ECNa10 cn_sa10 0 cn_ta10 0 1
ICNa10 vdd vcna10_ref pwl(0 0 2e-08 2.5u)
XMCNa10 vcna10_ref vcna10_ref cn_sa10 0 sg13_hv_nmos w=32u l=1u ng=1
EBCNa10 vcna10 0 vcna10_ref 0 1
ICPa10 vcpa10_ref 0 pwl(0 0 2e-08 5.0u)
XMCPa10T vcpa10_mid vcpa10_ref vdd vdd sg13_hv_pmos w=1.75u l=1u ng=1
XMCPa10D vcpa10_ref vcpa10_ref vcpa10_mid vdd sg13_hv_pmos w=2u l=1u ng=1
EBCPa10 vcpa10 0 vcpa10_ref 0 1
ICMa10 vdd vcma10_ref pwl(0 0 2e-08 5.0u)
XMCMa10T vcma10_mid vcma10_ref 0 0 sg13_hv_nmos w=2u l=4u ng=1
XMCMa10D vcma10_ref vcma10_ref vcma10_mid 0 sg13_hv_nmos w=4u l=2u ng=1
EBCMa10 vcma10 0 vcma10_ref 0 1
VRwa10a10 vwa10a10 0 pwl(0 0 2e-08 0.0364583 1.181e-06 0.0364583 1.221e-06 0.291667 1.511e-06 0.291667 1.551e-06 0.583333 1.841e-06 0.583333 1.881e-06 0.0364583 2.621e-06 0.0364583 2.661e-06 0.291667 2.951e-06 0.291667 2.991e-06 0.583333)
IBOOSTa10a10 vdd bw_a10a10_ref pwl(0 0 2e-08 1e-06 1e-07 1e-06 3e-07 0)
VXa10 xa10 vmid 0
XCELLa10 vdd 0 vpd vmid vclh vcll xa10 vmid 0 xin ypa10 yna10 upa10 una10 cn_ea10 cn_ea10 cn_ea10 yps cn_ea10 cn_ea10 cn_ea10 cn_ea10 cn_ea10 cn_ea10 cn_ea10 yns cn_ea10 cn_ea10 cn_ea10 cn_ea10 cn_ea10 cn_ea10 cn_ea10 cn_ea10 cn_ea10 cn_ea10 cn_ea10 cn_ea10 cn_ea10 cn_ea10 cn_ea10 cn_ea10 cn_ea10 cn_ea10 cn_ea10 cn_ea10 cn_ea10 cn_ea10 bw_a00a10 bw_a01a10 bw_a02a10 bw_a10a10 bw_a11a10 bw_a12a10 bw_a20a10 bw_a21a10 bw_a22a10 bw_b00a10 bw_b01a10 bw_b02a10 bw_b10a10 bw_b11a10 bw_b12a10 bw_b20a10 bw_b21a10 bw_b22a10 bw_za10 vdd vdd vdd sg_a10 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vbi0a10 vcna10 vcpa10 vcma10 vbcla10 vbla10 frcnn_cell

* receiver of B11
VWA00b11 bw_a00b11 0 0
VWA01b11 bw_a01b11 0 0
VWA02b11 bw_a02b11 0 0
VWA10b11 bw_a10b11 0 0
VWA11b11 bw_a11b11 0 0
VWA12b11 bw_a12b11 0 0
VWA20b11 bw_a20b11 0 0
VWA21b11 bw_a21b11 0 0
VWA22b11 bw_a22b11 0 0
VWB00b11 bw_b00b11 0 0
VWB01b11 bw_b01b11 0 0
VWB02b11 bw_b02b11 0 0
VWB10b11 bw_b10b11 0 0
XRRwb11b110 vwb11b11 RRwb11b11_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwb11b111 RRwb11b11_1 RRwb11b11_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwb11b112 RRwb11b11_2 RRwb11b11_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwb11b113 RRwb11b11_3 RRwb11b11_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwb11b114 RRwb11b11_4 RRwb11b11_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwb11b115 RRwb11b11_5 RRwb11b11_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwb11b116 RRwb11b11_6 RRwb11b11_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRwb11b117 RRwb11b11_7 swb11b11 0 rppd w=0.5e-6 l=57.041e-6 b=0
VSwb11b11 swb11b11 0 0
Fwb11b11 vdd bw_b11b11_ref VSwb11b11 1
VBwb11b11 vmid qbwb11b11 0
XQRwb11b11 vclh qbwb11b11 qewb11b11 0 npn13G2 Nx=1 le=0.9u we=0.07u
FEwb11b11 qewb11b11 0 VSwb11b11 2.997
FBwb11b11 vdd bw_b11b11_ref VBwb11b11 1
XMRwb11b11 bw_b11b11_ref bw_b11b11_ref 0 0 sg13_hv_nmos w=2u l=20u ng=1
EBwb11b11 bw_b11b11 0 bw_b11b11_ref 0 1
VWB12b11 bw_b12b11 0 0
VWB20b11 bw_b20b11 0 0
VWB21b11 bw_b21b11 0 0
VWB22b11 bw_b22b11 0 0
VWZb11 bw_zb11 0 0
BVI0b11 vi0b11 0 V = (0.35 - 2 * (1.380649e-23*(temper+273.15)/1.602176634e-19) * 0.693147) / (0.6 * 2) * min(time / 2e-08, 1)
XRRDb110 vi0b11 RRDb11_1 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDb111 RRDb11_1 RRDb11_2 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDb112 RRDb11_2 RRDb11_3 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDb113 RRDb11_3 si0b11 0 rppd w=0.5e-6 l=51.274e-6 b=0
VSI0b11 si0b11 0 0
FI0b11 vdd vbi0b11_ref VSI0b11 1
XMRI0b11 vbi0b11_ref vbi0b11_ref 0 0 sg13_hv_nmos w=10u l=5u ng=1
EBI0b11 vbi0b11 0 vbi0b11_ref 0 1
IBCLb11 vdd vbclb11_ref pwl(0 0 2e-08 10u)
XMBb11 vbclb11_ref vbclb11_ref 0 0 sg13_hv_nmos w=10u l=1u ng=10
IBLb11 vdd vblb11_ref pwl(0 0 2e-08 3u)
XRBb11 vblb11_ref vbmb11 0 rppd w=0.5e-6 l=127.301e-6 b=0
XQBb11 vbmb11 vbmb11 vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
EBBCLb11 vbclb11 0 vbclb11_ref 0 1
EBBLb11 vblb11 0 vblb11_ref 0 1
XQCb11 vpd vpd cn_eb11 0 npn13G2 Nx=1 le=0.9u we=0.07u
ICEb11 cn_eb11 0 pwl(0 0 2e-08 5u)
BVcnub11 vcnub11 0 V = 0.35 * min(time / 2e-08, 1)
XRRcnub110 vcnub11 RRcnub11_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnub111 RRcnub11_1 RRcnub11_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnub112 RRcnub11_2 RRcnub11_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnub113 RRcnub11_3 RRcnub11_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnub114 RRcnub11_4 RRcnub11_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnub115 RRcnub11_5 RRcnub11_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnub116 RRcnub11_6 RRcnub11_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnub117 RRcnub11_7 scnub11 0 rppd w=0.5e-6 l=57.041e-6 b=0
VScnub11 scnub11 0 0
Fcnub11 vdd cn_tb11 VScnub11 1
XRCNb110 cn_tb11 RCNb11_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNb111 RCNb11_1 RCNb11_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNb112 RCNb11_2 RCNb11_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNb113 RCNb11_3 RCNb11_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNb114 RCNb11_4 RCNb11_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNb115 RCNb11_5 RCNb11_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNb116 RCNb11_6 RCNb11_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNb117 RCNb11_7 cn_eb11 0 rppd w=0.5e-6 l=57.041e-6 b=0
ECNb11 cn_sb11 0 cn_tb11 0 1
ICNb11 vdd vcnb11_ref pwl(0 0 2e-08 2.5u)
XMCNb11 vcnb11_ref vcnb11_ref cn_sb11 0 sg13_hv_nmos w=32u l=1u ng=1
EBCNb11 vcnb11 0 vcnb11_ref 0 1
ICPb11 vcpb11_ref 0 pwl(0 0 2e-08 5.0u)
XMCPb11T vcpb11_mid vcpb11_ref vdd vdd sg13_hv_pmos w=1.75u l=1u ng=1
XMCPb11D vcpb11_ref vcpb11_ref vcpb11_mid vdd sg13_hv_pmos w=2u l=1u ng=1
EBCPb11 vcpb11 0 vcpb11_ref 0 1
ICMb11 vdd vcmb11_ref pwl(0 0 2e-08 5.0u)
XMCMb11T vcmb11_mid vcmb11_ref 0 0 sg13_hv_nmos w=2u l=4u ng=1
XMCMb11D vcmb11_ref vcmb11_ref vcmb11_mid 0 sg13_hv_nmos w=4u l=2u ng=1
EBCMb11 vcmb11 0 vcmb11_ref 0 1
VRwb11b11 vwb11b11 0 pwl(0 0 2e-08 0.0182292 1.181e-06 0.0182292 1.221e-06 0.145833 1.511e-06 0.145833 1.551e-06 0.583333 1.841e-06 0.583333 1.881e-06 0.0182292 2.621e-06 0.0182292 2.661e-06 0.145833 2.951e-06 0.145833 2.991e-06 0.583333)
IBOOSTb11b11 vdd bw_b11b11_ref pwl(0 0 2e-08 1e-06 1e-07 1e-06 3e-07 0)
VXb11 xb11 vmid 0
XCELLb11 vdd 0 vpd vmid vclh vcll xb11 vmid 0 xin ypb11 ynb11 upb11 unb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 cn_eb11 bw_a00b11 bw_a01b11 bw_a02b11 bw_a10b11 bw_a11b11 bw_a12b11 bw_a20b11 bw_a21b11 bw_a22b11 bw_b00b11 bw_b01b11 bw_b02b11 bw_b10b11 bw_b11b11 bw_b12b11 bw_b20b11 bw_b21b11 bw_b22b11 bw_zb11 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd sg_b11 vdd vdd vdd vdd vdd vbi0b11 vcnb11 vcpb11 vcmb11 vbclb11 vblb11 frcnn_cell

* reference off
VWA00off bw_a00off 0 0
VWA01off bw_a01off 0 0
VWA02off bw_a02off 0 0
VWA10off bw_a10off 0 0
VWA11off bw_a11off 0 0
VWA12off bw_a12off 0 0
VWA20off bw_a20off 0 0
VWA21off bw_a21off 0 0
VWA22off bw_a22off 0 0
VWB00off bw_b00off 0 0
VWB01off bw_b01off 0 0
VWB02off bw_b02off 0 0
VWB10off bw_b10off 0 0
VWB11off bw_b11off 0 0
VWB12off bw_b12off 0 0
VWB20off bw_b20off 0 0
VWB21off bw_b21off 0 0
VWB22off bw_b22off 0 0
VWZoff bw_zoff 0 0
BVI0off vi0off 0 V = (0.35 - 2 * (1.380649e-23*(temper+273.15)/1.602176634e-19) * 0.693147) / (0.6 * 2) * min(time / 2e-08, 1)
XRRDoff0 vi0off RRDoff_1 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDoff1 RRDoff_1 RRDoff_2 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDoff2 RRDoff_2 RRDoff_3 0 rppd w=0.5e-6 l=51.274e-6 b=0
XRRDoff3 RRDoff_3 si0off 0 rppd w=0.5e-6 l=51.274e-6 b=0
VSI0off si0off 0 0
FI0off vdd vbi0off_ref VSI0off 1
XMRI0off vbi0off_ref vbi0off_ref 0 0 sg13_hv_nmos w=10u l=5u ng=1
EBI0off vbi0off 0 vbi0off_ref 0 1
IBCLoff vdd vbcloff_ref pwl(0 0 2e-08 10u)
XMBoff vbcloff_ref vbcloff_ref 0 0 sg13_hv_nmos w=10u l=1u ng=10
IBLoff vdd vbloff_ref pwl(0 0 2e-08 3u)
XRBoff vbloff_ref vbmoff 0 rppd w=0.5e-6 l=127.301e-6 b=0
XQBoff vbmoff vbmoff vcll 0 npn13G2 Nx=1 le=0.9u we=0.07u
EBBCLoff vbcloff 0 vbcloff_ref 0 1
EBBLoff vbloff 0 vbloff_ref 0 1
XQCoff vpd vpd cn_eoff 0 npn13G2 Nx=1 le=0.9u we=0.07u
ICEoff cn_eoff 0 pwl(0 0 2e-08 5u)
BVcnuoff vcnuoff 0 V = 0.35 * min(time / 2e-08, 1)
XRRcnuoff0 vcnuoff RRcnuoff_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnuoff1 RRcnuoff_1 RRcnuoff_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnuoff2 RRcnuoff_2 RRcnuoff_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnuoff3 RRcnuoff_3 RRcnuoff_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnuoff4 RRcnuoff_4 RRcnuoff_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnuoff5 RRcnuoff_5 RRcnuoff_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnuoff6 RRcnuoff_6 RRcnuoff_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRRcnuoff7 RRcnuoff_7 scnuoff 0 rppd w=0.5e-6 l=57.041e-6 b=0
VScnuoff scnuoff 0 0
Fcnuoff vdd cn_toff VScnuoff 1
XRCNoff0 cn_toff RCNoff_1 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNoff1 RCNoff_1 RCNoff_2 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNoff2 RCNoff_2 RCNoff_3 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNoff3 RCNoff_3 RCNoff_4 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNoff4 RCNoff_4 RCNoff_5 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNoff5 RCNoff_5 RCNoff_6 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNoff6 RCNoff_6 RCNoff_7 0 rppd w=0.5e-6 l=57.041e-6 b=0
XRCNoff7 RCNoff_7 cn_eoff 0 rppd w=0.5e-6 l=57.041e-6 b=0
ECNoff cn_soff 0 cn_toff 0 1
ICNoff vdd vcnoff_ref pwl(0 0 2e-08 2.5u)
XMCNoff vcnoff_ref vcnoff_ref cn_soff 0 sg13_hv_nmos w=32u l=1u ng=1
EBCNoff vcnoff 0 vcnoff_ref 0 1
ICPoff vcpoff_ref 0 pwl(0 0 2e-08 5.0u)
XMCPoffT vcpoff_mid vcpoff_ref vdd vdd sg13_hv_pmos w=1.75u l=1u ng=1
XMCPoffD vcpoff_ref vcpoff_ref vcpoff_mid vdd sg13_hv_pmos w=2u l=1u ng=1
EBCPoff vcpoff 0 vcpoff_ref 0 1
ICMoff vdd vcmoff_ref pwl(0 0 2e-08 5.0u)
XMCMoffT vcmoff_mid vcmoff_ref 0 0 sg13_hv_nmos w=2u l=4u ng=1
XMCMoffD vcmoff_ref vcmoff_ref vcmoff_mid 0 sg13_hv_nmos w=4u l=2u ng=1
EBCMoff vcmoff 0 vcmoff_ref 0 1
VXoff_ref xoff_ref 0 pwl(0 0 2e-08 1.5 8.8e-07 1.5 8.81e-07 1.325 9.4e-07 1.325 9.41e-07 1.675 1e-06 1.675 1.001e-06 1.5)
VXoff xoff xoff_ref 0
XCELLoff vdd 0 vpd vmid vclh vcll xoff vmid 0 xin ypoff ynoff upoff unoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff cn_eoff bw_a00off bw_a01off bw_a02off bw_a10off bw_a11off bw_a12off bw_a20off bw_a21off bw_a22off bw_b00off bw_b01off bw_b02off bw_b10off bw_b11off bw_b12off bw_b20off bw_b21off bw_b22off bw_zoff vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vbi0off vcnoff vcpoff vcmoff vbcloff vbloff frcnn_cell

.control
tran 1e-09 3.28e-06 0 5e-09 uic
meas tran vr_0 find v(xoff) at=9.38e-07
meas tran ir_0 find i(vxoff) at=9.38e-07
meas tran vr_1 find v(xoff) at=9.98e-07
meas tran ir_1 find i(vxoff) at=9.98e-07
meas tran vs_0_0 find v(xs) at=1.058e-06
meas tran vi_0_0 find v(xin) at=1.058e-06
meas tran ia10_0_0 find i(vxa10) at=1.058e-06
meas tran ib11_0_0 find i(vxb11) at=1.058e-06
meas tran ioff_0_0 find i(vxoff) at=1.058e-06
meas tran vs_0_1 find v(xs) at=1.118e-06
meas tran vi_0_1 find v(xin) at=1.118e-06
meas tran ia10_0_1 find i(vxa10) at=1.118e-06
meas tran ib11_0_1 find i(vxb11) at=1.118e-06
meas tran ioff_0_1 find i(vxoff) at=1.118e-06
meas tran vs_0_2 find v(xs) at=1.178e-06
meas tran vi_0_2 find v(xin) at=1.178e-06
meas tran ia10_0_2 find i(vxa10) at=1.178e-06
meas tran ib11_0_2 find i(vxb11) at=1.178e-06
meas tran ioff_0_2 find i(vxoff) at=1.178e-06
meas tran vs_1_0 find v(xs) at=1.388e-06
meas tran vi_1_0 find v(xin) at=1.388e-06
meas tran ia10_1_0 find i(vxa10) at=1.388e-06
meas tran ib11_1_0 find i(vxb11) at=1.388e-06
meas tran ioff_1_0 find i(vxoff) at=1.388e-06
meas tran vs_1_1 find v(xs) at=1.448e-06
meas tran vi_1_1 find v(xin) at=1.448e-06
meas tran ia10_1_1 find i(vxa10) at=1.448e-06
meas tran ib11_1_1 find i(vxb11) at=1.448e-06
meas tran ioff_1_1 find i(vxoff) at=1.448e-06
meas tran vs_1_2 find v(xs) at=1.508e-06
meas tran vi_1_2 find v(xin) at=1.508e-06
meas tran ia10_1_2 find i(vxa10) at=1.508e-06
meas tran ib11_1_2 find i(vxb11) at=1.508e-06
meas tran ioff_1_2 find i(vxoff) at=1.508e-06
meas tran vs_2_0 find v(xs) at=1.718e-06
meas tran vi_2_0 find v(xin) at=1.718e-06
meas tran ia10_2_0 find i(vxa10) at=1.718e-06
meas tran ib11_2_0 find i(vxb11) at=1.718e-06
meas tran ioff_2_0 find i(vxoff) at=1.718e-06
meas tran vs_2_1 find v(xs) at=1.778e-06
meas tran vi_2_1 find v(xin) at=1.778e-06
meas tran ia10_2_1 find i(vxa10) at=1.778e-06
meas tran ib11_2_1 find i(vxb11) at=1.778e-06
meas tran ioff_2_1 find i(vxoff) at=1.778e-06
meas tran vs_2_2 find v(xs) at=1.838e-06
meas tran vi_2_2 find v(xin) at=1.838e-06
meas tran ia10_2_2 find i(vxa10) at=1.838e-06
meas tran ib11_2_2 find i(vxb11) at=1.838e-06
meas tran ioff_2_2 find i(vxoff) at=1.838e-06
meas tran vs_3_0 find v(xs) at=2.498e-06
meas tran vi_3_0 find v(xin) at=2.498e-06
meas tran ia10_3_0 find i(vxa10) at=2.498e-06
meas tran ib11_3_0 find i(vxb11) at=2.498e-06
meas tran ioff_3_0 find i(vxoff) at=2.498e-06
meas tran vs_3_1 find v(xs) at=2.558e-06
meas tran vi_3_1 find v(xin) at=2.558e-06
meas tran ia10_3_1 find i(vxa10) at=2.558e-06
meas tran ib11_3_1 find i(vxb11) at=2.558e-06
meas tran ioff_3_1 find i(vxoff) at=2.558e-06
meas tran vs_3_2 find v(xs) at=2.618e-06
meas tran vi_3_2 find v(xin) at=2.618e-06
meas tran ia10_3_2 find i(vxa10) at=2.618e-06
meas tran ib11_3_2 find i(vxb11) at=2.618e-06
meas tran ioff_3_2 find i(vxoff) at=2.618e-06
meas tran vs_4_0 find v(xs) at=2.828e-06
meas tran vi_4_0 find v(xin) at=2.828e-06
meas tran ia10_4_0 find i(vxa10) at=2.828e-06
meas tran ib11_4_0 find i(vxb11) at=2.828e-06
meas tran ioff_4_0 find i(vxoff) at=2.828e-06
meas tran vs_4_1 find v(xs) at=2.888e-06
meas tran vi_4_1 find v(xin) at=2.888e-06
meas tran ia10_4_1 find i(vxa10) at=2.888e-06
meas tran ib11_4_1 find i(vxb11) at=2.888e-06
meas tran ioff_4_1 find i(vxoff) at=2.888e-06
meas tran vs_4_2 find v(xs) at=2.948e-06
meas tran vi_4_2 find v(xin) at=2.948e-06
meas tran ia10_4_2 find i(vxa10) at=2.948e-06
meas tran ib11_4_2 find i(vxb11) at=2.948e-06
meas tran ioff_4_2 find i(vxoff) at=2.948e-06
meas tran vs_5_0 find v(xs) at=3.158e-06
meas tran vi_5_0 find v(xin) at=3.158e-06
meas tran ia10_5_0 find i(vxa10) at=3.158e-06
meas tran ib11_5_0 find i(vxb11) at=3.158e-06
meas tran ioff_5_0 find i(vxoff) at=3.158e-06
meas tran vs_5_1 find v(xs) at=3.218e-06
meas tran vi_5_1 find v(xin) at=3.218e-06
meas tran ia10_5_1 find i(vxa10) at=3.218e-06
meas tran ib11_5_1 find i(vxb11) at=3.218e-06
meas tran ioff_5_1 find i(vxoff) at=3.218e-06
meas tran vs_5_2 find v(xs) at=3.278e-06
meas tran vi_5_2 find v(xin) at=3.278e-06
meas tran ia10_5_2 find i(vxa10) at=3.278e-06
meas tran ib11_5_2 find i(vxb11) at=3.278e-06
meas tran ioff_5_2 find i(vxoff) at=3.278e-06
let iunit = (ir_0 - ir_1)/((vr_1 - vr_0)/0.35)
let iunit_ua = iunit*1e6
echo "iunit_ua = $&iunit_ua"
let x_a10_0_0 = (vs_0_0 - 1.5)/0.35
let t_a10_0_0 = (ia10_0_0 - ioff_0_0)/iunit
let e_a10_0_0 = 100*abs(t_a10_0_0 - 0.125*x_a10_0_0)/0.125
let x_a10_0_1 = (vs_0_1 - 1.5)/0.35
let t_a10_0_1 = (ia10_0_1 - ioff_0_1)/iunit
let e_a10_0_1 = 100*abs(t_a10_0_1 - 0.125*x_a10_0_1)/0.125
let x_a10_0_2 = (vs_0_2 - 1.5)/0.35
let t_a10_0_2 = (ia10_0_2 - ioff_0_2)/iunit
let e_a10_0_2 = 100*abs(t_a10_0_2 - 0.125*x_a10_0_2)/0.125
let error_a10_0_0 = e_a10_0_0
let error_a10_0_1 = max(error_a10_0_0, e_a10_0_1)
let error_a10_0_2 = max(error_a10_0_1, e_a10_0_2)
let error_a10_0 = error_a10_0_2
let gain_a10_0 = 100*((t_a10_0_2 - t_a10_0_0)/(x_a10_0_2 - x_a10_0_0)/0.125 - 1)
let g_a10_0 = abs(gain_a10_0)
echo "gain_pct_a10_0 = $&gain_a10_0"
echo "error_pct_fs_a10_0 = $&error_a10_0"
let x_b11_0_0 = (vi_0_0 - 1.5)/0.35
let t_b11_0_0 = (ib11_0_0 - ioff_0_0)/iunit
let e_b11_0_0 = 100*abs(t_b11_0_0 - 0.125*x_b11_0_0)/0.125
let x_b11_0_1 = (vi_0_1 - 1.5)/0.35
let t_b11_0_1 = (ib11_0_1 - ioff_0_1)/iunit
let e_b11_0_1 = 100*abs(t_b11_0_1 - 0.125*x_b11_0_1)/0.125
let x_b11_0_2 = (vi_0_2 - 1.5)/0.35
let t_b11_0_2 = (ib11_0_2 - ioff_0_2)/iunit
let e_b11_0_2 = 100*abs(t_b11_0_2 - 0.125*x_b11_0_2)/0.125
let error_b11_0_0 = e_b11_0_0
let error_b11_0_1 = max(error_b11_0_0, e_b11_0_1)
let error_b11_0_2 = max(error_b11_0_1, e_b11_0_2)
let error_b11_0 = error_b11_0_2
let gain_b11_0 = 100*((t_b11_0_2 - t_b11_0_0)/(x_b11_0_2 - x_b11_0_0)/0.125 - 1)
let g_b11_0 = abs(gain_b11_0)
echo "gain_pct_b11_0 = $&gain_b11_0"
echo "error_pct_fs_b11_0 = $&error_b11_0"
let x_a10_1_0 = (vs_1_0 - 1.5)/0.35
let t_a10_1_0 = (ia10_1_0 - ioff_1_0)/iunit
let e_a10_1_0 = 100*abs(t_a10_1_0 - 1*x_a10_1_0)/1
let x_a10_1_1 = (vs_1_1 - 1.5)/0.35
let t_a10_1_1 = (ia10_1_1 - ioff_1_1)/iunit
let e_a10_1_1 = 100*abs(t_a10_1_1 - 1*x_a10_1_1)/1
let x_a10_1_2 = (vs_1_2 - 1.5)/0.35
let t_a10_1_2 = (ia10_1_2 - ioff_1_2)/iunit
let e_a10_1_2 = 100*abs(t_a10_1_2 - 1*x_a10_1_2)/1
let error_a10_1_0 = e_a10_1_0
let error_a10_1_1 = max(error_a10_1_0, e_a10_1_1)
let error_a10_1_2 = max(error_a10_1_1, e_a10_1_2)
let error_a10_1 = error_a10_1_2
let gain_a10_1 = 100*((t_a10_1_2 - t_a10_1_0)/(x_a10_1_2 - x_a10_1_0)/1 - 1)
let g_a10_1 = abs(gain_a10_1)
echo "gain_pct_a10_1 = $&gain_a10_1"
echo "error_pct_fs_a10_1 = $&error_a10_1"
let x_b11_1_0 = (vi_1_0 - 1.5)/0.35
let t_b11_1_0 = (ib11_1_0 - ioff_1_0)/iunit
let e_b11_1_0 = 100*abs(t_b11_1_0 - 1*x_b11_1_0)/1
let x_b11_1_1 = (vi_1_1 - 1.5)/0.35
let t_b11_1_1 = (ib11_1_1 - ioff_1_1)/iunit
let e_b11_1_1 = 100*abs(t_b11_1_1 - 1*x_b11_1_1)/1
let x_b11_1_2 = (vi_1_2 - 1.5)/0.35
let t_b11_1_2 = (ib11_1_2 - ioff_1_2)/iunit
let e_b11_1_2 = 100*abs(t_b11_1_2 - 1*x_b11_1_2)/1
let error_b11_1_0 = e_b11_1_0
let error_b11_1_1 = max(error_b11_1_0, e_b11_1_1)
let error_b11_1_2 = max(error_b11_1_1, e_b11_1_2)
let error_b11_1 = error_b11_1_2
let gain_b11_1 = 100*((t_b11_1_2 - t_b11_1_0)/(x_b11_1_2 - x_b11_1_0)/1 - 1)
let g_b11_1 = abs(gain_b11_1)
echo "gain_pct_b11_1 = $&gain_b11_1"
echo "error_pct_fs_b11_1 = $&error_b11_1"
let x_a10_2_0 = (vs_2_0 - 1.5)/0.35
let t_a10_2_0 = (ia10_2_0 - ioff_2_0)/iunit
let e_a10_2_0 = 100*abs(t_a10_2_0 - 2*x_a10_2_0)/2
let x_a10_2_1 = (vs_2_1 - 1.5)/0.35
let t_a10_2_1 = (ia10_2_1 - ioff_2_1)/iunit
let e_a10_2_1 = 100*abs(t_a10_2_1 - 2*x_a10_2_1)/2
let x_a10_2_2 = (vs_2_2 - 1.5)/0.35
let t_a10_2_2 = (ia10_2_2 - ioff_2_2)/iunit
let e_a10_2_2 = 100*abs(t_a10_2_2 - 2*x_a10_2_2)/2
let error_a10_2_0 = e_a10_2_0
let error_a10_2_1 = max(error_a10_2_0, e_a10_2_1)
let error_a10_2_2 = max(error_a10_2_1, e_a10_2_2)
let error_a10_2 = error_a10_2_2
let gain_a10_2 = 100*((t_a10_2_2 - t_a10_2_0)/(x_a10_2_2 - x_a10_2_0)/2 - 1)
let g_a10_2 = abs(gain_a10_2)
echo "gain_pct_a10_2 = $&gain_a10_2"
echo "error_pct_fs_a10_2 = $&error_a10_2"
let x_b11_2_0 = (vi_2_0 - 1.5)/0.35
let t_b11_2_0 = (ib11_2_0 - ioff_2_0)/iunit
let e_b11_2_0 = 100*abs(t_b11_2_0 - 4*x_b11_2_0)/4
let x_b11_2_1 = (vi_2_1 - 1.5)/0.35
let t_b11_2_1 = (ib11_2_1 - ioff_2_1)/iunit
let e_b11_2_1 = 100*abs(t_b11_2_1 - 4*x_b11_2_1)/4
let x_b11_2_2 = (vi_2_2 - 1.5)/0.35
let t_b11_2_2 = (ib11_2_2 - ioff_2_2)/iunit
let e_b11_2_2 = 100*abs(t_b11_2_2 - 4*x_b11_2_2)/4
let error_b11_2_0 = e_b11_2_0
let error_b11_2_1 = max(error_b11_2_0, e_b11_2_1)
let error_b11_2_2 = max(error_b11_2_1, e_b11_2_2)
let error_b11_2 = error_b11_2_2
let gain_b11_2 = 100*((t_b11_2_2 - t_b11_2_0)/(x_b11_2_2 - x_b11_2_0)/4 - 1)
let g_b11_2 = abs(gain_b11_2)
echo "gain_pct_b11_2 = $&gain_b11_2"
echo "error_pct_fs_b11_2 = $&error_b11_2"
let x_a10_3_0 = (vs_3_0 - 1.5)/0.35
let t_a10_3_0 = (ia10_3_0 - ioff_3_0)/iunit
let e_a10_3_0 = 100*abs(t_a10_3_0 - -0.125*x_a10_3_0)/0.125
let x_a10_3_1 = (vs_3_1 - 1.5)/0.35
let t_a10_3_1 = (ia10_3_1 - ioff_3_1)/iunit
let e_a10_3_1 = 100*abs(t_a10_3_1 - -0.125*x_a10_3_1)/0.125
let x_a10_3_2 = (vs_3_2 - 1.5)/0.35
let t_a10_3_2 = (ia10_3_2 - ioff_3_2)/iunit
let e_a10_3_2 = 100*abs(t_a10_3_2 - -0.125*x_a10_3_2)/0.125
let error_a10_3_0 = e_a10_3_0
let error_a10_3_1 = max(error_a10_3_0, e_a10_3_1)
let error_a10_3_2 = max(error_a10_3_1, e_a10_3_2)
let error_a10_3 = error_a10_3_2
let gain_a10_3 = 100*((t_a10_3_2 - t_a10_3_0)/(x_a10_3_2 - x_a10_3_0)/-0.125 - 1)
let g_a10_3 = abs(gain_a10_3)
echo "gain_pct_a10_3 = $&gain_a10_3"
echo "error_pct_fs_a10_3 = $&error_a10_3"
let x_b11_3_0 = (vi_3_0 - 1.5)/0.35
let t_b11_3_0 = (ib11_3_0 - ioff_3_0)/iunit
let e_b11_3_0 = 100*abs(t_b11_3_0 - -0.125*x_b11_3_0)/0.125
let x_b11_3_1 = (vi_3_1 - 1.5)/0.35
let t_b11_3_1 = (ib11_3_1 - ioff_3_1)/iunit
let e_b11_3_1 = 100*abs(t_b11_3_1 - -0.125*x_b11_3_1)/0.125
let x_b11_3_2 = (vi_3_2 - 1.5)/0.35
let t_b11_3_2 = (ib11_3_2 - ioff_3_2)/iunit
let e_b11_3_2 = 100*abs(t_b11_3_2 - -0.125*x_b11_3_2)/0.125
let error_b11_3_0 = e_b11_3_0
let error_b11_3_1 = max(error_b11_3_0, e_b11_3_1)
let error_b11_3_2 = max(error_b11_3_1, e_b11_3_2)
let error_b11_3 = error_b11_3_2
let gain_b11_3 = 100*((t_b11_3_2 - t_b11_3_0)/(x_b11_3_2 - x_b11_3_0)/-0.125 - 1)
let g_b11_3 = abs(gain_b11_3)
echo "gain_pct_b11_3 = $&gain_b11_3"
echo "error_pct_fs_b11_3 = $&error_b11_3"
let x_a10_4_0 = (vs_4_0 - 1.5)/0.35
let t_a10_4_0 = (ia10_4_0 - ioff_4_0)/iunit
let e_a10_4_0 = 100*abs(t_a10_4_0 - -1*x_a10_4_0)/1
let x_a10_4_1 = (vs_4_1 - 1.5)/0.35
let t_a10_4_1 = (ia10_4_1 - ioff_4_1)/iunit
let e_a10_4_1 = 100*abs(t_a10_4_1 - -1*x_a10_4_1)/1
let x_a10_4_2 = (vs_4_2 - 1.5)/0.35
let t_a10_4_2 = (ia10_4_2 - ioff_4_2)/iunit
let e_a10_4_2 = 100*abs(t_a10_4_2 - -1*x_a10_4_2)/1
let error_a10_4_0 = e_a10_4_0
let error_a10_4_1 = max(error_a10_4_0, e_a10_4_1)
let error_a10_4_2 = max(error_a10_4_1, e_a10_4_2)
let error_a10_4 = error_a10_4_2
let gain_a10_4 = 100*((t_a10_4_2 - t_a10_4_0)/(x_a10_4_2 - x_a10_4_0)/-1 - 1)
let g_a10_4 = abs(gain_a10_4)
echo "gain_pct_a10_4 = $&gain_a10_4"
echo "error_pct_fs_a10_4 = $&error_a10_4"
let x_b11_4_0 = (vi_4_0 - 1.5)/0.35
let t_b11_4_0 = (ib11_4_0 - ioff_4_0)/iunit
let e_b11_4_0 = 100*abs(t_b11_4_0 - -1*x_b11_4_0)/1
let x_b11_4_1 = (vi_4_1 - 1.5)/0.35
let t_b11_4_1 = (ib11_4_1 - ioff_4_1)/iunit
let e_b11_4_1 = 100*abs(t_b11_4_1 - -1*x_b11_4_1)/1
let x_b11_4_2 = (vi_4_2 - 1.5)/0.35
let t_b11_4_2 = (ib11_4_2 - ioff_4_2)/iunit
let e_b11_4_2 = 100*abs(t_b11_4_2 - -1*x_b11_4_2)/1
let error_b11_4_0 = e_b11_4_0
let error_b11_4_1 = max(error_b11_4_0, e_b11_4_1)
let error_b11_4_2 = max(error_b11_4_1, e_b11_4_2)
let error_b11_4 = error_b11_4_2
let gain_b11_4 = 100*((t_b11_4_2 - t_b11_4_0)/(x_b11_4_2 - x_b11_4_0)/-1 - 1)
let g_b11_4 = abs(gain_b11_4)
echo "gain_pct_b11_4 = $&gain_b11_4"
echo "error_pct_fs_b11_4 = $&error_b11_4"
let x_a10_5_0 = (vs_5_0 - 1.5)/0.35
let t_a10_5_0 = (ia10_5_0 - ioff_5_0)/iunit
let e_a10_5_0 = 100*abs(t_a10_5_0 - -2*x_a10_5_0)/2
let x_a10_5_1 = (vs_5_1 - 1.5)/0.35
let t_a10_5_1 = (ia10_5_1 - ioff_5_1)/iunit
let e_a10_5_1 = 100*abs(t_a10_5_1 - -2*x_a10_5_1)/2
let x_a10_5_2 = (vs_5_2 - 1.5)/0.35
let t_a10_5_2 = (ia10_5_2 - ioff_5_2)/iunit
let e_a10_5_2 = 100*abs(t_a10_5_2 - -2*x_a10_5_2)/2
let error_a10_5_0 = e_a10_5_0
let error_a10_5_1 = max(error_a10_5_0, e_a10_5_1)
let error_a10_5_2 = max(error_a10_5_1, e_a10_5_2)
let error_a10_5 = error_a10_5_2
let gain_a10_5 = 100*((t_a10_5_2 - t_a10_5_0)/(x_a10_5_2 - x_a10_5_0)/-2 - 1)
let g_a10_5 = abs(gain_a10_5)
echo "gain_pct_a10_5 = $&gain_a10_5"
echo "error_pct_fs_a10_5 = $&error_a10_5"
let x_b11_5_0 = (vi_5_0 - 1.5)/0.35
let t_b11_5_0 = (ib11_5_0 - ioff_5_0)/iunit
let e_b11_5_0 = 100*abs(t_b11_5_0 - -4*x_b11_5_0)/4
let x_b11_5_1 = (vi_5_1 - 1.5)/0.35
let t_b11_5_1 = (ib11_5_1 - ioff_5_1)/iunit
let e_b11_5_1 = 100*abs(t_b11_5_1 - -4*x_b11_5_1)/4
let x_b11_5_2 = (vi_5_2 - 1.5)/0.35
let t_b11_5_2 = (ib11_5_2 - ioff_5_2)/iunit
let e_b11_5_2 = 100*abs(t_b11_5_2 - -4*x_b11_5_2)/4
let error_b11_5_0 = e_b11_5_0
let error_b11_5_1 = max(error_b11_5_0, e_b11_5_1)
let error_b11_5_2 = max(error_b11_5_1, e_b11_5_2)
let error_b11_5 = error_b11_5_2
let gain_b11_5 = 100*((t_b11_5_2 - t_b11_5_0)/(x_b11_5_2 - x_b11_5_0)/-4 - 1)
let g_b11_5 = abs(gain_b11_5)
echo "gain_pct_b11_5 = $&gain_b11_5"
echo "error_pct_fs_b11_5 = $&error_b11_5"
let error_pct_fs_0 = error_a10_0
let error_pct_fs_1 = max(error_pct_fs_0, error_b11_0)
let error_pct_fs_2 = max(error_pct_fs_1, error_a10_1)
let error_pct_fs_3 = max(error_pct_fs_2, error_b11_1)
let error_pct_fs_4 = max(error_pct_fs_3, error_a10_2)
let error_pct_fs_5 = max(error_pct_fs_4, error_b11_2)
let error_pct_fs_6 = max(error_pct_fs_5, error_a10_3)
let error_pct_fs_7 = max(error_pct_fs_6, error_b11_3)
let error_pct_fs_8 = max(error_pct_fs_7, error_a10_4)
let error_pct_fs_9 = max(error_pct_fs_8, error_b11_4)
let error_pct_fs_10 = max(error_pct_fs_9, error_a10_5)
let error_pct_fs_11 = max(error_pct_fs_10, error_b11_5)
let error_pct_fs = error_pct_fs_11
echo "error_pct_fs = $&error_pct_fs"
let gain_pct_0 = g_a10_0
let gain_pct_1 = max(gain_pct_0, g_b11_0)
let gain_pct_2 = max(gain_pct_1, g_a10_1)
let gain_pct_3 = max(gain_pct_2, g_b11_1)
let gain_pct_4 = max(gain_pct_3, g_a10_2)
let gain_pct_5 = max(gain_pct_4, g_b11_2)
let gain_pct_6 = max(gain_pct_5, g_a10_3)
let gain_pct_7 = max(gain_pct_6, g_b11_3)
let gain_pct_8 = max(gain_pct_7, g_a10_4)
let gain_pct_9 = max(gain_pct_8, g_b11_4)
let gain_pct_10 = max(gain_pct_9, g_a10_5)
let gain_pct_11 = max(gain_pct_10, g_b11_5)
let gain_pct = gain_pct_11
echo "gain_pct = $&gain_pct"
.endc
.end
