* cmim_array_u16_spiral, written by the hasmir generator; do not edit
.subckt cmim_array_u16_spiral TOP0 TOP1 TOP2 TOP3 BOT SUB
XCDUM1 BOT BOT cap_cmim w=6u l=6u
XCDUM2 BOT BOT cap_cmim w=6u l=6u
XCDUM3 BOT BOT cap_cmim w=6u l=6u
XCDUM4 BOT BOT cap_cmim w=6u l=6u
XCDUM5 BOT BOT cap_cmim w=6u l=6u
XCDUM6 BOT BOT cap_cmim w=6u l=6u
XCDUM7 BOT BOT cap_cmim w=6u l=6u
XC3_1 TOP3 BOT cap_cmim w=6u l=6u
XC3_2 TOP3 BOT cap_cmim w=6u l=6u
XC3_3 TOP3 BOT cap_cmim w=6u l=6u
XC3_4 TOP3 BOT cap_cmim w=6u l=6u
XCDUM8 BOT BOT cap_cmim w=6u l=6u
XCDUM9 BOT BOT cap_cmim w=6u l=6u
XC2_1 TOP2 BOT cap_cmim w=6u l=6u
XC0_1 TOP0 BOT cap_cmim w=6u l=6u
XC1_1 TOP1 BOT cap_cmim w=6u l=6u
XC2_2 TOP2 BOT cap_cmim w=6u l=6u
XCDUM10 BOT BOT cap_cmim w=6u l=6u
XCDUM11 BOT BOT cap_cmim w=6u l=6u
XC2_3 TOP2 BOT cap_cmim w=6u l=6u
XC1_2 TOP1 BOT cap_cmim w=6u l=6u
XC0_2 TOP0 BOT cap_cmim w=6u l=6u
XC2_4 TOP2 BOT cap_cmim w=6u l=6u
XCDUM12 BOT BOT cap_cmim w=6u l=6u
XCDUM13 BOT BOT cap_cmim w=6u l=6u
XC3_5 TOP3 BOT cap_cmim w=6u l=6u
XC3_6 TOP3 BOT cap_cmim w=6u l=6u
XC3_7 TOP3 BOT cap_cmim w=6u l=6u
XC3_8 TOP3 BOT cap_cmim w=6u l=6u
XCDUM14 BOT BOT cap_cmim w=6u l=6u
XCDUM15 BOT BOT cap_cmim w=6u l=6u
XCDUM16 BOT BOT cap_cmim w=6u l=6u
XCDUM17 BOT BOT cap_cmim w=6u l=6u
XCDUM18 BOT BOT cap_cmim w=6u l=6u
XCDUM19 BOT BOT cap_cmim w=6u l=6u
XCDUM20 BOT BOT cap_cmim w=6u l=6u
.ends cmim_array_u16_spiral
