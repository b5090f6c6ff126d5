* FG bench figures, from the gate voltages of the bench instances
* The FG bench and its test deck share these lines.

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

* Gate drift with the switch off, from 1 ms to 101 ms
.meas tran g2a find v(xref2.fg) at=1m
.meas tran g2b find v(xref2.fg) at=101m
.meas tran g3a find v(xref3.fg) at=1m
.meas tran g3b find v(xref3.fg) at=101m
.meas tran fg2_drift_mv_s param='abs(g2b-g2a)/100e-3*1000'
.meas tran fg3_drift_mv_s param='abs(g3b-g3a)/100e-3*1000'

* Gate step when the switch turns off, against the held drain
.meas tran d2a find v(d2) at=1m
.meas tran fg2_injection_mv param='1000*abs(g2a-d2a)'

* Weights from the gate's step, 20 us after each input step
.meas tran a21 find v(xref2.fg) at=101.99m
.meas tran b21 find v(xref2.fg) at=102.02m
.meas tran a22 find v(xref2.fg) at=102.99m
.meas tran b22 find v(xref2.fg) at=103.02m
.meas tran a31 find v(xref3.fg) at=101.99m
.meas tran b31 find v(xref3.fg) at=102.02m
.meas tran a32 find v(xref3.fg) at=102.99m
.meas tran b32 find v(xref3.fg) at=103.02m
.meas tran a33 find v(xref3.fg) at=103.99m
.meas tran b33 find v(xref3.fg) at=104.02m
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
