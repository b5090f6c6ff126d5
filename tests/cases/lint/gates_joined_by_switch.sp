* Two floating gates joined only by a switch between them, with no reset path to a driven node
.subckt fgjoined in1 in2 in3 rstb vdd da db
X0 da ga vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XC1 in1 ga cap_cmim w=2.6u l=2.6u
XC2 in2 ga cap_cmim w=2.6u l=2.6u
X1 ga rstb gb vdd sg13_hv_pmos w=0.3u l=10u
X2 db gb vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XC3 in2 gb cap_cmim w=2.6u l=2.6u
XC4 in3 gb cap_cmim w=2.6u l=2.6u
.ends fgjoined
