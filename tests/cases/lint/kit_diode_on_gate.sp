* Antenna diode of the kit from the floating gate to the substrate
.subckt fgdiode in1 in2 rstb r vdd vss d
X0 d fg vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XC1 in1 fg cap_cmim w=2.6u l=2.6u
XC2 in2 fg cap_cmim w=2.6u l=2.6u
X1 fg rstb r vdd sg13_hv_pmos w=0.3u l=10u
XD1 vss fg dantenna l=0.78u w=0.78u
.ends fgdiode
