* Floating gates on each plate of cap_rfcmim. The kit's model joins MINUS to bn through 1 GOhm,
* so the gate on PLUS is clean and the gate on MINUS has a DC path to the substrate.
.subckt fgrf in1 in2 rstb r1 r2 vdd sub d1 d2
X0 d1 ga vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XC1 ga in1 sub cap_rfcmim w=7u l=7u
X1 ga rstb r1 vdd sg13_hv_pmos w=0.3u l=10u
X2 d2 gb vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XC2 in2 gb sub cap_rfcmim w=7u l=7u
X3 gb rstb r2 vdd sg13_hv_pmos w=0.3u l=10u
.ends fgrf
