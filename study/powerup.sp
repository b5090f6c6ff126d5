Power-up from a VDD ramp: reset held until the reference settles, then a 10 nA rms sine
* VDD, I_R, RSTB, RST, SEL, HLD, PRE and the input are ideal bench sources. VDD rises from 0 in
* 10 us with I_R flowing, and the power-up reset (RSTB low, SEL and PRE high) holds until tpu,
* which the driver sets from the reference's settling. RSTB and RST then ramp over tedge as in
* rms.sp, and SEL and PRE fall 10 us after. The sine reaches the loop once SEL is low.
* The waveforms go to powerup.dat for the driver's settling figures.
.include $LOOP
.param irms=10n fin=10k ir=2n tpu=3m tedge=100u tafter=5m trim=0.027
.param t0={tpu} t1={t0+tedge+10u} tend={t1+tafter}

vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
iref vdd iref {ir}
vrstb rstb 0 pwl(0 0 {t0} 0 {t0+tedge} {vdd})
vrst rst 0 pwl(0 0 10u {vdd} {t0} {vdd} {t0+tedge} 0)
vsel sel 0 pwl(0 0 10u {vdd} {t1} {vdd} {t1+1u} 0)
vselb selb 0 pwl(0 0 {t1} 0 {t1+1u} {vdd})
vhld hld 0 0
vhldb hldb 0 pwl(0 0 10u {vdd})
vpre pre 0 pwl(0 0 10u {vdd} {t1} {vdd} {t1+1u} 0)
vpreb preb 0 pwl(0 0 {t1} 0 {t1+1u} {vdd})
iin 0 iin sin(0 {irms*sqrt(2)} {fin})
vout iout 0 0.5
x1 vdd vss iin iout iref rstb rst sel selb hld hldb pre preb rmsdc trim={trim}

.options reltol=$RELTOL abstol=$ABSTOL vntol=1e-7 gmin=1e-18 method=gear
.tran 0.5u {tend} uic

* Read the reference at the release
.meas tran iref_at_release find v(iref) at={t0}
.meas tran iout_end find i(vout) at={tend-1u}
.meas tran release_ms param='t0*1e3'
.meas tran end_ms param='tend*1e3'

.control
run
wrdata powerup.dat v(iref) v(x1.xm1.fg) v(x1.xm2.fg) v(x1.xm3.fg) v(x1.xm4.fg) v(x1.xm5.fg) v(x1.xm6.fg) v(x1.g) i(vout)
.endc
.end
