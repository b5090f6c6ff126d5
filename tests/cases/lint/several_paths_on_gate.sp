* Every kind of element that conducts at DC, each on the floating gate, and an E source that only senses it
.subckt fgpaths in1 in2 rstb r vdd vss d
X0 d fg vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XC1 in1 fg cap_cmim w=2.6u l=2.6u
XC2 in2 fg cap_cmim w=2.6u l=2.6u
X1 fg rstb r vdd sg13_hv_pmos w=0.3u l=10u
D1 fg vss darea area=0.6
V1 fg n1 DC 0
I1 n2 fg 1f
L1 fg n3 1n
B1 fg n4 i=v(fg)*1p
E1 n5 vss fg vss 1
X2 n6 fg n7 pnpMPA
C9 fg vss 0.1f
.ends fgpaths
