# crossings rows with eased, changed and unknown bounds
[[spec]]
name = "trip1"
figure = "thresh.trip1_ua"
min = 1.1921
max = 2.5
unit = "uA"

[[spec]]
name = "loop_pm"
figure = "stab.reg_pm_deg"
unit = "deg"

[[spec]]
name = "sense_error"
figure = "sense.err_abs_pct"
max = 1.5

[[spec]]
name = "res_ripple"
figure = "reg.ripple_mv"
max = 14
