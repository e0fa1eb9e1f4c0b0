kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -20

[[spec]]
name = "startup_margin"
figure = "margin.margin"
min = 1.5
corners = ["ss_cold"]
samples = 2
at = { range_sel = 0, coil_nh = 31 }

[[spec]]
name = "startup_time"
figure = "tran.t90_ns"
max = 500
unit = "ns"
at = { range_sel = 0, coil_nh = [38, 31] }

[[spec]]
name = "range_ratio"
figure = "ratio.ratio"
min = 1.10
max = 1.20
at = { coil_nh = [38, 31] }

[[spec]]
name = "supply_pushing"
figure = "push.push_pct"
max = 3
unit = "%"
at = { range_sel = [0, 1], coil_nh = [38, 31] }

[[spec]]
name = "model_frequency"
figure = "model.f_err_pct"
min = -2
max = 2
unit = "%"
