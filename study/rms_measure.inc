* RMS bench figures over the window from tm to tend, for an input of irms
.meas tran iout_mean avg i(vout) from={tm} to={tend}
.meas tran iout_pp pp i(vout) from={tm} to={tend}
.meas tran supply_mean avg i(vdd) from={tm} to={tend}
.meas tran rms_error_pct param='abs(iout_mean-irms)/irms*100'
.meas tran rms_error_signed_pct param='(iout_mean-irms)/irms*100'
.meas tran ripple_pct param='iout_pp/iout_mean*100'
.meas tran supply_na param='-supply_mean*1e9'
.meas tran window_start_ms param='tm*1e3'
