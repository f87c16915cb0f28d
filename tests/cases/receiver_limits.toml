# receiver case: two locked rows and one other

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 25
params  = {vddio = 3.3}

[[spec]]
name   = "in_vth_rise"
figure = "in_dc.vth_rise"
cell   = "skidpad_in"
min    = 0.8
max    = 2.0
unit   = "V"
at     = {temp = [-40, 125], vddio = [3.0, 3.6]}

[[spec]]
name   = "in_vth_fall"
figure = "in_dc.vth_fall"
cell   = "skidpad_in"
min    = 0.9   # differs from the rise row so that a mix-up shows
max    = 1.9
unit   = "V"

[[spec]]
name   = "bidir_vth_rise"
min    = 0.5
max    = 2.5
