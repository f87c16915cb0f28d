# receiver case: a row with min above max

[[spec]]
name   = "in_vth_rise"
min    = 2.0
max    = 0.8
