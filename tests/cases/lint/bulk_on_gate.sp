* Second MOS with its bulk on the floating gate, whose junctions leak to its drain and source
.subckt fgbulk in1 in2 rstb r vdd vss d d2 bias
X0 d fg vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XC1 in1 fg cap_cmim w=2.6u l=2.6u
XC2 in2 fg cap_cmim w=2.6u l=2.6u
X1 fg rstb r vdd sg13_hv_pmos w=0.3u l=10u
X2 d2 bias vss fg sg13_hv_nmos w=1u l=1u
.ends fgbulk
