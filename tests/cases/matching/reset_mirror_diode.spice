* reset_mirror: written by elemure build from the same object as its GDS and LEF
.subckt reset_mirror G OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 VSS
XM0 G G VSS VSS sg13_hv_nmos w=100u l=10u ng=20
XM1 OUT1 G VSS VSS sg13_hv_nmos w=100u l=10u ng=20
XM2 OUT2 G VSS VSS sg13_hv_nmos w=100u l=10u ng=20
XM3 OUT3 G VSS VSS sg13_hv_nmos w=100u l=10u ng=20
XM4 OUT4 G VSS VSS sg13_hv_nmos w=100u l=10u ng=20
XM5 OUT5 G VSS VSS sg13_hv_nmos w=100u l=10u ng=20
XM6 OUT6 G VSS VSS sg13_hv_nmos w=100u l=10u ng=20
XMD VSS VSS VSS VSS sg13_hv_nmos w=260u l=10u ng=52
XMS VSS G VSS VSS sg13_hv_nmos w=20u l=10u ng=4
.ends reset_mirror
