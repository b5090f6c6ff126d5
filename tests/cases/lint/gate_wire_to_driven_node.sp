* Floating gate with a 500 Ohm resistor to the drain D, a driven node. Below the wire limit the
* resistor joins the gate to the port D, and the lint no longer sees a floating gate.
.subckt fgshort in1 in2 rstb r vdd d
X0 d fg vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XC1 in1 fg cap_cmim w=2.6u l=2.6u
XC2 in2 fg cap_cmim w=2.6u l=2.6u
X1 fg rstb r vdd sg13_hv_pmos w=0.3u l=10u
R1 fg d 500
.ends fgshort
