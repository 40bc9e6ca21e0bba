* ring_ptap_10x10, written by the hasmir generator; do not edit
.subckt ring_ptap_10x10 RING
.ends ring_ptap_10x10
