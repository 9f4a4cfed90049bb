# The record script's test corners
kind = "models"
kit = "sky130"

[[corner]]
name = "ss_lv_hot_caplow"
process = "ss"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ff_lv_cold_caphigh"
process = "ff"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_hv_cold_caphigh"
process = "ss"
vdd = 1.98
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hv_hot_caplow"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"
