# Test fixture: the sizer's spec pointed at the toy cells in cells/ (not the project's cells).
# Same corners and targets as sizer/spec.toml; three variables; a short search.

[paths]
cells = { pewlc_xcp = "cells/pewlc_xcp.spice", pewlc_dac = "cells/pewlc_dac.spice", pewlc_bank = "cells/pewlc_bank.spice" }
coil = "../../../spice/coil.spice"
models = "${PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"

[search]
nests = 6
pa = 0.25
beta = 1.5
step_scale = 0.01
generations = 1
seed = 1
fitness_stop = 0.0

[run]
edge = 1e-9
window = 200e-9
tran_step = 10e-12
ac_points = 801
ac_start = 1.5e9
ac_stop = 3.5e9
settle_tol = 0.10
swing_floor = 0.01
timeout = 300

[[corner]]
name = "tt"
section = "tt"
vdd = 1.8
temp = 27
passives = "nom"

[[corner]]
name = "ss_cold"
section = "ss"
vdd = 1.62
temp = -40
passives = "high"

[[corner]]
name = "ff_hot"
section = "ff"
vdd = 1.98
temp = 85
passives = "low"

[[target]]
name = "f_top"
figure = "f_b0_t8"
kind = "min"
limit = 2.60e9

[[target]]
name = "f_bottom"
figure = "f_b15_t8"
kind = "max"
limit = 2.29e9

[[target]]
name = "settle"
figure = "settle_b15_t15"
kind = "max"
limit = 75e-9

[[target]]
name = "swing"
figure = "swing_b15_t15"
kind = "min"
limit = 0.90

[[variable]]
name = "wp"
unit = "um"
lower = 100
upper = 800
start = 400
sets = [ { cell = "pewlc_xcp", instances = ["XMP1", "XMP2"], param = "W", finger = 5.0 } ]

[[variable]]
name = "wcf"
unit = "um"
lower = 20
upper = 300
start = 60
sets = [ { cell = "pewlc_xcp", instances = ["XCF?"], param = "W", finger = 5.0 } ]

[[variable]]
name = "wdac"
unit = "um"
lower = 20
upper = 200
start = 64
sets = [
  { cell = "pewlc_dac", instances = ["XMS0"], param = "W", finger = 4.0 },
  { cell = "pewlc_dac", instances = ["XMS1"], param = "W", scale = 2.0, finger = 4.0 },
  { cell = "pewlc_dac", instances = ["XMS2"], param = "W", scale = 4.0, finger = 4.0 },
  { cell = "pewlc_dac", instances = ["XMS3"], param = "W", scale = 8.0, finger = 4.0 },
  { cell = "pewlc_dac", instances = ["XMREF"], param = "W", scale = 0.1875, finger = 4.0 },
]
