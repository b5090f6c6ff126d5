* A netlister's message left in the file, whose first letter reads as a diode
.subckt fgcell in1 in2 rstb r vdd d
X0 d fg vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XC1 in1 fg cap_cmim w=2.6u l=2.6u
XC2 in2 fg cap_cmim w=2.6u l=2.6u
X1 fg rstb r vdd sg13_hv_pmos w=0.3u l=10u
Done writing netlist for fgcell
.ends fgcell
