* FG device instance with three of its four pins
.subckt shortpins in1 rstb r vdd d
X0 d fg vdd sg13_hv_pmos w=4u l=4u
XC1 in1 fg cap_cmim w=2.6u l=2.6u
X1 fg rstb r vdd sg13_hv_pmos w=0.3u l=10u
.ends shortpins
