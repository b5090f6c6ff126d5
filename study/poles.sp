Node poles at the least current of a 1 nA rms cycle: held loop, IIN at 0, small current steps
* RSTB, RST, SEL, HLD, PRE, the input and the node steps are ideal bench sources. The run starts
* with a VDD ramp and a 4 ms power-up reset, releases it, and settles on a 1 nA rms 10 kHz sine for
* nsettle loop time constants. At a zero crossing th, HLD isolates C1 and a second sine cancels
* the input, so the loop rests at IIN = 0 with I_out near 1 nA. Each node then takes istep for a
* window w and gives it back for another. The floating gate g has no DC path, so it takes istep
* for 5 us and -istep for 5 us, which returns its charge. The waveforms go to poles.dat.
.include $LOOP
.param irms=1n fin=10k ir=2n tedge=100u trim=0.027
.param nut=36m c1=60p c2=11p
.param tau={c1*nut/(2*irms)+c2*nut/(irms/2)}
.param nsettle=8 w=1m istep=10p
.param t0=4m t1={t0+tedge+10u}
.param th={ceil((t1+nsettle*tau)*fin)/fin} tn={th+200u}
.param tv4={tn+0*w} tv5={tn+2*w} tv6={tn+4*w} tg={tn+6*w} td1={tn+8*w} td2={tn+10*w} td3={tn+12*w}
.param tk1={tn+14*w} tk2={tn+16*w} tk3={tn+18*w} tsum={tn+20*w} tq3={tn+22*w} tn5d={tn+24*w} tn6d={tn+26*w}
.param tend={tn+28*w}

vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
iref vdd iref {ir}
vrstb rstb 0 pwl(0 0 {t0} 0 {t0+tedge} {vdd})
vrst rst 0 pwl(0 0 10u {vdd} {t0} {vdd} {t0+tedge} 0)
vsel sel 0 pwl(0 0 10u {vdd} {t1} {vdd} {t1+1u} 0)
vselb selb 0 pwl(0 0 {t1} 0 {t1+1u} {vdd})
vhld hld 0 pwl(0 0 {th} 0 {th+1u} {vdd})
vhldb hldb 0 pwl(0 0 10u {vdd} {th} {vdd} {th+1u} 0)
vpre pre 0 pwl(0 0 10u {vdd} {t1} {vdd} {t1+1u} 0)
vpreb preb 0 pwl(0 0 {t1} 0 {t1+1u} {vdd})
iin 0 iin sin(0 {irms*sqrt(2)} {fin})
iincancel 0 iin sin(0 {-irms*sqrt(2)} {fin} {th})
vout iout 0 0.5
x1 vdd vss iin iout iref rstb rst sel selb hld hldb pre preb rmsdc trim={trim}

* Step each node in turn
istep_v4 0 x1.v4 pwl(0 0 {tv4} 0 {tv4+1n} {istep} {tv4+w} {istep} {tv4+w+1n} 0)
istep_v5 0 x1.v5 pwl(0 0 {tv5} 0 {tv5+1n} {istep} {tv5+w} {istep} {tv5+w+1n} 0)
istep_v6 0 x1.v6 pwl(0 0 {tv6} 0 {tv6+1n} {istep} {tv6+w} {istep} {tv6+w+1n} 0)
istep_g 0 x1.g pwl(0 0 {tg} 0 {tg+1n} {istep} {tg+5u} {istep} {tg+5u+1n} {-istep} {tg+10u} {-istep} {tg+10u+1n} 0)
istep_d1 0 x1.d1 pwl(0 0 {td1} 0 {td1+1n} {istep} {td1+w} {istep} {td1+w+1n} 0)
istep_d2 0 x1.d2 pwl(0 0 {td2} 0 {td2+1n} {istep} {td2+w} {istep} {td2+w+1n} 0)
istep_d3 0 x1.d3 pwl(0 0 {td3} 0 {td3+1n} {istep} {td3+w} {istep} {td3+w+1n} 0)
istep_k1 0 x1.k1 pwl(0 0 {tk1} 0 {tk1+1n} {istep} {tk1+w} {istep} {tk1+w+1n} 0)
istep_k2 0 x1.k2 pwl(0 0 {tk2} 0 {tk2+1n} {istep} {tk2+w} {istep} {tk2+w+1n} 0)
istep_k3 0 x1.k3 pwl(0 0 {tk3} 0 {tk3+1n} {istep} {tk3+w} {istep} {tk3+w+1n} 0)
istep_sum 0 x1.sum pwl(0 0 {tsum} 0 {tsum+1n} {istep} {tsum+w} {istep} {tsum+w+1n} 0)
istep_q3 0 x1.q3 pwl(0 0 {tq3} 0 {tq3+1n} {istep} {tq3+w} {istep} {tq3+w+1n} 0)
istep_n5d 0 x1.n5d pwl(0 0 {tn5d} 0 {tn5d+1n} {istep} {tn5d+w} {istep} {tn5d+w+1n} 0)
istep_n6d 0 x1.n6d pwl(0 0 {tn6d} 0 {tn6d+1n} {istep} {tn6d+w} {istep} {tn6d+w+1n} 0)

.options reltol=$RELTOL abstol=$ABSTOL vntol=1e-9 gmin=1e-18 method=gear itl1=1000 gminsteps=20
.tran 0.5u {tend} uic

* Read the held operating point
.meas tran held_iout find i(vout) at={tn}
.meas tran op_v4 find v(x1.v4) at={tn}
.meas tran op_v5 find v(x1.v5) at={tn}
.meas tran op_v6 find v(x1.v6) at={tn}
.meas tran op_g find v(x1.g) at={tn}
.meas tran op_d1 find v(x1.d1) at={tn}
.meas tran op_d2 find v(x1.d2) at={tn}
.meas tran op_d3 find v(x1.d3) at={tn}
.meas tran op_k1 find v(x1.k1) at={tn}
.meas tran op_k2 find v(x1.k2) at={tn}
.meas tran op_k3 find v(x1.k3) at={tn}
.meas tran op_sum find v(x1.sum) at={tn}
.meas tran op_q3 find v(x1.q3) at={tn}
.meas tran op_n5d find v(x1.n5d) at={tn}
.meas tran op_n6d find v(x1.n6d) at={tn}
.meas tran op_vcas find v(x1.vcas) at={tn}
.meas tran op_vc find v(x1.vc) at={tn}
.meas tran op_vdd find v(vdd) at={tn}
.meas tran hold_ms param='th*1e3'
.meas tran step_start_ms param='tn*1e3'
.meas tran window_us param='w*1e6'

.control
run
wrdata poles.dat v(x1.v4) v(x1.v5) v(x1.v6) v(x1.g) v(x1.d1) v(x1.d2) v(x1.d3) v(x1.k1) v(x1.k2) v(x1.k3) v(x1.sum) v(x1.q3) v(x1.n5d) v(x1.n6d) i(vout)
.endc
.end
