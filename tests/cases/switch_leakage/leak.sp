Leakage of the 0.3/10 um reset switch held off, with both terminals at VDD - 0.5 V
* Copy s holds its gate-side terminal on a source, whose current is the leakage into the gate.
* Copy t has that terminal on 75 fF, the schematic gate capacitance of fgmos2, and drifts.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib {corner}
.temp {temperature}
.param vdd={supply}
.param gate_capacitance=75f

vdd vdd 0 {vdd}
vr r 0 {vdd-0.5}
vheld held 0 {vdd-0.5}
xs held vdd r vdd sg13_hv_pmos w=0.3u l=10u ng=1
xt fg vdd r vdd sg13_hv_pmos w=0.3u l=10u ng=1
cgate fg 0 {gate_capacitance}
.ic v(fg)={vdd-0.5}

.options reltol=1e-6 abstol=1e-16 vntol=1e-9 gmin=1e-18 method=gear
.tran 100u 100m 0 1m
.meas tran current find i(vheld) at=0
.meas tran leak_fa param='current*1e15'
.meas tran start find v(fg) at=1m
.meas tran end find v(fg) at=100m
.meas tran drift_mv_s param='(end-start)/99e-3*1000'
.meas tran predicted_mv_s param='current/gate_capacitance*1000'
.end
