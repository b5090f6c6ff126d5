Ripple bench: the rms bench's refresh inside a window of 20 periods
* RSTB, RST, SEL, HLD and PRE come from ideal sources standing in for the on-chip sequencer. RSTB
* and RST ramp over tedge. The refresh falls at a peak of the sine, and the window holds the
* ten periods before it, the refresh and ten periods after it.
.include $LOOP
.param irms=10n fin=10k ir=2n tpu=4m tr=3m tedge=100u thold=2m wcq=25u trim=0.027 wfg=1u lfg=2u otrim=0.04
.param nut=36m c1=60p c2=11p
.param tau1={c1*nut/(2*irms)} tau2={c2*nut/(irms/2)}
.param t0={tpu} t1={t0+tedge+10u}
.param t2={(ceil((t1+max(8*(tau1+tau2),3m))*fin)+0.25)/fin}
.param t3={t2+2u+tr} t4={t3+tedge+10u}
.param tm={t2-10/fin} tend={t4+thold+10/fin}

vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
iref vdd iref {ir}
vrstb rstb 0 pwl(0 0 {t0} 0 {t0+tedge} {vdd} {t2+2u} {vdd} {t2+3u} 0 {t3} 0 {t3+tedge} {vdd})
vrst rst 0 pwl(0 0 10u {vdd} {t0} {vdd} {t0+tedge} 0 {t2+2u} 0 {t2+3u} {vdd} {t3} {vdd} {t3+tedge} 0)
vsel sel 0 pwl(0 0 10u {vdd} {t1} {vdd} {t1+1u} 0 {t2} 0 {t2+1u} {vdd} {t4} {vdd} {t4+1u} 0)
vselb selb 0 pwl(0 0 {t1} 0 {t1+1u} {vdd} {t2} {vdd} {t2+1u} 0 {t4} 0 {t4+1u} {vdd})
vhld hld 0 pwl(0 0 {t2} 0 {t2+1u} {vdd} {t4+thold} {vdd} {t4+thold+1u} 0)
vhldb hldb 0 pwl(0 0 10u {vdd} {t2} {vdd} {t2+1u} 0 {t4+thold} 0 {t4+thold+1u} {vdd})
vpre pre 0 pwl(0 0 10u {vdd} {t1} {vdd} {t1+1u} 0)
vpreb preb 0 pwl(0 0 {t1} 0 {t1+1u} {vdd})
iin 0 iin sin(0 {irms*sqrt(2)} {fin})
vout iout 0 0.5
x1 vdd vss iin iout iref rstb rst sel selb hld hldb pre preb rmsdc wcq={wcq} trim={trim} wfg={wfg} lfg={lfg} otrim={otrim}

.options reltol=$RELTOL abstol=$ABSTOL vntol=1e-7 method=gear
.tran 0.5u {tend} uic
.meas tran iout_mean avg i(vout) from={tm} to={tend}
.meas tran iout_pp pp i(vout) from={tm} to={tend}
.meas tran supply_mean avg i(vdd) from={tm} to={tend}
.meas tran ripple_refresh_pct param='iout_pp/iout_mean*100'
.meas tran supply_na param='-supply_mean*1e9'
.meas tran window_start_ms param='tm*1e3'
.end
