Gate injection bench: 1 pA charge pulses into each floating gate of the settled loop, DC input
* RSTB, RST, SEL, HLD, PRE, the DC input and the 1 pA pulses are ideal bench sources. The run
* starts with a VDD ramp and a 4 ms power-up reset (RSTB low, SEL and PRE high), releases it over
* tedge, and lets the loop settle on the DC input idc for nsettle loop time constants.
* Then each gate in turn takes a +1 pA pulse of tp, about 1 mV of gate charge, and one window w
* later a -1 pA pulse that takes the charge back. Half the difference of the two steps of I_out
* is the gate's effect, free of the loop's own linear drift.
* icomp1 to icomp8 cancel each gate's switch leakage, which the driver measures at this operating
* point. Without them the nMOS switch of g drains it by about 30 fA at ff_hot, and at 1 nA the
* loop then drifts by several % per window, more than the pulses move it.
* Junction gmin is 1e-18 S: the default 1e-12 S would carry about 1 pA out of each gate.
.include $LOOP
.param idc=10n ir=2n tedge=100u trim=0.027
.param nut=36m c1=60p c2=11p
.param tau={c1*nut/(2*idc)+c2*nut/(idc/2)}
.param nsettle=40 nwindow=10 tp=20u iinj=1p tstep=0.5u
.param icomp1=0 icomp2=0 icomp3=0 icomp4=0 icomp5=0 icomp6=0 icomp7=0 icomp8=0
.param t0=4m t1={t0+tedge+10u}
.param ts={t1+nsettle*tau} w={nwindow*tau}
.param tg1={ts} tg2={ts+2*w} tg3={ts+4*w} tg4={ts+6*w} tg5={ts+8*w} tg6={ts+10*w} tg7={ts+12*w} tg8={ts+14*w}
.param tend={ts+16*w}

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
iin 0 iin {idc}
vout iout 0 0.5
x1 vdd vss iin iout iref rstb rst sel selb hld hldb pre preb rmsdc trim={trim}

* Cancel each gate's leakage
icomp1 0 x1.xm1.fg {icomp1}
icomp2 0 x1.xm2.fg {icomp2}
icomp3 0 x1.xm3.fg {icomp3}
icomp4 0 x1.xm4.fg {icomp4}
icomp5 0 x1.xm5.fg {icomp5}
icomp6 0 x1.xm6.fg {icomp6}
icomp7 0 x1.g {icomp7}
icomp8 0 x1.g6 {icomp8}

* Inject into each gate in turn
iinj1 0 x1.xm1.fg pwl(0 0 {tg1} 0 {tg1+10n} {iinj} {tg1+tp} {iinj} {tg1+tp+10n} 0
+ {tg1+w} 0 {tg1+w+10n} {-iinj} {tg1+w+tp} {-iinj} {tg1+w+tp+10n} 0)
iinj2 0 x1.xm2.fg pwl(0 0 {tg2} 0 {tg2+10n} {iinj} {tg2+tp} {iinj} {tg2+tp+10n} 0
+ {tg2+w} 0 {tg2+w+10n} {-iinj} {tg2+w+tp} {-iinj} {tg2+w+tp+10n} 0)
iinj3 0 x1.xm3.fg pwl(0 0 {tg3} 0 {tg3+10n} {iinj} {tg3+tp} {iinj} {tg3+tp+10n} 0
+ {tg3+w} 0 {tg3+w+10n} {-iinj} {tg3+w+tp} {-iinj} {tg3+w+tp+10n} 0)
iinj4 0 x1.xm4.fg pwl(0 0 {tg4} 0 {tg4+10n} {iinj} {tg4+tp} {iinj} {tg4+tp+10n} 0
+ {tg4+w} 0 {tg4+w+10n} {-iinj} {tg4+w+tp} {-iinj} {tg4+w+tp+10n} 0)
iinj5 0 x1.xm5.fg pwl(0 0 {tg5} 0 {tg5+10n} {iinj} {tg5+tp} {iinj} {tg5+tp+10n} 0
+ {tg5+w} 0 {tg5+w+10n} {-iinj} {tg5+w+tp} {-iinj} {tg5+w+tp+10n} 0)
iinj6 0 x1.xm6.fg pwl(0 0 {tg6} 0 {tg6+10n} {iinj} {tg6+tp} {iinj} {tg6+tp+10n} 0
+ {tg6+w} 0 {tg6+w+10n} {-iinj} {tg6+w+tp} {-iinj} {tg6+w+tp+10n} 0)
iinj7 0 x1.g pwl(0 0 {tg7} 0 {tg7+10n} {iinj} {tg7+tp} {iinj} {tg7+tp+10n} 0
+ {tg7+w} 0 {tg7+w+10n} {-iinj} {tg7+w+tp} {-iinj} {tg7+w+tp+10n} 0)
iinj8 0 x1.g6 pwl(0 0 {tg8} 0 {tg8+10n} {iinj} {tg8+tp} {iinj} {tg8+tp+10n} 0
+ {tg8+w} 0 {tg8+w+10n} {-iinj} {tg8+w+tp} {-iinj} {tg8+w+tp+10n} 0)

