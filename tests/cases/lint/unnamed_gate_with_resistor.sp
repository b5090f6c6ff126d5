* Floating gate on a net not named fg, with a resistor to VSS and a reset switch
.subckt unnamed_gate VDD VSS D R RSTB IN1 IN2
X0 D gate VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XC1 gate IN1 cap_cmim w=2.53u l=2.53u
XC2 gate IN2 cap_cmim w=2.53u l=2.53u
X1 gate RSTB R VDD sg13_hv_pmos w=0.3u l=10u ng=1
R1 gate VSS 1G
.ends unnamed_gate
