include = "limits.toml"

[library]
cells = ["fantail_core", "fantail_buf"]

[[bench]]
name = "push"
deck = "bench/push.sp"

[[spec]]
name = "idle_current"
figure = "idle.idle_ua"
max = 1
unit = "uA"
corners = ["tt"]
