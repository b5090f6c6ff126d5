* Deck without a top cell: the switch gate is on the supply vdd, declared .global
.global vdd
VDD vdd 0 1.5
VIN in1 0 0.75
X0 d fg vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XC1 in1 fg cap_cmim w=2.6u l=2.6u
X1 fg vdd r vdd sg13_hv_pmos w=0.3u l=10u
IR r 0 1n
ID d 0 1n
.end
