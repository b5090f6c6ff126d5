* coupling case: a floating gate with two wiring capacitors to RSTB, 30 aF and 20 aF, and one to D
.subckt fgcell VDD D R RSTB IN1
XM0 D fg VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XM1 fg RSTB R VDD sg13_hv_pmos w=0.3u l=10u ng=1
XC0 fg IN1 cap_cmim w=2.53u l=2.53u
Cw1 fg RSTB 3e-17
Cw2 RSTB fg 2e-17
Cw3 fg D 1e-16
Cw4 D RSTB 5e-17
.ends fgcell
