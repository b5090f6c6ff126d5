* Gate on an unnamed net with capacitors only, no reset switch
.subckt noswitch in1 in2 vdd d
X0 d n7 vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XC1 in1 n7 cap_cmim w=2.6u l=2.6u
XC2 in2 n7 cap_cmim w=2.6u l=2.6u
.ends noswitch
