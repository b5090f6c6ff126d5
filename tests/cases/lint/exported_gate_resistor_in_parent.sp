* A cell that brings its floating gate out as a port, and a parent that puts a resistor on it
.subckt fgport in1 in2 rstb r vdd d fg
X0 d fg vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XC1 in1 fg cap_cmim w=2.6u l=2.6u
XC2 in2 fg cap_cmim w=2.6u l=2.6u
X1 fg rstb r vdd sg13_hv_pmos w=0.3u l=10u
.ends fgport

.subckt fgparent in1 in2 rstb r vdd vss d
x1 in1 in2 rstb r vdd d g1 fgport
Rbias g1 vss 10g
.ends fgparent
