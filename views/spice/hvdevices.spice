* hvdevices: written by elemure build from the same object as its GDS and LEF
.subckt hvdevices_nmos S D G VSS
XM0 D G S VSS sg13_hv_nmos w=2u l=0.45u ng=2
.ends hvdevices_nmos
.subckt hvdevices_pmos S D G VDD VSS
XM0 D G S VDD sg13_hv_pmos w=2u l=0.4u ng=2
.ends hvdevices_pmos
.subckt hvdevices NS ND NG VSS PS PD PG VDD
Xnmos NS ND NG VSS hvdevices_nmos
Xpmos PS PD PG VDD VSS hvdevices_pmos
.ends hvdevices
