* mirror_hvn_1_2_2_cc_d1, written by the hasmir generator; do not edit
.subckt mirror_hvn_1_2_2_cc_d1 D0 D1 D2 G S B
XMDUM1 S S S B sg13_hv_nmos w=2u l=2u ng=1
XM2_1 D2 G S B sg13_hv_nmos w=2u l=2u ng=1
XM1_1 D1 G S B sg13_hv_nmos w=2u l=2u ng=1
XM0_1 D0 G S B sg13_hv_nmos w=2u l=2u ng=1
XM1_2 D1 G S B sg13_hv_nmos w=2u l=2u ng=1
XM2_2 D2 G S B sg13_hv_nmos w=2u l=2u ng=1
XMDUM2 S S S B sg13_hv_nmos w=2u l=2u ng=1
.ends mirror_hvn_1_2_2_cc_d1
