* Floating gate reset to VDD, as in the zero-charge reset, with a resistor to VSS. The switch's
* channel to a rail reads as a drive, so the node is not taken for a floating gate.
.subckt fgzero in1 in2 rstb vdd vss d
X0 d fg vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XC1 in1 fg cap_cmim w=2.6u l=2.6u
XC2 in2 fg cap_cmim w=2.6u l=2.6u
X1 fg rstb vdd vdd sg13_hv_pmos w=0.3u l=10u
R1 fg vss 1g
.ends fgzero
