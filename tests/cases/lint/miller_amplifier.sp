* Two-stage amplifier with a Miller MIM capacitor: its nodes are driven, so none is a floating gate
.subckt miller inp inn out bias vdd vss
X1 n1 inn tail vss sg13_hv_nmos w=2u l=1u
X2 n2 inp tail vss sg13_hv_nmos w=2u l=1u
X3 n1 n1 vdd vdd sg13_hv_pmos w=2u l=1u
X4 n2 n1 vdd vdd sg13_hv_pmos w=2u l=1u
X5 tail bias vss vss sg13_hv_nmos w=2u l=2u
X6 out n2 vdd vdd sg13_hv_pmos w=8u l=0.5u
X7 out bias vss vss sg13_hv_nmos w=4u l=2u
XCC n2 out cap_cmim w=10u l=10u
.ends miller
