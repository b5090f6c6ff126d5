* hvdevices: written by elemure build from the same object as its GDS and LEF
.subckt hvdevices NS ND NG VSS PS PD PG VDD
XMN ND NG NS VSS sg13_hv_nmos w=2u l=0.45u ng=2
XMP PD PG PS VDD sg13_hv_pmos w=2u l=0.4u ng=2
.ends hvdevices
