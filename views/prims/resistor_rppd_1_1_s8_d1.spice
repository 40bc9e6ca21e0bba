* resistor_rppd_1_1_s8_d1, written by the hasmir generator; do not edit
.subckt resistor_rppd_1_1_s8_d1 R0A R0B R1A R1B SUB
XR0_1 R0A r0_1 SUB rppd w=0.5u l=45.6u b=0
XR0_2 r0_1 r0_2 SUB rppd w=0.5u l=45.6u b=0
XR0_3 r0_2 r0_3 SUB rppd w=0.5u l=45.6u b=0
XR0_4 r0_3 R0B SUB rppd w=0.5u l=45.6u b=0
XR1_1 R1A r1_1 SUB rppd w=0.5u l=45.6u b=0
XR1_2 r1_1 r1_2 SUB rppd w=0.5u l=45.6u b=0
XR1_3 r1_2 r1_3 SUB rppd w=0.5u l=45.6u b=0
XR1_4 r1_3 R1B SUB rppd w=0.5u l=45.6u b=0
XRDUM1 SUB SUB SUB rppd w=0.5u l=45.6u b=0
XRDUM2 SUB SUB SUB rppd w=0.5u l=45.6u b=0
.ends resistor_rppd_1_1_s8_d1
