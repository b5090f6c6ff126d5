* Kit resistor called with two of its three pins
.subckt shortres out rstb r vdd vss in1
X0 out fg vdd vdd sg13_hv_pmos w=4u l=4u
XC1 in1 fg cap_cmim w=2.6u l=2.6u
X1 fg rstb r vdd sg13_hv_pmos w=0.3u l=10u
X2 fg vss rppd w=0.5u l=10u
.ends shortres
