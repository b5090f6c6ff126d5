* cap_array: written by elemure build from the same object as its GDS and LEF
.subckt cap_array_units IN1 IN2 IN3 COM VDD
XC0 IN3 COM cap_cmim w=2u l=2u
XC1 IN2 COM cap_cmim w=2u l=2u
XC2 IN3 COM cap_cmim w=2u l=2u
XC4 IN3 COM cap_cmim w=2u l=2u
XC5 IN2 COM cap_cmim w=2u l=2u
XC6 IN3 COM cap_cmim w=2u l=2u
XD0 VDD VDD cap_cmim w=2u l=2u
XD1 VDD VDD cap_cmim w=2u l=2u
XD2 VDD VDD cap_cmim w=2u l=2u
XD3 VDD VDD cap_cmim w=2u l=2u
XD4 VDD VDD cap_cmim w=2u l=2u
XD5 VDD VDD cap_cmim w=2u l=2u
XD6 VDD VDD cap_cmim w=2u l=2u
XD7 VDD VDD cap_cmim w=2u l=2u
XD8 VDD VDD cap_cmim w=2u l=2u
XD9 VDD VDD cap_cmim w=2u l=2u
XD10 VDD VDD cap_cmim w=2u l=2u
XD11 VDD VDD cap_cmim w=2u l=2u
XD12 VDD VDD cap_cmim w=2u l=2u
XD13 VDD VDD cap_cmim w=2u l=2u
XD14 VDD VDD cap_cmim w=2u l=2u
XD15 VDD VDD cap_cmim w=2u l=2u
XD16 VDD VDD cap_cmim w=2u l=2u
XD17 VDD VDD cap_cmim w=2u l=2u
XD18 VDD VDD cap_cmim w=2u l=2u
XD19 VDD VDD cap_cmim w=2u l=2u
.ends cap_array_units
.subckt cap_array IN1 IN2 IN3 COM VDD VSS
Xarray IN1 IN2 IN3 COM VDD cap_array_units
.ends cap_array
