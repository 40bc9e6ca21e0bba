* sign_switch, written by the hasmir generator; do not edit
.subckt sign_switch CA CB SP SN SG SGB VSS
XMA1 SP SG CA VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMC1 SN SGB CA VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMB1 SN SG CB VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMD1 SP SGB CB VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMD2 SP SGB CB VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMB2 SN SG CB VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMC2 SN SGB CA VSS sg13_hv_nmos w=2u l=0.45u ng=1
XMA2 SP SG CA VSS sg13_hv_nmos w=2u l=0.45u ng=1
.ends sign_switch
