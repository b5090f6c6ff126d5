* Kit resistor that this file does not define, hung on the floating gate
.subckt opaque out rstb r vdd vss
X0 out fg vdd vdd sg13_hv_pmos w=4u l=4u
X1 fg rstb r vdd sg13_hv_pmos w=0.3u l=10u
X2 fg vss rppd w=0.5u l=10u
.ends opaque