.options reltol=$RELTOL abstol=$ABSTOL vntol=1e-8 gmin=1e-18 method=gear itl1=1000 gminsteps=20
.tran {tstep} {tend+10u} uic

* Read the operating point before the pulses
.meas tran op_iout find i(vout) at={tg1}
.meas tran op_fg1 find v(x1.xm1.fg) at={tg1}
.meas tran op_fg2 find v(x1.xm2.fg) at={tg1}
.meas tran op_fg3 find v(x1.xm3.fg) at={tg1}
.meas tran op_fg4 find v(x1.xm4.fg) at={tg1}
.meas tran op_fg5 find v(x1.xm5.fg) at={tg1}
.meas tran op_fg6 find v(x1.xm6.fg) at={tg1}
.meas tran op_g find v(x1.g) at={tg1}
.meas tran op_g6 find v(x1.g6) at={tg1}
.meas tran op_d1 find v(x1.d1) at={tg1}
.meas tran op_d2 find v(x1.d2) at={tg1}
.meas tran op_d3 find v(x1.d3) at={tg1}
.meas tran op_v4 find v(x1.v4) at={tg1}
.meas tran op_v5 find v(x1.v5) at={tg1}
.meas tran op_v6 find v(x1.v6) at={tg1}
.meas tran op_n5d find v(x1.n5d) at={tg1}
.meas tran op_n6d find v(x1.n6d) at={tg1}
.meas tran op_vdd find v(vdd) at={tg1}

* Read I_out before, between and after each pulse pair
.meas tran iout_1a find i(vout) at={tg1}
.meas tran iout_1b find i(vout) at={tg1+w}
.meas tran iout_1c find i(vout) at={tg1+2*w}
.meas tran iout_2a find i(vout) at={tg2}
.meas tran iout_2b find i(vout) at={tg2+w}
.meas tran iout_2c find i(vout) at={tg2+2*w}
.meas tran iout_3a find i(vout) at={tg3}
.meas tran iout_3b find i(vout) at={tg3+w}
.meas tran iout_3c find i(vout) at={tg3+2*w}
.meas tran iout_4a find i(vout) at={tg4}
.meas tran iout_4b find i(vout) at={tg4+w}
.meas tran iout_4c find i(vout) at={tg4+2*w}
.meas tran iout_5a find i(vout) at={tg5}
.meas tran iout_5b find i(vout) at={tg5+w}
.meas tran iout_5c find i(vout) at={tg5+2*w}
.meas tran iout_6a find i(vout) at={tg6}
.meas tran iout_6b find i(vout) at={tg6+w}
.meas tran iout_6c find i(vout) at={tg6+2*w}
.meas tran iout_7a find i(vout) at={tg7}
.meas tran iout_7b find i(vout) at={tg7+w}
.meas tran iout_7c find i(vout) at={tg7+2*w}
.meas tran iout_8a find i(vout) at={tg8}
.meas tran iout_8b find i(vout) at={tg8+w}
.meas tran iout_8c find i(vout) at={tg8+2*w}

* Check the settling late in the first window
.meas tran iout_1late find i(vout) at={tg1+0.8*w}

* Read each gate's step and its slope during the pulse
.meas tran step_fg1 find v(x1.xm1.fg) at={tg1+tp+20n}
.meas tran step_fg2 find v(x1.xm2.fg) at={tg2+tp+20n}
.meas tran step_fg3 find v(x1.xm3.fg) at={tg3+tp+20n}
.meas tran step_fg4 find v(x1.xm4.fg) at={tg4+tp+20n}
.meas tran step_fg5 find v(x1.xm5.fg) at={tg5+tp+20n}
.meas tran step_fg6 find v(x1.xm6.fg) at={tg6+tp+20n}
.meas tran step_g find v(x1.g) at={tg7+tp+20n}
.meas tran step_g6 find v(x1.g6) at={tg8+tp+20n}
.meas tran base_fg1 find v(x1.xm1.fg) at={tg1}
.meas tran base_fg2 find v(x1.xm2.fg) at={tg2}
.meas tran base_fg3 find v(x1.xm3.fg) at={tg3}
.meas tran base_fg4 find v(x1.xm4.fg) at={tg4}
.meas tran base_fg5 find v(x1.xm5.fg) at={tg5}
.meas tran base_fg6 find v(x1.xm6.fg) at={tg6}
.meas tran base_g find v(x1.g) at={tg7}
.meas tran base_g6 find v(x1.g6) at={tg8}
.meas tran pulse_ms param='tp*1e3'
.meas tran window_ms param='w*1e3'
.end
