kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {vddd = 1.2}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 2.7
temp = 125
res = "wcs"
params = {vddd = 1.08}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.6
temp = -40
res = "bcs"
params = {vddd = 1.32}

[[spec]]
name = "iq_output"
figure = "iq.iq_out_ua"
min = 42
max = 78
unit = "uA"
about = "output-stage quiescent current"

[[spec]]
name = "settle_rise"
figure = "step.t_settle_rise_us"
max = 3
unit = "us"
about = "1 V rising step"

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"
about = "follower loop"
at = {rl = ["10k", "1T"]}

[[spec]]
name = "offset_sigma"
figure = "offset.vos_mv"
max = 3
unit = "mV"
about = "input offset"
samples = 4
statistic = "sigma"
corners = ["tt"]

[[spec]]
name = "model_icarus"
figure = "model.settle_err_icarus_pct"
max = 15
unit = "%"
about = "model against transistors"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
about = "self-checking bench"
corners = ["tt"]
