# Mirror rows for the figure table's tests: one at three currents, one without conditions, one
# sampled with a statistic, one sampled without, and one of the FG bench, which the table leaves out

[[corner]]
name = "tt"
process = "tt"
vdd = 1.5
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.425
temp = 0
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.575
temp = 70
res = "bcs"
cap = "bcs"

[[spec]]
name = "fg_refresh_error"
figure = "fg.reset_error_mv"
cell = "fgmos2"
max = 0.36
unit = "mV"

[[spec]]
name = "reset_mirror_error"
figure = "mirror.reset_error_pct"
cell = "reset_mirror"
max = 0.5
unit = "%"
at = {iref = ["1n", "2n", "20n"]}

[[spec]]
name = "cap_array_error"
figure = "mirror.cap_error_pct"
cell = "cap_array"
max = 0.5
unit = "%"

[[spec]]
name = "output_mirror_sigma"
figure = "mirror.output_out1_pct"
cell = "output_mirror"
max = 0.35
unit = "%"
samples = 40
statistic = "sigma"
at = {iref = "1n"}

[[spec]]
name = "reset_out1_spread"
figure = "mirror.reset_out1_pct"
cell = "reset_mirror"
max = 1.5
unit = "%"
samples = 3
at = {iref = "1n"}
stretch = true
