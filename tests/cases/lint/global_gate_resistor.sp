* Floating gate on a .global net, with a resistor to an internal node of another cell
.global fgx
.subckt fgglobal in1 in2 rstb r vdd d
X0 d fgx vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XC1 in1 fgx cap_cmim w=2.6u l=2.6u
XC2 in2 fgx cap_cmim w=2.6u l=2.6u
X1 fgx rstb r vdd sg13_hv_pmos w=0.3u l=10u
.ends fgglobal

.subckt tap a
R1 fgx a 50g
C1 a 0 1f
.ends tap

.subckt top in1 in2 rstb r vdd d
x1 in1 in2 rstb r vdd d fgglobal
x2 n1 tap
.ends top
