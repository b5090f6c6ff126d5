* Gate whose switch sits on a piece joined by 1.001 kOhm, just above the wire limit
.subckt fgwire in1 in2 rstb r vdd d
X0 d fg vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XC1 in1 fg cap_cmim w=2.6u l=2.6u
XC2 in2 fg cap_cmim w=2.6u l=2.6u
X1 fg.n1 rstb r vdd sg13_hv_pmos w=0.3u l=10u
R1 fg fg.n1 1.001k
.ends fgwire
