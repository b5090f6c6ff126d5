FG bench figures on stand-in gates with known voltages
* Each stand-in holds a net called fg at the voltages that the test script gives as parameters,
* so the bench's measurement lines read them as they read the cells' floating gates.

.include $DESIGN/fgmos2.sp
.include $DESIGN/fgmos3.sp

.subckt standin ref level=1 drifted=1 first=0 second=0 third=0
vgate fg ref pwl(0 {level} 1m {level} 101m {drifted} 102m {drifted} 102.001m {drifted+first}
+ 103m {drifted+first} 103.001m {drifted+first+second} 104m {drifted+first+second}
+ 104.001m {drifted+first+second+third})
.ends

.param good=1.0
xgood 0 standin level={good}
xhigh 0 standin level={good+high_error}
xlow 0 standin level={good-low_error}
xgood0 0 standin level={good}
xhigh0 0 standin level={good+high_error}
xlow0 0 standin level={good-low_error}
xref2 0 standin level={good} drifted={good+drift} first={w21*vstep} second={w22*vstep}
xref3 0 standin level={good} drifted={good+drift} first={w31*vstep} second={w32*vstep} third={w33*vstep}
vdrain d2 0 {good-injection}
vhold h2 0 {good-injection+hold_offset}

.tran 10u 104.05m 0 100u
.include $ROOT/benches/fg_measure.inc
.end
