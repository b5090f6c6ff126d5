Reset bench: offset-storing reset of the whole loop, gate settling, turn-off step and I_out shift
* VDD, IIN, IREF, RSTB, RST, SEL, HLD and PRE are ideal bench sources standing in for the pad supply,
* the input and the on-chip sequencer. The input is a DC current so that I_out is flat.
* Normal sequence: power-up reset at drive vlow until tpu, release over 100 us, top of operation,
* then the reset under test of length tr with its release over tedge, SEL off 10 us later, HLD
* off 20 us after that, and the I_out window tset later. With wrong=1 the power-up reset is left
* out, so that every floating gate keeps the charge it gets from the uic start and the VDD ramp
* until the reset under test.
.include $LOOP
.param idc=10n ir=2n tpu=4m top=6m tr=1m tedge=100u vlow=0 wrong=0 trim=0.027
.param tset=2m twin=100u tstep=2u
.param vpu={wrong*vdd+(1-wrong)*vlow} vrs={(1-wrong)*vdd}
.param t0={tpu} t1={t0+110u} t2={t1+top} ts={t2+3u} t3={t2+2u+tr}
.param t4={t3+tedge+10u} tm={t4+20u+tset} tend={tm+twin}

vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
iref vdd iref {ir}
vrstb rstb 0 pwl(0 {(1-wrong)*vlow} 10u {vpu} {t0} {vpu} {t0+100u} {vdd} {t2+2u} {vdd} {t2+3u} {vlow} {t3} {vlow} {t3+tedge} {vdd})
vrst rst 0 pwl(0 0 10u {vrs} {t0} {vrs} {t0+100u} 0 {t2+2u} 0 {t2+3u} {vdd} {t3} {vdd} {t3+tedge} 0)
vsel sel 0 pwl(0 0 10u {vdd} {t1} {vdd} {t1+1u} 0 {t2} 0 {t2+1u} {vdd} {t4} {vdd} {t4+1u} 0)
vselb selb 0 pwl(0 0 {t1} 0 {t1+1u} {vdd} {t2} {vdd} {t2+1u} 0 {t4} 0 {t4+1u} {vdd})
vhld hld 0 pwl(0 0 {t2} 0 {t2+1u} {vdd} {t4+20u} {vdd} {t4+21u} 0)
vhldb hldb 0 pwl(0 0 10u {vdd} {t2} {vdd} {t2+1u} 0 {t4+20u} 0 {t4+21u} {vdd})
vpre pre 0 pwl(0 0 10u {vdd} {t1} {vdd} {t1+1u} 0)
vpreb preb 0 pwl(0 0 {t1} 0 {t1+1u} {vdd})
iin 0 iin dc {idc}
vout iout 0 0.5
x1 vdd vss iin iout iref rstb rst sel selb hld hldb pre preb rmsdc trim={trim}

.options reltol=$RELTOL abstol=$ABSTOL vntol=1e-7 method=gear
.tran {tstep} {tend} uic

* Check the reset reference line
.meas tran iref_pu find v(iref) at={t0-200u}
.meas tran iref_t0 find v(iref) at={t0}
.meas tran iref_flat_mv param='(iref_t0-iref_pu)*1e3'
.meas tran iref_ts find v(iref) at={ts}
.meas tran iref_t3 find v(iref) at={t3}

* Output and loop state
.meas tran iout_mean avg i(vout) from={tm} to={tend}
.meas tran iout_early avg i(vout) from={tm-1m} to={tm-1m+twin}
.meas tran iout_pp pp i(vout) from={tm} to={tend}
.meas tran vc_window find v(x1.vc) at={tm}

