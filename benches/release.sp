Release of six FG gates, each drain on one copy of the reset mirror
* Six fgmos2 cells are reset offset-storing, each with R on D and D on one output of reset_mirror,
* whose reference takes 2 nA, and a 100 fF drive node on each D. RSTB sits at 0 V for 2 ms, about
* fourteen gate time constants at ss_cold, and rises to VDD over 100 us, each drain on its reset
* current alone, as the converter releases its gates. The gate's step is taken from 1 us before
* the ramp to 100 us after it. The copies' wiring loads each drain, so the spread of the six
* steps shows whether the copies load their drains alike. RSTB starts at -1.0 V for 5 us only
* to give ngspice an operating point.

.param vdd=1.5
.param ireset=2n
.param vin=0.8

vdd vdd 0 {vdd}
vss vss 0 0
rrelease release_source release 1k
vrelease release_source 0 pwl(0 -1.0 5u -1.0 6u 0 2000u 0 2100u {vdd})
rfix fix_source fix 1k
vfix fix_source 0 {vin}

* Reset reference and its six copies
iref vdd ref {ireset}
xcopies ref d1 d2 d3 d4 d5 d6 vss reset_mirror

* Six cells, each on one copy
x1 vdd vss d1 d1 release fix fix fgmos2
x2 vdd vss d2 d2 release fix fix fgmos2
x3 vdd vss d3 d3 release fix fix fgmos2
x4 vdd vss d4 d4 release fix fix fgmos2
x5 vdd vss d5 d5 release fix fix fgmos2
x6 vdd vss d6 d6 release fix fix fgmos2
c1 d1 0 100f
c2 d2 0 100f
c3 d3 0 100f
c4 d4 0 100f
c5 d5 0 100f
c6 d6 0 100f

* Tolerances of the fg bench, with abstol at the floor that free gates need
.options reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=1e-18 method=gear trtol=1 itl1=10000 gminsteps=20
.tran 1u 2.2m 0 5u

.meas tran before1 find v(x1.fg) at=1999u
.meas tran after1 find v(x1.fg) at=2200u
.meas tran before2 find v(x2.fg) at=1999u
.meas tran after2 find v(x2.fg) at=2200u
.meas tran before3 find v(x3.fg) at=1999u
.meas tran after3 find v(x3.fg) at=2200u
.meas tran before4 find v(x4.fg) at=1999u
.meas tran after4 find v(x4.fg) at=2200u
.meas tran before5 find v(x5.fg) at=1999u
.meas tran after5 find v(x5.fg) at=2200u
.meas tran before6 find v(x6.fg) at=1999u
.meas tran after6 find v(x6.fg) at=2200u
.meas tran step1_mv param='1000*(after1-before1)'
.meas tran step2_mv param='1000*(after2-before2)'
.meas tran step3_mv param='1000*(after3-before3)'
.meas tran step4_mv param='1000*(after4-before4)'
.meas tran step5_mv param='1000*(after5-before5)'
.meas tran step6_mv param='1000*(after6-before6)'
.meas tran step_high param='max(max(max(step1_mv,step2_mv),max(step3_mv,step4_mv)),max(step5_mv,step6_mv))'
.meas tran step_low param='min(min(min(step1_mv,step2_mv),min(step3_mv,step4_mv)),min(step5_mv,step6_mv))'
.meas tran spread_mv param='step_high-step_low'
.end
