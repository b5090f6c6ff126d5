FG-MOS cells: coupling weights, release step, leakage drift and recovery from a wrong gate charge
* Each cell is reset offset-storing: R on D, 2 nA drawn from D while RSTB is low.
* The reference instances start from the reset's own operating point with RSTB at -1.0 V and
* release it with a 1 us edge, the first plan's drive, kept as a case for comparison. When RSTB
* rises, a smooth conductance puts 1 uF on their D node, so it holds while the inputs step and the
* weight is the gate's step over the input's. A hard switch there stalls the time step.
* The release instances are reset with RSTB at 0 V for 2 ms, about fourteen gate time constants at
* ss_cold, and released over 100 us, each drain on its reset current alone from a mirror of their
* own, as the converter releases its gates. RSTB starts at -1.0 V for 5 us only to give ngspice an
* operating point.
* The refresh instances have a 100 fF drive node on an hv nMOS sink. After the first release their
* inputs step by +-90 mV, which moves each gate about 50 mV, as drift between refreshes would.
* Every instance also carries the first release's injection into the second pulse. That pulse,
* 10 us from 30 us, must bring the gate back to where the instance whose inputs stay put sits,
* with RSTB at -1.0 V and, in a second set, at 0 V.
* The leak instances sit on a supply of their own whose reference is the gate. Their gate is held
* at the reset voltage by a source to node 0, so the source's current at the operating point is the
* gate's leakage, and a 10 mV ramp on it gives the gate's capacitance. Measured against node 0,
* the femtoampere current is not lost in the rounding of the MIM model's 55 mOhm series resistor.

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
rrelease release_source release 1k
vrelease release_source 0 pwl(0 {vrstb_low} 5u {vrstb_low} 6u 0 2000u 0 2100u {vdd})

* Input steps, 20 mV each, one input at a time
rin1 in1_source in1 1k
vin1 in1_source 0 pwl(0 {vin} 600u {vin} 601u {vin+vstep})
rin2 in2_source in2 1k
vin2 in2_source 0 pwl(0 {vin} 800u {vin} 801u {vin+vstep})
rin3 in3_source in3 1k
vin3 in3_source 0 pwl(0 {vin} 1000u {vin} 1001u {vin+vstep})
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

* Reset-current copies: hv nMOS sinks mirrored from 2 nA, so that a drive node that the gate has
* let go stops near 0 V as on the chip, not at an ideal sink's -6 V
iref vdd nref {ireset}
xnref nref nref vss vss sg13_hv_nmos w=2u l=10u ng=1

* Release instances, with a mirror that the refresh edges do not disturb
irelease vdd nrelease {ireset}
xnrelease nrelease nrelease vss vss sg13_hv_nmos w=2u l=10u ng=1
xrelease2 vdd vss e2 e2 release fix fix fgmos2
xie2 e2 nrelease vss vss sg13_hv_nmos w=2u l=10u ng=1
xrelease3 vdd vss e3 e3 release fix fix fix fgmos3
xie3 e3 nrelease vss vss sg13_hv_nmos w=2u l=10u ng=1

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

* Leak instances on a supply referred to their gates. Drain and R sit on node 0 with the gate, as
* in reset, and the 2 nA sink sets the supply where the device carries its reset current. The
* 1 uF holds the supply during the capacitance ramp; at the operating point it is open.
vleak_supply leak_vdd leak_vss {vdd}
rleak_in leak_in_source leak_in 1k
vleak_in leak_in_source leak_vss {vin}
rleak_reference leak_vss 0 1e15
cleak_reference leak_vss 0 1u
xleak2 leak_vdd leak_vss 0 0 leak_vdd leak_in leak_in fgmos2
ileak2 0 leak_vss {ireset}
vleak2 xleak2.fg 0 pwl(0 0 400u 0 410u 10m)
xleak3 leak_vdd leak_vss 0 0 leak_vdd leak_in leak_in leak_in fgmos3
ileak3 0 leak_vss {ireset}
vleak3 xleak3.fg 0 pwl(0 0 400u 0 410u 10m)

* Every source drives through 1 kOhm, and the current tolerance is 1e-14: an ideal source on the
* MIM model's 55 mOhm series resistor, or a tighter tolerance, stalls the time step on fast edges.
* Junction gmin 1e-18: the default 1e-12 S alone discharges a 75 fF gate at several V/s.
* More operating-point iterations and gmin steps: without them ngspice falls back to a
* pseudo-transient start, which leaves the 1 uF hold nodes wrong. The cells inside their guard
* rings needed 10000 iterations at ss_cold, where 1000 had served the cells without rings.
.options reltol=1e-6 abstol=1e-14 vntol=1e-9 gmin=1e-18 method=gear trtol=1 itl1=10000 gminsteps=20
.tran 1u 2.15m 0 10u

.include $ROOT/benches/fg_measure.inc
.end