* Gates before, at the start and end of the reset under test and after its release
.meas tran fg1_before find v(x1.xm1.fg) at={t2+1.9u}
.meas tran fg1_start find v(x1.xm1.fg) at={ts}
.meas tran fg1_end find v(x1.xm1.fg) at={t3}
.meas tran fg1_off find v(x1.xm1.fg) at={t3+tedge+5u}
.meas tran fg1_step_mv param='(fg1_off-fg1_end)*1e3'
.meas tran fg2_before find v(x1.xm2.fg) at={t2+1.9u}
.meas tran fg2_start find v(x1.xm2.fg) at={ts}
.meas tran fg2_end find v(x1.xm2.fg) at={t3}
.meas tran fg2_off find v(x1.xm2.fg) at={t3+tedge+5u}
.meas tran fg2_step_mv param='(fg2_off-fg2_end)*1e3'
.meas tran fg3_before find v(x1.xm3.fg) at={t2+1.9u}
.meas tran fg3_start find v(x1.xm3.fg) at={ts}
.meas tran fg3_end find v(x1.xm3.fg) at={t3}
.meas tran fg3_off find v(x1.xm3.fg) at={t3+tedge+5u}
.meas tran fg3_step_mv param='(fg3_off-fg3_end)*1e3'
.meas tran fg4_before find v(x1.xm4.fg) at={t2+1.9u}
.meas tran fg4_start find v(x1.xm4.fg) at={ts}
.meas tran fg4_end find v(x1.xm4.fg) at={t3}
.meas tran fg4_off find v(x1.xm4.fg) at={t3+tedge+5u}
.meas tran fg4_step_mv param='(fg4_off-fg4_end)*1e3'
.meas tran fg5_before find v(x1.xm5.fg) at={t2+1.9u}
.meas tran fg5_start find v(x1.xm5.fg) at={ts}
.meas tran fg5_end find v(x1.xm5.fg) at={t3}
.meas tran fg5_off find v(x1.xm5.fg) at={t3+tedge+5u}
.meas tran fg5_step_mv param='(fg5_off-fg5_end)*1e3'
.meas tran fg6_before find v(x1.xm6.fg) at={t2+1.9u}
.meas tran fg6_start find v(x1.xm6.fg) at={ts}
.meas tran fg6_end find v(x1.xm6.fg) at={t3}
.meas tran fg6_off find v(x1.xm6.fg) at={t3+tedge+5u}
.meas tran fg6_step_mv param='(fg6_off-fg6_end)*1e3'
.meas tran g_before find v(x1.g) at={t2+1.9u}
.meas tran g6_before find v(x1.g6) at={t2+1.9u}
.meas tran g_start find v(x1.g) at={ts}
.meas tran g6_start find v(x1.g6) at={ts}
.meas tran g_end find v(x1.g) at={t3}
.meas tran g6_end find v(x1.g6) at={t3}
.meas tran g_off find v(x1.g) at={t3+tedge+5u}
.meas tran g6_off find v(x1.g6) at={t3+tedge+5u}
.meas tran g_step_mv param='(g_off-g_end)*1e3'
.meas tran g6_step_mv param='(g6_off-g6_end)*1e3'

