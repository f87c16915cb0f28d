# Case limits file of the corner reader
kind = "cells"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 25
params  = {vddio = 3.3}
lib     = ["lib/skidpad_tt.lib"]

[[corner]]
name    = "ff"   # fast corner
process = "ff"
vdd     = 1.32
temp    = -40
params  = {vddio = 3.6}
lib     = ["lib/skidpad_ff.lib"]

[[spec]]
name   = "out_16ma_vol"
figure = "out_16ma_dc.vol"
max    = 0.4
