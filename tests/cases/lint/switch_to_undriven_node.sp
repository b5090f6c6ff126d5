* Reset switch to an internal node that only a capacitor reaches, so the reset drives nothing
.subckt fgopen in1 in2 rstb vdd d
X0 d fg vdd vdd sg13_hv_pmos w=4u l=4u ng=1
XC1 in1 fg cap_cmim w=2.6u l=2.6u
XC2 in2 fg cap_cmim w=2.6u l=2.6u
X1 fg rstb nc vdd sg13_hv_pmos w=0.3u l=10u
C1 nc 0 1f
R1 nc nc 1meg
.ends fgopen