* Sample the gates early in the reset under test, for the 1/e point
.meas tran fg1_e00 find v(x1.xm1.fg) at={ts+1u}
.meas tran fg1_e01 find v(x1.xm1.fg) at={ts+2u}
.meas tran fg1_e02 find v(x1.xm1.fg) at={ts+5u}
.meas tran fg1_e03 find v(x1.xm1.fg) at={ts+10u}
.meas tran fg1_e04 find v(x1.xm1.fg) at={ts+20u}
.meas tran fg1_e05 find v(x1.xm1.fg) at={ts+50u}
.meas tran fg1_e06 find v(x1.xm1.fg) at={ts+100u}
.meas tran fg2_e00 find v(x1.xm2.fg) at={ts+1u}
.meas tran fg2_e01 find v(x1.xm2.fg) at={ts+2u}
.meas tran fg2_e02 find v(x1.xm2.fg) at={ts+5u}
.meas tran fg2_e03 find v(x1.xm2.fg) at={ts+10u}
.meas tran fg2_e04 find v(x1.xm2.fg) at={ts+20u}
.meas tran fg2_e05 find v(x1.xm2.fg) at={ts+50u}
.meas tran fg2_e06 find v(x1.xm2.fg) at={ts+100u}
.meas tran fg3_e00 find v(x1.xm3.fg) at={ts+1u}
.meas tran fg3_e01 find v(x1.xm3.fg) at={ts+2u}
.meas tran fg3_e02 find v(x1.xm3.fg) at={ts+5u}
.meas tran fg3_e03 find v(x1.xm3.fg) at={ts+10u}
.meas tran fg3_e04 find v(x1.xm3.fg) at={ts+20u}
.meas tran fg3_e05 find v(x1.xm3.fg) at={ts+50u}
.meas tran fg3_e06 find v(x1.xm3.fg) at={ts+100u}
.meas tran fg4_e00 find v(x1.xm4.fg) at={ts+1u}
.meas tran fg4_e01 find v(x1.xm4.fg) at={ts+2u}
.meas tran fg4_e02 find v(x1.xm4.fg) at={ts+5u}
.meas tran fg4_e03 find v(x1.xm4.fg) at={ts+10u}
.meas tran fg4_e04 find v(x1.xm4.fg) at={ts+20u}
.meas tran fg4_e05 find v(x1.xm4.fg) at={ts+50u}
.meas tran fg4_e06 find v(x1.xm4.fg) at={ts+100u}
.meas tran fg5_e00 find v(x1.xm5.fg) at={ts+1u}
.meas tran fg5_e01 find v(x1.xm5.fg) at={ts+2u}
.meas tran fg5_e02 find v(x1.xm5.fg) at={ts+5u}
.meas tran fg5_e03 find v(x1.xm5.fg) at={ts+10u}
.meas tran fg5_e04 find v(x1.xm5.fg) at={ts+20u}
.meas tran fg5_e05 find v(x1.xm5.fg) at={ts+50u}
.meas tran fg5_e06 find v(x1.xm5.fg) at={ts+100u}
.meas tran fg6_e00 find v(x1.xm6.fg) at={ts+1u}
.meas tran fg6_e01 find v(x1.xm6.fg) at={ts+2u}
.meas tran fg6_e02 find v(x1.xm6.fg) at={ts+5u}
.meas tran fg6_e03 find v(x1.xm6.fg) at={ts+10u}
.meas tran fg6_e04 find v(x1.xm6.fg) at={ts+20u}
.meas tran fg6_e05 find v(x1.xm6.fg) at={ts+50u}
.meas tran fg6_e06 find v(x1.xm6.fg) at={ts+100u}
.meas tran g_e00 find v(x1.g) at={ts+1u}
.meas tran g6_e00 find v(x1.g6) at={ts+1u}
.meas tran g_e01 find v(x1.g) at={ts+2u}
.meas tran g6_e01 find v(x1.g6) at={ts+2u}
.meas tran g_e02 find v(x1.g) at={ts+5u}
.meas tran g6_e02 find v(x1.g6) at={ts+5u}
.meas tran g_e03 find v(x1.g) at={ts+10u}
.meas tran g6_e03 find v(x1.g6) at={ts+10u}
.meas tran g_e04 find v(x1.g) at={ts+20u}
.meas tran g6_e04 find v(x1.g6) at={ts+20u}
.meas tran g_e05 find v(x1.g) at={ts+50u}
.meas tran g6_e05 find v(x1.g6) at={ts+50u}
.meas tran g_e06 find v(x1.g) at={ts+100u}
.meas tran g6_e06 find v(x1.g6) at={ts+100u}

