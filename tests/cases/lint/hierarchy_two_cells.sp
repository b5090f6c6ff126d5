* Two floating-gate cells in a parent
.subckt fgcell in1 in2 rstb r vdd out
X0 out fg vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XC1 in1 fg cap_cmim w=2.6u l=2.6u
XC2 in2 fg cap_cmim w=2.6u l=2.6u
X1 fg rstb r vdd sg13_hv_pmos w=0.3u l=10u
.ends fgcell

.subckt fgpair a b c rstb r vdd out1 out2
x1 a b rstb r vdd out1 fgcell
x2 b c rstb r vdd out2 fgcell
.ends fgpair
