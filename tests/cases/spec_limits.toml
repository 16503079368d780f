kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "ref_startup"
figure = "startup.settle_us"
max = 100
unit = "us"
at = {tramp = [1e-5, 1e-2]}

[[spec]]
name = "ramp_10us_release"
figure = "ramp.release_us"
max = 200
unit = "us"
at = {tramp = 1e-5}

[[spec]]
name = "ramp_10ms_release"
figure = "ramp.release_us"
max = 200
unit = "us"
at = {tramp = 1e-2}

[[spec]]
name = "iq_typ"
figure = "iq.iq_na"
max = 500
unit = "nA"

[[spec]]
name = "iq_fast_hot"
figure = "iq.iq_na"
max = 1500
unit = "nA"
stretch = true

[[spec]]
name = "ref_loop_pm"
figure = "loop.pm_deg"
min = 45
unit = "deg"
