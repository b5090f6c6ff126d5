* fgmos3: written by elemure build from the same object as its GDS and LEF
.subckt fgmos3_inputs IN1 IN2 IN3 fg VDD
XC0 IN1 fg cap_cmim w=2.53u l=2.53u
XC1 IN2 fg cap_cmim w=2.53u l=2.53u
XC2 IN3 fg cap_cmim w=2.53u l=2.53u
XC3 IN3 fg cap_cmim w=2.53u l=2.53u
XC4 IN2 fg cap_cmim w=2.53u l=2.53u
XC5 IN1 fg cap_cmim w=2.53u l=2.53u
XD0 VDD VDD cap_cmim w=2.53u l=2.53u
XD1 VDD VDD cap_cmim w=2.53u l=2.53u
XD2 VDD VDD cap_cmim w=2.53u l=2.53u
XD3 VDD VDD cap_cmim w=2.53u l=2.53u
XD4 VDD VDD cap_cmim w=2.53u l=2.53u
XD5 VDD VDD cap_cmim w=2.53u l=2.53u
XD6 VDD VDD cap_cmim w=2.53u l=2.53u
XD7 VDD VDD cap_cmim w=2.53u l=2.53u
XD8 VDD VDD cap_cmim w=2.53u l=2.53u
XD9 VDD VDD cap_cmim w=2.53u l=2.53u
XD10 VDD VDD cap_cmim w=2.53u l=2.53u
XD11 VDD VDD cap_cmim w=2.53u l=2.53u
XD12 VDD VDD cap_cmim w=2.53u l=2.53u
XD13 VDD VDD cap_cmim w=2.53u l=2.53u
XD14 VDD VDD cap_cmim w=2.53u l=2.53u
XD15 VDD VDD cap_cmim w=2.53u l=2.53u
XD16 VDD VDD cap_cmim w=2.53u l=2.53u
XD17 VDD VDD cap_cmim w=2.53u l=2.53u
.ends fgmos3_inputs
.subckt fgmos_core_w4l4 VDD VSS D R RSTB fg
XM0 D fg VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XM1 fg RSTB R VDD sg13_hv_pmos w=0.3u l=10u ng=1
.ends fgmos_core_w4l4
.subckt fgmos3 VDD VSS D R RSTB IN1 IN2 IN3
Xinputs IN1 IN2 IN3 fg VDD fgmos3_inputs
Xcore VDD VSS D R RSTB fg fgmos_core_w4l4
.ends fgmos3
