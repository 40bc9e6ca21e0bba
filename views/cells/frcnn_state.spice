* frcnn_state, written by the hasmir generator; do not edit
.subckt frcnn_state X VMID VCLH VCLL XIN LOAD VBCL VBL VPU VPL VDD VSS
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
XRU3 VPU pu VSS rppd w=0.5e-6 l=8.813e-6 b=0
XRU1 pu cu1 VSS rppd w=0.5e-6 l=39.170e-6 b=0
XRU2 pu cu2 VSS rppd w=0.5e-6 l=39.170e-6 b=0
XQU5 X cu2 su VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQU6 pu cu1 su VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMU5 su VBCL VSS VSS sg13_hv_nmos w=14u l=1u ng=14
XML1 cl1 X el VSS sg13_hv_nmos w=20u l=0.5u ng=4
XML2 cl2 VCLL el VSS sg13_hv_nmos w=20u l=0.5u ng=4
XML0 el VBCL VSS VSS sg13_hv_nmos w=30u l=1u ng=30
XRL1 VPL cl1 VSS rppd w=0.5e-6 l=19.585e-6 b=0
XRL2 VPL cl2 VSS rppd w=0.5e-6 l=19.585e-6 b=0
XQL1 dl1 cl1 sl1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQL2 dl2 cl2 sl2 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRL5 sl1 sl VSS rppd w=0.5e-6 l=5.875e-6 b=0
XRL6 sl2 sl VSS rppd w=0.5e-6 l=5.875e-6 b=0
XML3 sl VBCL VSS VSS sg13_hv_nmos w=20u l=1u ng=20
XRL3 VBL dl1 VSS rppd w=0.5e-6 l=29.377e-6 b=0
XRL4 VBL dl2 VSS rppd w=0.5e-6 l=29.377e-6 b=0
XQL7 VPL dl2 X VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends frcnn_state
