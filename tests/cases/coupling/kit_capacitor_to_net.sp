* coupling case: a drawn MIM capacitor from the gate to RSTB, which has no value to sum
.subckt fgcell VDD D R RSTB IN1
XM0 D fg VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XM1 fg RSTB R VDD sg13_hv_pmos w=0.3u l=10u ng=1
XC0 fg IN1 cap_cmim w=2.53u l=2.53u
XC1 fg RSTB cap_cmim w=2.53u l=2.53u
.ends fgcell