* Sample the gates during the reset under test at fixed fractions of tr, for the decay fit
.meas tran fg1_s00 find v(x1.xm1.fg) at={ts+0.001*tr}
.meas tran fg1_s01 find v(x1.xm1.fg) at={ts+0.003*tr}
.meas tran fg1_s02 find v(x1.xm1.fg) at={ts+0.01*tr}
.meas tran fg1_s03 find v(x1.xm1.fg) at={ts+0.02*tr}
.meas tran fg1_s04 find v(x1.xm1.fg) at={ts+0.03*tr}
.meas tran fg1_s05 find v(x1.xm1.fg) at={ts+0.05*tr}
.meas tran fg1_s06 find v(x1.xm1.fg) at={ts+0.07*tr}
.meas tran fg1_s07 find v(x1.xm1.fg) at={ts+0.1*tr}
.meas tran fg1_s08 find v(x1.xm1.fg) at={ts+0.15*tr}
.meas tran fg1_s09 find v(x1.xm1.fg) at={ts+0.2*tr}
.meas tran fg1_s10 find v(x1.xm1.fg) at={ts+0.3*tr}
.meas tran fg1_s11 find v(x1.xm1.fg) at={ts+0.4*tr}
.meas tran fg1_s12 find v(x1.xm1.fg) at={ts+0.6*tr}
.meas tran fg1_s13 find v(x1.xm1.fg) at={ts+0.8*tr}
.meas tran fg2_s00 find v(x1.xm2.fg) at={ts+0.001*tr}
.meas tran fg2_s01 find v(x1.xm2.fg) at={ts+0.003*tr}
.meas tran fg2_s02 find v(x1.xm2.fg) at={ts+0.01*tr}
.meas tran fg2_s03 find v(x1.xm2.fg) at={ts+0.02*tr}
.meas tran fg2_s04 find v(x1.xm2.fg) at={ts+0.03*tr}
.meas tran fg2_s05 find v(x1.xm2.fg) at={ts+0.05*tr}
.meas tran fg2_s06 find v(x1.xm2.fg) at={ts+0.07*tr}
.meas tran fg2_s07 find v(x1.xm2.fg) at={ts+0.1*tr}
.meas tran fg2_s08 find v(x1.xm2.fg) at={ts+0.15*tr}
.meas tran fg2_s09 find v(x1.xm2.fg) at={ts+0.2*tr}
.meas tran fg2_s10 find v(x1.xm2.fg) at={ts+0.3*tr}
.meas tran fg2_s11 find v(x1.xm2.fg) at={ts+0.4*tr}
.meas tran fg2_s12 find v(x1.xm2.fg) at={ts+0.6*tr}
.meas tran fg2_s13 find v(x1.xm2.fg) at={ts+0.8*tr}
.meas tran fg3_s00 find v(x1.xm3.fg) at={ts+0.001*tr}
.meas tran fg3_s01 find v(x1.xm3.fg) at={ts+0.003*tr}
.meas tran fg3_s02 find v(x1.xm3.fg) at={ts+0.01*tr}
.meas tran fg3_s03 find v(x1.xm3.fg) at={ts+0.02*tr}
.meas tran fg3_s04 find v(x1.xm3.fg) at={ts+0.03*tr}
.meas tran fg3_s05 find v(x1.xm3.fg) at={ts+0.05*tr}
.meas tran fg3_s06 find v(x1.xm3.fg) at={ts+0.07*tr}
.meas tran fg3_s07 find v(x1.xm3.fg) at={ts+0.1*tr}
.meas tran fg3_s08 find v(x1.xm3.fg) at={ts+0.15*tr}
.meas tran fg3_s09 find v(x1.xm3.fg) at={ts+0.2*tr}
.meas tran fg3_s10 find v(x1.xm3.fg) at={ts+0.3*tr}
.meas tran fg3_s11 find v(x1.xm3.fg) at={ts+0.4*tr}
.meas tran fg3_s12 find v(x1.xm3.fg) at={ts+0.6*tr}
.meas tran fg3_s13 find v(x1.xm3.fg) at={ts+0.8*tr}
.meas tran fg4_s00 find v(x1.xm4.fg) at={ts+0.001*tr}
.meas tran fg4_s01 find v(x1.xm4.fg) at={ts+0.003*tr}
.meas tran fg4_s02 find v(x1.xm4.fg) at={ts+0.01*tr}
.meas tran fg4_s03 find v(x1.xm4.fg) at={ts+0.02*tr}
.meas tran fg4_s04 find v(x1.xm4.fg) at={ts+0.03*tr}
.meas tran fg4_s05 find v(x1.xm4.fg) at={ts+0.05*tr}
.meas tran fg4_s06 find v(x1.xm4.fg) at={ts+0.07*tr}
.meas tran fg4_s07 find v(x1.xm4.fg) at={ts+0.1*tr}
.meas tran fg4_s08 find v(x1.xm4.fg) at={ts+0.15*tr}
.meas tran fg4_s09 find v(x1.xm4.fg) at={ts+0.2*tr}
.meas tran fg4_s10 find v(x1.xm4.fg) at={ts+0.3*tr}
.meas tran fg4_s11 find v(x1.xm4.fg) at={ts+0.4*tr}
.meas tran fg4_s12 find v(x1.xm4.fg) at={ts+0.6*tr}
.meas tran fg4_s13 find v(x1.xm4.fg) at={ts+0.8*tr}
.meas tran fg5_s00 find v(x1.xm5.fg) at={ts+0.001*tr}
.meas tran fg5_s01 find v(x1.xm5.fg) at={ts+0.003*tr}
.meas tran fg5_s02 find v(x1.xm5.fg) at={ts+0.01*tr}
.meas tran fg5_s03 find v(x1.xm5.fg) at={ts+0.02*tr}
.meas tran fg5_s04 find v(x1.xm5.fg) at={ts+0.03*tr}
.meas tran fg5_s05 find v(x1.xm5.fg) at={ts+0.05*tr}
.meas tran fg5_s06 find v(x1.xm5.fg) at={ts+0.07*tr}
.meas tran fg5_s07 find v(x1.xm5.fg) at={ts+0.1*tr}
.meas tran fg5_s08 find v(x1.xm5.fg) at={ts+0.15*tr}
.meas tran fg5_s09 find v(x1.xm5.fg) at={ts+0.2*tr}
.meas tran fg5_s10 find v(x1.xm5.fg) at={ts+0.3*tr}
.meas tran fg5_s11 find v(x1.xm5.fg) at={ts+0.4*tr}
.meas tran fg5_s12 find v(x1.xm5.fg) at={ts+0.6*tr}
.meas tran fg5_s13 find v(x1.xm5.fg) at={ts+0.8*tr}
.meas tran fg6_s00 find v(x1.xm6.fg) at={ts+0.001*tr}
.meas tran fg6_s01 find v(x1.xm6.fg) at={ts+0.003*tr}
.meas tran fg6_s02 find v(x1.xm6.fg) at={ts+0.01*tr}
.meas tran fg6_s03 find v(x1.xm6.fg) at={ts+0.02*tr}
.meas tran fg6_s04 find v(x1.xm6.fg) at={ts+0.03*tr}
.meas tran fg6_s05 find v(x1.xm6.fg) at={ts+0.05*tr}
.meas tran fg6_s06 find v(x1.xm6.fg) at={ts+0.07*tr}
.meas tran fg6_s07 find v(x1.xm6.fg) at={ts+0.1*tr}
.meas tran fg6_s08 find v(x1.xm6.fg) at={ts+0.15*tr}
.meas tran fg6_s09 find v(x1.xm6.fg) at={ts+0.2*tr}
.meas tran fg6_s10 find v(x1.xm6.fg) at={ts+0.3*tr}
.meas tran fg6_s11 find v(x1.xm6.fg) at={ts+0.4*tr}
.meas tran fg6_s12 find v(x1.xm6.fg) at={ts+0.6*tr}
.meas tran fg6_s13 find v(x1.xm6.fg) at={ts+0.8*tr}
.meas tran g_s00 find v(x1.g) at={ts+0.001*tr}
.meas tran g6_s00 find v(x1.g6) at={ts+0.001*tr}
.meas tran g_s01 find v(x1.g) at={ts+0.003*tr}
.meas tran g6_s01 find v(x1.g6) at={ts+0.003*tr}
.meas tran g_s02 find v(x1.g) at={ts+0.01*tr}
.meas tran g6_s02 find v(x1.g6) at={ts+0.01*tr}
.meas tran g_s03 find v(x1.g) at={ts+0.02*tr}
.meas tran g6_s03 find v(x1.g6) at={ts+0.02*tr}
.meas tran g_s04 find v(x1.g) at={ts+0.03*tr}
.meas tran g6_s04 find v(x1.g6) at={ts+0.03*tr}
.meas tran g_s05 find v(x1.g) at={ts+0.05*tr}
.meas tran g6_s05 find v(x1.g6) at={ts+0.05*tr}
.meas tran g_s06 find v(x1.g) at={ts+0.07*tr}
.meas tran g6_s06 find v(x1.g6) at={ts+0.07*tr}
.meas tran g_s07 find v(x1.g) at={ts+0.1*tr}
.meas tran g6_s07 find v(x1.g6) at={ts+0.1*tr}
.meas tran g_s08 find v(x1.g) at={ts+0.15*tr}
.meas tran g6_s08 find v(x1.g6) at={ts+0.15*tr}
.meas tran g_s09 find v(x1.g) at={ts+0.2*tr}
.meas tran g6_s09 find v(x1.g6) at={ts+0.2*tr}
.meas tran g_s10 find v(x1.g) at={ts+0.3*tr}
.meas tran g6_s10 find v(x1.g6) at={ts+0.3*tr}
.meas tran g_s11 find v(x1.g) at={ts+0.4*tr}
.meas tran g6_s11 find v(x1.g6) at={ts+0.4*tr}
.meas tran g_s12 find v(x1.g) at={ts+0.6*tr}
.meas tran g6_s12 find v(x1.g6) at={ts+0.6*tr}
.meas tran g_s13 find v(x1.g) at={ts+0.8*tr}
.meas tran g6_s13 find v(x1.g6) at={ts+0.8*tr}
.end
