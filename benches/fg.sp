FG-MOS cells: coupling weights, gate drift and recovery from a wrong gate charge
* Each cell is reset offset-storing: R on D, 2 nA drawn from D while RSTB is low for 10 us.
* RSTB is driven to -1.0 V in reset, the level that the cell needs (design review, issue 5 case 1).
* The reference instances start from the reset's own operating point. When RSTB rises, a
* smooth conductance puts 1 uF on their D node, so it holds while the inputs step and the
* weight is the gate's step over the input's. A hard switch there stalls the time step.
* The refresh instances have a 100 fF drive node. After the first reset their inputs step by
* +-90 mV, which moves each gate about 50 mV off its reset charge, as drift between refreshes
* would. A second 10 us pulse from 30 us must bring the gate back to where an undisturbed
* instance sits. A second set of them is refreshed with RSTB at 0 V, the plan's first drive.
* Every instance starts from a first reset at the full drive, because a gate behind a switch
* of a few pS leaves ngspice no operating point at tight tolerances.

.include $ROOT/build/design/fgmos2.sp
.include $ROOT/build/design/fgmos3.sp
.param vdd=1.5
.param ireset=2n
.param vstep=20m
.param vin=0.8
.param vrstb_low=-1.0
.param vdisturb=90m

vdd vdd 0 {vdd}
vss vss 0 0
rrstb rstb_source rstb 1k
vrstb rstb_source 0 pwl(0 {vrstb_low} 10u {vrstb_low} 11u {vdd} 30u {vdd} 31u {vrstb_low} 40u {vrstb_low} 41u {vdd})
rrstb0 rstb0_source rstb0 1k
vrstb0 rstb0_source 0 pwl(0 {vrstb_low} 10u {vrstb_low} 11u {vdd} 30u {vdd} 31u 0 40u 0 41u {vdd})

* Input steps, 20 mV each, one input at a time
rin1 in1_source in1 1k
vin1 in1_source 0 pwl(0 {vin} 102m {vin} 102.001m {vin+vstep})
rin2 in2_source in2 1k
vin2 in2_source 0 pwl(0 {vin} 103m {vin} 103.001m {vin+vstep})
rin3 in3_source in3 1k
vin3 in3_source 0 pwl(0 {vin} 104m {vin} 104.001m {vin+vstep})
rfix fix_source fix 1k
vfix fix_source 0 {vin}
rup up_source up 1k
vup up_source 0 pwl(0 {vin} 20u {vin} 20.1u {vin+vdisturb})
rdown down_source down 1k
vdown down_source 0 pwl(0 {vin} 20u {vin} 20.1u {vin-vdisturb})

* Reference instances
xref2 vdd vss d2 d2 rstb in1 in2 fgmos2
i2 d2 0 {ireset}
bhold2 d2 h2 i='(v(d2)-v(h2))*(1e-9+1e-3*(1+tanh(10*(v(rstb)-0.5)))/2)'
c2 h2 0 1u
xref3 vdd vss d3 d3 rstb in1 in2 in3 fgmos3
i3 d3 0 {ireset}
bhold3 d3 h3 i='(v(d3)-v(h3))*(1e-9+1e-3*(1+tanh(10*(v(rstb)-0.5)))/2)'
c3 h3 0 1u

* Reset-current copies for the refresh instances: hv nMOS sinks mirrored from 2 nA, so that a
* drive node that the gate has let go stops near 0 V as on the chip, not at an ideal sink's -6 V
iref vdd nref {ireset}
xnref nref nref vss vss sg13_hv_nmos w=2u l=10u ng=1

* Refresh instances
xhigh vdd vss dh dh rstb up up fgmos2
xih dh nref vss vss sg13_hv_nmos w=2u l=10u ng=1
ch dh 0 100f
xlow vdd vss dl dl rstb down down fgmos2
xil dl nref vss vss sg13_hv_nmos w=2u l=10u ng=1
cl dl 0 100f
xgood vdd vss dg dg rstb fix fix fgmos2
xig dg nref vss vss sg13_hv_nmos w=2u l=10u ng=1
cg dg 0 100f
xhigh0 vdd vss eh eh rstb0 up up fgmos2
xieh eh nref vss vss sg13_hv_nmos w=2u l=10u ng=1
ceh eh 0 100f
xlow0 vdd vss el el rstb0 down down fgmos2
xiel el nref vss vss sg13_hv_nmos w=2u l=10u ng=1
cel el 0 100f
xgood0 vdd vss eg eg rstb0 fix fix fgmos2
xieg eg nref vss vss sg13_hv_nmos w=2u l=10u ng=1
ceg eg 0 100f

* Every source drives through 1 kOhm, and the current tolerance is 1e-14: an ideal source on the
* MIM model's 55 mOhm series resistor, or a tighter tolerance, stalls the time step on fast edges.
* Junction gmin 1e-18: the default 1e-12 S alone discharges a 75 fF gate at several V/s.
* More operating-point iterations and gmin steps: without them ngspice falls back to a
* pseudo-transient start at ff_hot, which leaves the 1 uF hold nodes wrong.
.options reltol=1e-6 abstol=1e-14 vntol=1e-9 gmin=1e-18 method=gear trtol=1 itl1=1000 gminsteps=20
.tran 10u 104.05m 0 100u

.include $ROOT/benches/fg_measure.inc
.end
