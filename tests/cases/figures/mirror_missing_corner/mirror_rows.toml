# Mirror rows for the figure table's tests: one whose run failed at one corner and current, one
# measured at two corners only, and a sampled row whose seventh sample gave no value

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
name = "reset_mirror_error"
figure = "mirror.reset_error_pct"
cell = "reset_mirror"
max = 0.5
unit = "%"
at = {iref = ["1n", "2n", "20n"]}

[[spec]]
name = "output_mirror_match"
figure = "mirror.output_match_pct"
cell = "output_mirror"
max = 0.1
unit = "%"
at = {iref = ["1n", "2n", "20n"]}
corners = ["tt", "ff_hot"]
reason = "the slow corner moves the diode and the copy together"

[[spec]]
name = "reset_out1_sigma"
figure = "mirror.reset_out1_pct"
cell = "reset_mirror"
max = 0.5
unit = "%"
samples = 40
statistic = "sigma"
at = {iref = "1n"}
stretch = true
