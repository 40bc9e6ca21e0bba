* frcnn_cell, written by the hasmir generator; do not edit
.subckt frcnn_cell VDD VSS VPD VMID VCLH VCLL X XIN LOAD U YP YN UP UN YP_NW YP_N YP_NE YP_W YP_E YP_SW YP_S YP_SE YN_NW YN_N YN_NE YN_W YN_E YN_SW YN_S YN_SE UP_NW UP_N UP_NE UP_W UP_E UP_SW UP_S UP_SE UN_NW UN_N UN_NE UN_W UN_E UN_SW UN_S UN_SE ZP ZN BW_A00 BW_A01 BW_A02 BW_A10 BW_A11 BW_A12 BW_A20 BW_A21 BW_A22 BW_B00 BW_B01 BW_B02 BW_B10 BW_B11 BW_B12 BW_B20 BW_B21 BW_B22 BW_Z SG_A00 SG_A01 SG_A02 SG_A10 SG_A11 SG_A12 SG_A20 SG_A21 SG_A22 SG_B00 SG_B01 SG_B02 SG_B10 SG_B11 SG_B12 SG_B20 SG_B21 SG_B22 SG_Z VBI0 VCN VCP VCM VBCL VBL
XRX1 X rx1 VSS rppd w=0.5e-6 l=57.041e-6 b=0
XRX2 rx1 rx2 VSS rppd w=0.5e-6 l=57.041e-6 b=0
XRX3 rx2 rx3 VSS rppd w=0.5e-6 l=57.041e-6 b=0
XRX4 rx3 rx4 VSS rppd w=0.5e-6 l=57.041e-6 b=0
XRX5 rx4 rx5 VSS rppd w=0.5e-6 l=57.041e-6 b=0
XRX6 rx5 rx6 VSS rppd w=0.5e-6 l=57.041e-6 b=0
XRX7 rx6 rx7 VSS rppd w=0.5e-6 l=57.041e-6 b=0
XRX8 rx7 VMID VSS rppd w=0.5e-6 l=57.041e-6 b=0
XCX X VSS cap_cmim w=6.831e-6 l=6.831e-6
XMLN X LOAD XIN VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMLP X loadb XIN VDD sg13_hv_pmos w=2u l=0.45u ng=1
XMIN loadb LOAD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
XMIP loadb LOAD VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1
XQU1A cu1 X eu VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQU2A cu2 VCLH eu VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMU1 eu VBCL VSS VSS sg13_hv_nmos w=30u l=1u ng=30
XRU3 VPD pu VSS rppd w=0.5e-6 l=8.813e-6 b=0
XRU1 pu cu1 VSS rppd w=0.5e-6 l=39.170e-6 b=0
XRU2 pu cu2 VSS rppd w=0.5e-6 l=39.170e-6 b=0
XQU5 X cu2 su VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQU6 pu cu1 su VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMU5 su VBCL VSS VSS sg13_hv_nmos w=14u l=1u ng=14
XML1 cl1 X el VSS sg13_hv_nmos w=20u l=0.5u ng=4
XML2 cl2 VCLL el VSS sg13_hv_nmos w=20u l=0.5u ng=4
XML0 el VBCL VSS VSS sg13_hv_nmos w=30u l=1u ng=30
XRL1 VPD cl1 VSS rppd w=0.5e-6 l=19.585e-6 b=0
XRL2 VPD cl2 VSS rppd w=0.5e-6 l=19.585e-6 b=0
XQL1 dl1 cl1 sl1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQL2 dl2 cl2 sl2 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRL5 sl1 sl VSS rppd w=0.5e-6 l=5.875e-6 b=0
XRL6 sl2 sl VSS rppd w=0.5e-6 l=5.875e-6 b=0
XML3 sl VBCL VSS VSS sg13_hv_nmos w=20u l=1u ng=20
XRL3 VBL dl1 VSS rppd w=0.5e-6 l=29.377e-6 b=0
XRL4 VBL dl2 VSS rppd w=0.5e-6 l=29.377e-6 b=0
XQL7 VPD dl2 X VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQPYIA YN X py_ein VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQPYRA YP VMID py_eref VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQPYIB YN X py_ein VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQPYRB YP VMID py_eref VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQPYDN VPD VPD YN VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQPYDP VPD VPD YP VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMPYTI1 py_ein VBI0 VSS VSS sg13_hv_nmos w=10u l=5u ng=1
XMPYTI2 py_ein VBI0 VSS VSS sg13_hv_nmos w=10u l=5u ng=1
XMPYTR1 py_eref VBI0 VSS VSS sg13_hv_nmos w=10u l=5u ng=1
XMPYTR2 py_eref VBI0 VSS VSS sg13_hv_nmos w=10u l=5u ng=1
XRPYD1 py_ein py_rd1 VSS rppd w=0.5e-6 l=51.274e-6 b=0
XRPYD2 py_rd1 py_rd2 VSS rppd w=0.5e-6 l=51.274e-6 b=0
XRPYD3 py_rd2 py_rd3 VSS rppd w=0.5e-6 l=51.274e-6 b=0
XRPYD4 py_rd3 py_eref VSS rppd w=0.5e-6 l=51.274e-6 b=0
XQPUIA UN U pu_ein VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQPURA UP VMID pu_eref VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQPUIB UN U pu_ein VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQPURB UP VMID pu_eref VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQPUDN VPD VPD UN VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQPUDP VPD VPD UP VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMPUTI1 pu_ein VBI0 VSS VSS sg13_hv_nmos w=10u l=5u ng=1
XMPUTI2 pu_ein VBI0 VSS VSS sg13_hv_nmos w=10u l=5u ng=1
XMPUTR1 pu_eref VBI0 VSS VSS sg13_hv_nmos w=10u l=5u ng=1
XMPUTR2 pu_eref VBI0 VSS VSS sg13_hv_nmos w=10u l=5u ng=1
XRPUD1 pu_ein pu_rd1 VSS rppd w=0.5e-6 l=51.274e-6 b=0
XRPUD2 pu_rd1 pu_rd2 VSS rppd w=0.5e-6 l=51.274e-6 b=0
XRPUD3 pu_rd2 pu_rd3 VSS rppd w=0.5e-6 l=51.274e-6 b=0
XRPUD4 pu_rd3 pu_eref VSS rppd w=0.5e-6 l=51.274e-6 b=0
XQA00P wa00_cp YP_NW wa00_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA00N wa00_cn YN_NW wa00_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMA00T1 wa00_e BW_A00 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMA00T2 wa00_e BW_A00 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMA00S1 wa00_cn SG_A00 SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA00S2 wa00_cp SG_A00 SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA00S3 wa00_cn wa00_sgb SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA00S4 wa00_cp wa00_sgb SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA00I1 wa00_sgb SG_A00 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMA00I2 wa00_sgb SG_A00 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XQA01P wa01_cp YP_N wa01_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA01N wa01_cn YN_N wa01_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMA01T1 wa01_e BW_A01 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMA01T2 wa01_e BW_A01 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMA01S1 wa01_cn SG_A01 SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA01S2 wa01_cp SG_A01 SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA01S3 wa01_cn wa01_sgb SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA01S4 wa01_cp wa01_sgb SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA01I1 wa01_sgb SG_A01 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMA01I2 wa01_sgb SG_A01 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XQA02P wa02_cp YP_NE wa02_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA02N wa02_cn YN_NE wa02_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMA02T1 wa02_e BW_A02 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMA02T2 wa02_e BW_A02 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMA02S1 wa02_cn SG_A02 SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA02S2 wa02_cp SG_A02 SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA02S3 wa02_cn wa02_sgb SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA02S4 wa02_cp wa02_sgb SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA02I1 wa02_sgb SG_A02 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMA02I2 wa02_sgb SG_A02 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XQA10P wa10_cp YP_W wa10_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA10N wa10_cn YN_W wa10_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMA10T1 wa10_e BW_A10 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMA10T2 wa10_e BW_A10 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMA10S1 wa10_cn SG_A10 SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA10S2 wa10_cp SG_A10 SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA10S3 wa10_cn wa10_sgb SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA10S4 wa10_cp wa10_sgb SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA10I1 wa10_sgb SG_A10 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMA10I2 wa10_sgb SG_A10 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XQA11P wa11_cp YP wa11_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA11N wa11_cn YN wa11_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMA11T1 wa11_e BW_A11 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMA11T2 wa11_e BW_A11 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMA11T3 wa11_e BW_A11 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMA11T4 wa11_e BW_A11 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMA11S1 wa11_cn SG_A11 SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA11S2 wa11_cp SG_A11 SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA11S3 wa11_cn wa11_sgb SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA11S4 wa11_cp wa11_sgb SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA11I1 wa11_sgb SG_A11 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMA11I2 wa11_sgb SG_A11 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XQA12P wa12_cp YP_E wa12_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA12N wa12_cn YN_E wa12_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMA12T1 wa12_e BW_A12 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMA12T2 wa12_e BW_A12 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMA12S1 wa12_cn SG_A12 SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA12S2 wa12_cp SG_A12 SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA12S3 wa12_cn wa12_sgb SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA12S4 wa12_cp wa12_sgb SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA12I1 wa12_sgb SG_A12 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMA12I2 wa12_sgb SG_A12 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XQA20P wa20_cp YP_SW wa20_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA20N wa20_cn YN_SW wa20_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMA20T1 wa20_e BW_A20 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMA20T2 wa20_e BW_A20 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMA20S1 wa20_cn SG_A20 SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA20S2 wa20_cp SG_A20 SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA20S3 wa20_cn wa20_sgb SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA20S4 wa20_cp wa20_sgb SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA20I1 wa20_sgb SG_A20 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMA20I2 wa20_sgb SG_A20 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XQA21P wa21_cp YP_S wa21_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA21N wa21_cn YN_S wa21_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMA21T1 wa21_e BW_A21 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMA21T2 wa21_e BW_A21 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMA21S1 wa21_cn SG_A21 SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA21S2 wa21_cp SG_A21 SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA21S3 wa21_cn wa21_sgb SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA21S4 wa21_cp wa21_sgb SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA21I1 wa21_sgb SG_A21 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMA21I2 wa21_sgb SG_A21 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XQA22P wa22_cp YP_SE wa22_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA22N wa22_cn YN_SE wa22_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMA22T1 wa22_e BW_A22 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMA22T2 wa22_e BW_A22 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMA22S1 wa22_cn SG_A22 SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA22S2 wa22_cp SG_A22 SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA22S3 wa22_cn wa22_sgb SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA22S4 wa22_cp wa22_sgb SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMA22I1 wa22_sgb SG_A22 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMA22I2 wa22_sgb SG_A22 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XQB00P wb00_cp UP_NW wb00_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB00N wb00_cn UN_NW wb00_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMB00T1 wb00_e BW_B00 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMB00T2 wb00_e BW_B00 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMB00S1 wb00_cn SG_B00 SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB00S2 wb00_cp SG_B00 SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB00S3 wb00_cn wb00_sgb SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB00S4 wb00_cp wb00_sgb SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB00I1 wb00_sgb SG_B00 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMB00I2 wb00_sgb SG_B00 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XQB01P wb01_cp UP_N wb01_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB01N wb01_cn UN_N wb01_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMB01T1 wb01_e BW_B01 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMB01T2 wb01_e BW_B01 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMB01S1 wb01_cn SG_B01 SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB01S2 wb01_cp SG_B01 SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB01S3 wb01_cn wb01_sgb SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB01S4 wb01_cp wb01_sgb SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB01I1 wb01_sgb SG_B01 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMB01I2 wb01_sgb SG_B01 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XQB02P wb02_cp UP_NE wb02_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB02N wb02_cn UN_NE wb02_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMB02T1 wb02_e BW_B02 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMB02T2 wb02_e BW_B02 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMB02S1 wb02_cn SG_B02 SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB02S2 wb02_cp SG_B02 SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB02S3 wb02_cn wb02_sgb SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB02S4 wb02_cp wb02_sgb SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB02I1 wb02_sgb SG_B02 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMB02I2 wb02_sgb SG_B02 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XQB10P wb10_cp UP_W wb10_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB10N wb10_cn UN_W wb10_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMB10T1 wb10_e BW_B10 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMB10T2 wb10_e BW_B10 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMB10S1 wb10_cn SG_B10 SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB10S2 wb10_cp SG_B10 SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB10S3 wb10_cn wb10_sgb SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB10S4 wb10_cp wb10_sgb SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB10I1 wb10_sgb SG_B10 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMB10I2 wb10_sgb SG_B10 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XQB11P wb11_cp UP wb11_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB11N wb11_cn UN wb11_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMB11T1 wb11_e BW_B11 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMB11T2 wb11_e BW_B11 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMB11T3 wb11_e BW_B11 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMB11T4 wb11_e BW_B11 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMB11S1 wb11_cn SG_B11 SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB11S2 wb11_cp SG_B11 SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB11S3 wb11_cn wb11_sgb SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB11S4 wb11_cp wb11_sgb SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB11I1 wb11_sgb SG_B11 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMB11I2 wb11_sgb SG_B11 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XQB12P wb12_cp UP_E wb12_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB12N wb12_cn UN_E wb12_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMB12T1 wb12_e BW_B12 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMB12T2 wb12_e BW_B12 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMB12S1 wb12_cn SG_B12 SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB12S2 wb12_cp SG_B12 SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB12S3 wb12_cn wb12_sgb SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB12S4 wb12_cp wb12_sgb SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB12I1 wb12_sgb SG_B12 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMB12I2 wb12_sgb SG_B12 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XQB20P wb20_cp UP_SW wb20_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB20N wb20_cn UN_SW wb20_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMB20T1 wb20_e BW_B20 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMB20T2 wb20_e BW_B20 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMB20S1 wb20_cn SG_B20 SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB20S2 wb20_cp SG_B20 SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB20S3 wb20_cn wb20_sgb SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB20S4 wb20_cp wb20_sgb SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB20I1 wb20_sgb SG_B20 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMB20I2 wb20_sgb SG_B20 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XQB21P wb21_cp UP_S wb21_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB21N wb21_cn UN_S wb21_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMB21T1 wb21_e BW_B21 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMB21T2 wb21_e BW_B21 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMB21S1 wb21_cn SG_B21 SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB21S2 wb21_cp SG_B21 SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB21S3 wb21_cn wb21_sgb SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB21S4 wb21_cp wb21_sgb SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB21I1 wb21_sgb SG_B21 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMB21I2 wb21_sgb SG_B21 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XQB22P wb22_cp UP_SE wb22_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB22N wb22_cn UN_SE wb22_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMB22T1 wb22_e BW_B22 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMB22T2 wb22_e BW_B22 VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMB22S1 wb22_cn SG_B22 SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB22S2 wb22_cp SG_B22 SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB22S3 wb22_cn wb22_sgb SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB22S4 wb22_cp wb22_sgb SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMB22I1 wb22_sgb SG_B22 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMB22I2 wb22_sgb SG_B22 VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XQZP wz_cp ZP wz_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQZN wz_cn ZN wz_e VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMZT1 wz_e BW_Z VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMZT2 wz_e BW_Z VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMZT3 wz_e BW_Z VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMZT4 wz_e BW_Z VSS VSS sg13_hv_nmos w=2u l=20u ng=1
XMZS1 wz_cn SG_Z SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMZS2 wz_cp SG_Z SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMZS3 wz_cn wz_sgb SN VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMZS4 wz_cp wz_sgb SP VSS sg13_hv_nmos w=4u l=0.45u ng=2
XMZI1 wz_sgb SG_Z VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMZI2 wz_sgb SG_Z VDD VDD sg13_hv_pmos w=4u l=0.45u ng=1
XMCP sp_up VCN SP VSS sg13_hv_nmos w=32u l=1u ng=1
XMPP1 sp_p1 sp_up VDD VDD sg13_hv_pmos w=48u l=1u ng=1
XMPP3 sp_up VCP sp_p1 VDD sg13_hv_pmos w=16u l=1u ng=1
XMPP2 sp_p2 sp_up VDD VDD sg13_hv_pmos w=48u l=1u ng=1
XMPP4 nm_in VCP sp_p2 VDD sg13_hv_pmos w=16u l=1u ng=1
XMCN sn_up VCN SN VSS sg13_hv_nmos w=32u l=1u ng=1
XMPN1 sn_p1 sn_up VDD VDD sg13_hv_pmos w=48u l=1u ng=1
XMPN3 sn_up VCP sn_p1 VDD sg13_hv_pmos w=16u l=1u ng=1
XMPN2 sn_p2 sn_up VDD VDD sg13_hv_pmos w=48u l=1u ng=1
XMPN4 X VCP sn_p2 VDD sg13_hv_pmos w=16u l=1u ng=1
XMNM1 nm_1 nm_in VSS VSS sg13_hv_nmos w=24u l=1u ng=1
XMNM3 nm_in VCM nm_1 VSS sg13_hv_nmos w=16u l=2u ng=1
XMNM2 nm_2 nm_in VSS VSS sg13_hv_nmos w=24u l=1u ng=1
XMNM4 X VCM nm_2 VSS sg13_hv_nmos w=16u l=2u ng=1
XMKP SP VBI0 VSS VSS sg13_hv_nmos w=10u l=5u ng=1
XMKN SN VBI0 VSS VSS sg13_hv_nmos w=10u l=5u ng=1
.ends frcnn_cell
