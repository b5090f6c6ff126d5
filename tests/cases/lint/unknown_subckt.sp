* Resistor subckt that neither this file nor the kit defines
.subckt fgleak in1 rstb r vdd vss d
X0 d fg vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XC1 in1 fg cap_cmim w=2.6u l=2.6u
X1 fg rstb r vdd sg13_hv_pmos w=0.3u l=10u
X2 fg vss leakres r=1g
.ends fgleak
