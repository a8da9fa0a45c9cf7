# corner crossings, run outside CI by make crossings
include = "signoff/serldo.toml"
name = "serldo_crossings"

[[corner]]
name = "ff_hot_lowv"
process = "ff"
vdd = 1.6
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.6
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.95
temp = -20
res = "low"
cap = "low"

[[corner]]
name = "ss_cold_rclow"
process = "ss"
vdd = 1.6
temp = -20
res = "low"
cap = "low"

[[corner]]
name = "ff_hot_rchigh"
process = "ff"
vdd = 1.95
temp = 85
res = "high"
cap = "high"

[[corner]]
name = "tt_rchigh"
process = "tt"
vdd = 1.8
temp = 27
res = "high"
cap = "high"
