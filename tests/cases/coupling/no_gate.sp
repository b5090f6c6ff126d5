* coupling case: a mirror with no floating gate
.subckt mirror VDD A B
XM0 A A VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XM1 B A VDD VDD sg13_hv_pmos w=4u l=4u ng=1
C1 A B 1e-17
.ends mirror
