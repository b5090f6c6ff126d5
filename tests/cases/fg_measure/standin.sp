FG bench figures on stand-in gates with known voltages and currents
* Each stand-in holds a net called fg at the voltages that the test gives as parameters, so the
* bench's measurement lines read them as they read the cells' floating gates. The leak sources
* carry the current that the test gives, with the capacitance's share during the bench's ramp.

.include $DESIGN/fgmos2.sp
.include $DESIGN/fgmos3.sp

.subckt standin ref level=1 early=1 first=0 second=0 third=0 late=1
vgate fg ref pwl(0 {early} 30u {early} 30.1u {level} 590u {level} 600u {level+first}
+ 790u {level+first} 800u {level+first+second} 990u {level+first+second}
+ 1000u {level+first+second+third} 2000u {level+first+second+third} 2100u {late})
.ends

.param good=1.0
xgood 0 standin level={good} early={good}
xhigh 0 standin level={good+high_error} early={good+disturb}
xlow 0 standin level={good-low_error} early={good}
xgood0 0 standin level={good} early={good}
xhigh0 0 standin level={good+high0_error} early={good}
xlow0 0 standin level={good-low0_error} early={good}
xref2 0 standin level={good} early={good} first={w21*vstep} second={w22*vstep}
xref3 0 standin level={good} early={good} first={w31*vstep} second={w32*vstep} third={w33*vstep}
xrelease2 0 standin level={good} early={good} late={good+step2}
xrelease3 0 standin level={good} early={good} late={good+step3}
vdrain d2 0 {good-injection}
vhold h2 0 {good-injection+hold_offset}

* Leak sources: the leakage alone, then the ramp's charging current of 1 V/ms on the capacitance
ileak2 0 leak2 pwl(0 {leak2} 400u {leak2} 401u {leak2-cap2*1e3} 410u {leak2-cap2*1e3} 411u {leak2})
vleak2 leak2 0 0
ileak3 0 leak3 pwl(0 {leak3} 400u {leak3} 401u {leak3-cap3*1e3} 410u {leak3-cap3*1e3} 411u {leak3})
vleak3 leak3 0 0

.tran 1u 2.15m 0 10u
.include $ROOT/benches/fg_measure.inc
.end
