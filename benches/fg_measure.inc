* FG bench figures, from the gate voltages of the bench instances
* The FG bench and its test deck share these lines, and the times below are the bench's.

* Hold node against the drain before the hold is switched in; a start that ngspice found by
* pseudo-transient leaves them apart
.meas tran hold_start find v(h2) at=9u
.meas tran drain_start find v(d2) at=9u
.meas tran hold_start_error_mv param='1000*abs(hold_start-drain_start)'

* Gate recovery at the end of the refresh pulse
.meas tran vgood find v(xgood.fg) at=39.9u
.meas tran vhigh find v(xhigh.fg) at=39.9u
.meas tran vlow find v(xlow.fg) at=39.9u
.meas tran reset_error_mv param='1000*max(abs(vhigh-vgood), abs(vlow-vgood))'
.meas tran vgood0 find v(xgood0.fg) at=39.9u
.meas tran vhigh0 find v(xhigh0.fg) at=39.9u
.meas tran vlow0 find v(xlow0.fg) at=39.9u
.meas tran shift_high find v(xhigh.fg) at=29.9u
.meas tran disturb_mv param='1000*abs(shift_high-vgood)'
.meas tran reset_error_0v_mv param='1000*max(abs(vhigh0-vgood0), abs(vlow0-vgood0))'

* Gate step of the -1 V, 1 us release, against the held drain
.meas tran g2a find v(xref2.fg) at=500u
.meas tran d2a find v(d2) at=500u
.meas tran fg2_injection_mv param='1000*abs(g2a-d2a)'

* Gate step of the release from 0 V over 100 us, from 1 us before the ramp to its end
.meas tran release2a find v(xrelease2.fg) at=1999u
.meas tran release2b find v(xrelease2.fg) at=2100u
.meas tran fg2_release_step_mv param='1000*abs(release2b-release2a)'
.meas tran release3a find v(xrelease3.fg) at=1999u
.meas tran release3b find v(xrelease3.fg) at=2100u
.meas tran fg3_release_step_mv param='1000*abs(release3b-release3a)'

* Leakage into each gate at its operating point, its capacitance from the 1 V/ms ramp, and the
* drift that the two give; a positive leak_fa charges the gate up
.meas tran leak2 find i(vleak2) at=0
.meas tran ramp2 find i(vleak2) at=405u
.meas tran fg2_leak_fa param='leak2*1e15'
.meas tran fg2_gate_cap_ff param='(leak2-ramp2)/1e3*1e15'
.meas tran fg2_drift_mv_s param='abs(leak2)/(fg2_gate_cap_ff*1e-15)*1e3'
.meas tran leak3 find i(vleak3) at=0
.meas tran ramp3 find i(vleak3) at=405u
.meas tran fg3_leak_fa param='leak3*1e15'
.meas tran fg3_gate_cap_ff param='(leak3-ramp3)/1e3*1e15'
.meas tran fg3_drift_mv_s param='abs(leak3)/(fg3_gate_cap_ff*1e-15)*1e3'

* Weights from the gate's step, 20 us after each input step
.meas tran a21 find v(xref2.fg) at=590u
.meas tran b21 find v(xref2.fg) at=620u
.meas tran a22 find v(xref2.fg) at=790u
.meas tran b22 find v(xref2.fg) at=820u
.meas tran a31 find v(xref3.fg) at=590u
.meas tran b31 find v(xref3.fg) at=620u
.meas tran a32 find v(xref3.fg) at=790u
.meas tran b32 find v(xref3.fg) at=820u
.meas tran a33 find v(xref3.fg) at=990u
.meas tran b33 find v(xref3.fg) at=1020u
.meas tran fg2_w1 param='(b21-a21)/vstep'
.meas tran fg2_w2 param='(b22-a22)/vstep'
.meas tran fg3_w1 param='(b31-a31)/vstep'
.meas tran fg3_w2 param='(b32-a32)/vstep'
.meas tran fg3_w3 param='(b33-a33)/vstep'

* Errors against the designed weights, and the spread between inputs
.meas tran fg2_w1_error_pct param='abs(fg2_w1/fgmos2_w1_design-1)*100'
.meas tran fg2_w2_error_pct param='abs(fg2_w2/fgmos2_w2_design-1)*100'
.meas tran fg3_w1_error_pct param='abs(fg3_w1/fgmos3_w1_design-1)*100'
.meas tran fg3_w2_error_pct param='abs(fg3_w2/fgmos3_w2_design-1)*100'
.meas tran fg3_w3_error_pct param='abs(fg3_w3/fgmos3_w3_design-1)*100'
.meas tran fg2_spread_pct param='abs(fg2_w1-fg2_w2)/(fg2_w1+fg2_w2)*200'
.meas tran fg3_spread_pct param='(max(max(fg3_w1,fg3_w2),fg3_w3)-min(min(fg3_w1,fg3_w2),fg3_w3))*300/(fg3_w1+fg3_w2+fg3_w3)'
