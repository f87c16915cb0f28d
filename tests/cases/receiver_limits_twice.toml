# receiver case: a row named twice

[[spec]]
name   = "in_vth_rise"
min    = 0.8
max    = 2.0

[[spec]]
name   = "in_vth_rise"
min    = 0.8
max    = 2.1
