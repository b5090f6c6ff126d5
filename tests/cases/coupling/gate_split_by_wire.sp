* coupling case: an RC-extracted gate in two pieces joined by a wire resistor, 10 aF to RSTB on each
.subckt fgcell VDD D R RSTB IN1
XM0 D fg VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XM1 fg.n1 RSTB R VDD sg13_hv_pmos w=0.3u l=10u ng=1
XC0 fg IN1 cap_cmim w=2.53u l=2.53u
Rw1 fg fg.n1 12.5
Cw1 fg RSTB 1e-17
Cw2 fg.n1 RSTB 1e-17
.ends fgcell
