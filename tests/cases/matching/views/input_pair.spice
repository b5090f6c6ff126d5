* input_pair: written by elemure build from the same object as its GDS and LEF
.subckt input_pair DA DB S GA GB VSS
XMA DA GA S VSS sg13_hv_nmos w=8u l=1u ng=4
XMB DB GB S VSS sg13_hv_nmos w=8u l=1u ng=4
XMD S S S VSS sg13_hv_nmos w=4u l=1u ng=2
.ends input_pair
