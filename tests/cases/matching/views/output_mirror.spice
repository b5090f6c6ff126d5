* output_mirror: written by elemure build from the same object as its GDS and LEF
.subckt output_mirror G REF OUT1 VDD VSS
XM0 REF G VDD VDD sg13_hv_pmos w=100u l=10u ng=20
XM1 OUT1 G VDD VDD sg13_hv_pmos w=200u l=10u ng=40
XMD VDD VDD VDD VDD sg13_hv_pmos w=180u l=10u ng=36
.ends output_mirror
