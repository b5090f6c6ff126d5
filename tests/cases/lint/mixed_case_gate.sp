* Clean floating gate spelt FG on some cards and fg on others
.subckt fgcase IN1 IN2 RSTB R VDD D
X0 D FG VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XC1 IN1 fg cap_cmim w=2.6u l=2.6u
XC2 in2 FG cap_cmim w=2.6u l=2.6u
X1 fg rstb r vdd sg13_hv_pmos w=0.3u l=10u
.ends fgcase
