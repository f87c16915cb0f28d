# receiver case: a row without its max

[[spec]]
name   = "in_vth_rise"
min    = 0.8
unit   = "V"
