# FG rows for the figure table's tests: one at every corner, one at tt only, one printed only,
# and one of another bench, which the table leaves out

[[spec]]
name = "fg_refresh_error"
figure = "fg.reset_error_mv"
cell = "fgmos2"
max = 0.36
unit = "mV"

[[spec]]
name = "fg2_w1_error"
figure = "fg.fg2_w1_error_pct"
cell = "fgmos2"
max = 12
unit = "%"
corners = ["tt"]
reason = "the designed weight uses the typical gate and MIM capacitance"

[[spec]]
name = "fg_injection"
figure = "fg.fg2_injection_mv"
cell = "fgmos2"
max = 36
unit = "mV"
stretch = true

[[spec]]
name = "rms_error"
figure = "rms.error_pct"
cell = "rmsdc"
max = 5
unit = "%"
