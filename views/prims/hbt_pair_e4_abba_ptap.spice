* hbt_pair_e4_abba_ptap, written by the hasmir generator; do not edit
.subckt hbt_pair_e4_abba_ptap CA CB BA BB EA EB SUB
XQA1 CA BA EA SUB npn13G2 Nx=1 le=0.9u we=0.07u
XQB1 CB BB EB SUB npn13G2 Nx=1 le=0.9u we=0.07u
XQB2 CB BB EB SUB npn13G2 Nx=1 le=0.9u we=0.07u
XQA2 CA BA EA SUB npn13G2 Nx=1 le=0.9u we=0.07u
.ends hbt_pair_e4_abba_ptap
