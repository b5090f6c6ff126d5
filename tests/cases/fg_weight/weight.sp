Input 1 weight of fgmos2 on its schematic at tt
* The drain and R sit on one source at the cell's 2 nA diode level. RSTB is low at -1.0 V for
* 10 us, and input 1 steps by 20 mV at 100 us while the gate floats.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $ROOT/build/spice/fgmos2.spice

vdd vdd 0 1.5
vss vss 0 0
vd d 0 0.98
rrstb rstb_source rstb 1k
vrstb rstb_source 0 pwl(0 -1 10u -1 11u 1.5)
rin1 in1_source in1 1k
vin1 in1_source 0 pwl(0 0.8 100u 0.8 101u 0.82)
rin2 in2_source in2 1k
vin2 in2_source 0 0.8
x1 vdd vss d d rstb in1 in2 fgmos2

.options reltol=1e-6 abstol=1e-14 vntol=1e-9 gmin=1e-18 method=gear
.tran 1u 130u
.meas tran before find v(x1.fg) at=99u
.meas tran after find v(x1.fg) at=120u
.meas tran w1 param='(after-before)/20m'
.end
