* frcnn_bias, written by the hasmir generator; do not edit
.subckt frcnn_bias VDD VSS IUNIT VBI0 BW
XMB1 vbp vbp VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XRB1 vbp rb_1 VSS rppd w=0.5e-6 l=195.848e-6 b=0
XRB2 rb_1 rb_2 VSS rppd w=0.5e-6 l=195.848e-6 b=0
XRB3 rb_2 rb_3 VSS rppd w=0.5e-6 l=195.848e-6 b=0
XRB4 rb_3 rb_4 VSS rppd w=0.5e-6 l=195.848e-6 b=0
XRB5 rb_4 rb_5 VSS rppd w=0.5e-6 l=195.848e-6 b=0
XRB6 rb_5 rb_6 VSS rppd w=0.5e-6 l=195.848e-6 b=0
XRB7 rb_6 rb_7 VSS rppd w=0.5e-6 l=195.848e-6 b=0
XRB8 rb_7 VSS VSS rppd w=0.5e-6 l=195.848e-6 b=0
XMA0T a0_s vbp VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XMA01 a0_l ca a0_s VDD sg13_hv_pmos w=10u l=2u ng=1
XMA02 a0_r cb a0_s VDD sg13_hv_pmos w=10u l=2u ng=1
XMA03 a0_l a0_l VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMA04 a0_r a0_l VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMA05 vg0 a0_r VSS VSS sg13_hv_nmos w=16u l=4u ng=4
XMA06 vg0 vbp VDD VDD sg13_hv_pmos w=8u l=4u ng=2
XCA0 vg0 a0_r cap_cmim w=36.515e-6 l=36.515e-6
XMC1 ca vg0 VDD VDD sg13_hv_pmos w=4u l=8u ng=1
XMC2 cb vg0 VDD VDD sg13_hv_pmos w=4u l=8u ng=1
XQC1 ca ca VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQCN1 cc cc VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQCN2 cc cc VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQCN3 cc cc VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQCN4 cc cc VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQCN5 cc cc VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQCN6 cc cc VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQCN7 cc cc VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQCN8 cc cc VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRC11 cb rc1_1 VSS rppd w=0.5e-6 l=19.585e-6 b=0
XRC12 rc1_1 rc1_2 VSS rppd w=0.5e-6 l=19.585e-6 b=0
XRC13 rc1_2 cc VSS rppd w=0.5e-6 l=19.585e-6 b=0
XRC2A1 ca rc2a_1 VSS rppd w=0.5e-6 l=97.924e-6 b=0
XRC2A2 rc2a_1 rc2a_2 VSS rppd w=0.5e-6 l=97.924e-6 b=0
XRC2A3 rc2a_2 rc2a_3 VSS rppd w=0.5e-6 l=97.924e-6 b=0
XRC2A4 rc2a_3 rc2a_4 VSS rppd w=0.5e-6 l=97.924e-6 b=0
XRC2A5 rc2a_4 rc2a_5 VSS rppd w=0.5e-6 l=97.924e-6 b=0
XRC2A6 rc2a_5 rc2a_6 VSS rppd w=0.5e-6 l=97.924e-6 b=0
XRC2A7 rc2a_6 rc2a_7 VSS rppd w=0.5e-6 l=97.924e-6 b=0
XRC2A8 rc2a_7 VSS VSS rppd w=0.5e-6 l=97.924e-6 b=0
XRC2B1 cb rc2b_1 VSS rppd w=0.5e-6 l=97.924e-6 b=0
XRC2B2 rc2b_1 rc2b_2 VSS rppd w=0.5e-6 l=97.924e-6 b=0
XRC2B3 rc2b_2 rc2b_3 VSS rppd w=0.5e-6 l=97.924e-6 b=0
XRC2B4 rc2b_3 rc2b_4 VSS rppd w=0.5e-6 l=97.924e-6 b=0
XRC2B5 rc2b_4 rc2b_5 VSS rppd w=0.5e-6 l=97.924e-6 b=0
XRC2B6 rc2b_5 rc2b_6 VSS rppd w=0.5e-6 l=97.924e-6 b=0
XRC2B7 rc2b_6 rc2b_7 VSS rppd w=0.5e-6 l=97.924e-6 b=0
XRC2B8 rc2b_7 VSS VSS rppd w=0.5e-6 l=97.924e-6 b=0
XMS2 sk vg0 VDD VDD sg13_hv_pmos w=4u l=8u ng=1
XMS3 sk sk VSS VSS sg13_hv_nmos w=2u l=4u ng=1
XMS4 ss sk VSS VSS sg13_hv_nmos w=8u l=4u ng=4
XMS5 ss vbp VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XMS1 vg0 ss VSS VSS sg13_hv_nmos w=2u l=1u ng=1
XML1 vfs vg0 VDD VDD sg13_hv_pmos w=8u l=8u ng=2
XQL3 vrd ca VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRL31 vfs rl3_1 VSS rppd w=0.5e-6 l=33.000e-6 b=0
XRL32 rl3_1 rl3_2 VSS rppd w=0.5e-6 l=33.000e-6 b=0
XRL33 rl3_2 rl3_3 VSS rppd w=0.5e-6 l=33.000e-6 b=0
XRL34 rl3_3 VSS VSS rppd w=0.5e-6 l=33.000e-6 b=0
XRLS1 vfs rls_1 VSS rppd w=0.5e-6 l=19.213e-6 b=0
XRLS2 rls_1 vrd VSS rppd w=0.5e-6 l=19.213e-6 b=0
XMAXT ax_s vbp VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XMAX1 ax_l xt ax_s VDD sg13_hv_pmos w=10u l=2u ng=1
XMAX2 ax_r vfs ax_s VDD sg13_hv_pmos w=10u l=2u ng=1
XMAX3 ax_l ax_l VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMAX4 ax_r ax_l VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMAX5 x_g ax_r VSS VSS sg13_hv_nmos w=16u l=4u ng=4
XMAX6 x_g vbp VDD VDD sg13_hv_pmos w=8u l=4u ng=2
XCAX x_g ax_r cap_cmim w=18.257e-6 l=18.257e-6
XMXO xd x_g xt VSS sg13_hv_nmos w=10u l=2u ng=1
XRX1 xt rx_1 VSS rppd w=0.5e-6 l=57.041e-6 b=0
XRX2 rx_1 rx_2 VSS rppd w=0.5e-6 l=57.041e-6 b=0
XRX3 rx_2 rx_3 VSS rppd w=0.5e-6 l=57.041e-6 b=0
XRX4 rx_3 rx_4 VSS rppd w=0.5e-6 l=57.041e-6 b=0
XRX5 rx_4 rx_5 VSS rppd w=0.5e-6 l=57.041e-6 b=0
XRX6 rx_5 rx_6 VSS rppd w=0.5e-6 l=57.041e-6 b=0
XRX7 rx_6 rx_7 VSS rppd w=0.5e-6 l=57.041e-6 b=0
XRX8 rx_7 VSS VSS rppd w=0.5e-6 l=57.041e-6 b=0
XMADT ad_s vbp VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XMAD1 ad_l dt ad_s VDD sg13_hv_pmos w=10u l=2u ng=1
XMAD2 ad_r vrd ad_s VDD sg13_hv_pmos w=10u l=2u ng=1
XMAD3 ad_l ad_l VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMAD4 ad_r ad_l VSS VSS sg13_hv_nmos w=4u l=4u ng=1
XMAD5 d_g ad_r VSS VSS sg13_hv_nmos w=16u l=4u ng=4
XMAD6 d_g vbp VDD VDD sg13_hv_pmos w=8u l=4u ng=2
XCAD d_g ad_r cap_cmim w=18.257e-6 l=18.257e-6
XMDO dd d_g dt VSS sg13_hv_nmos w=10u l=2u ng=1
XRD1 dt rd_1 VSS rppd w=0.5e-6 l=51.274e-6 b=0
XRD2 rd_1 rd_2 VSS rppd w=0.5e-6 l=51.274e-6 b=0
XRD3 rd_2 rd_3 VSS rppd w=0.5e-6 l=51.274e-6 b=0
XRD4 rd_3 VSS VSS rppd w=0.5e-6 l=51.274e-6 b=0
XMX1 xd xd VDD VDD sg13_hv_pmos w=12u l=8u ng=6
XMX2 IUNIT xd VDD VDD sg13_hv_pmos w=12u l=8u ng=6
XMD1 dd dd VDD VDD sg13_hv_pmos w=12u l=8u ng=6
XMD2 VBI0 dd VDD VDD sg13_hv_pmos w=10u l=8u ng=5
XMD3 VBI0 VBI0 VSS VSS sg13_hv_nmos w=10u l=5u ng=1
XMW1 wn xd VDD VDD sg13_hv_pmos w=10u l=8u ng=5
XMW2 wn wn VSS VSS sg13_hv_nmos w=16u l=10u ng=8
XMW3 wp wn VSS VSS sg13_hv_nmos w=16u l=10u ng=8
XMW4 wp wp VDD VDD sg13_hv_pmos w=4u l=8u ng=1
XMW5 BW wp VDD VDD sg13_hv_pmos w=4u l=8u ng=1
XMW6 BW BW VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XQW1 wc wb we VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMW7 we BW VSS VSS sg13_hv_nmos w=6u l=20u ng=3
XMW8 wc wc VDD VDD sg13_hv_pmos w=10u l=1u ng=1
XMW9 wb wb VDD VDD sg13_hv_pmos w=1u l=10u ng=1
XMW10 BW wb VDD VDD sg13_hv_pmos w=1u l=10u ng=1
.ends frcnn_bias
