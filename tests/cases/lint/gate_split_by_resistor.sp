* Floating gate split by a 10 kOhm resistor, above the wire limit, with the MOS gate on one piece
* and the capacitors and switch on the other. Neither piece is a floating gate alone, so the
* resistor from the MOS gate's piece to VSS is not seen.
.subckt fgsplit in1 in2 rstb r vdd vss d
X0 d fg vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XC1 in1 fg.n1 cap_cmim w=2.6u l=2.6u
XC2 in2 fg.n1 cap_cmim w=2.6u l=2.6u
X1 fg.n1 rstb r vdd sg13_hv_pmos w=0.3u l=10u
R1 fg fg.n1 10k
R2 fg vss 1g
.ends fgsplit
