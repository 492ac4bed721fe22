include = "tests/cases/datasheet/sheet.limits.toml"

[library]
cells = ["ishp_lvlshift"]
layout = "build/gds/{cell}.gds"
parasitics = "c"

[[spec]]
name = "iq_mismatch"
figure = "iq.iq_out_ua"
min = 42
max = 78
unit = "uA"
about = "quiescent current over mismatch"
samples = 3
corners = ["tt"]

[[spec]]
name = "shortcircuit_current"
figure = "shortcircuit.isc_ma"
max = 20
unit = "mA"
about = "OUT shorted to a rail"
at = {rail = [0, 1]}
