[[corner]]
name = "hot"
process = "ss"
vdd = 1.1
temp = 70
res = "bcs"
params = {vlogic = 1.26}

[[corner]]
name = "cold"
process = "ff"
vdd = 1.32
temp = 0
params = {vlogic = 1.14}

[[spec]]
name = "psrr_10k"
figure = "ac_loop.psrr_10k_db"
min = 38

[[spec]]
name = "psrr_10k_stretch"
figure = "ac_loop.psrr_10k_db"
min = 46
stretch = true

[[spec]]
name = "ota_pm_int1"
figure = "ota_pm.int1_pm_deg"
min = 60

[[spec]]
name = "power"
figure = "tran.power_uw"
max = 250
corners = ["typ"]

[[spec]]
name = "bias_start"
figure = "bias_start.start_us"
max = 2

[[spec]]
name = "bias_start_slow"
figure = "bias_start.start_us"
max = 2
at = {tramp = "1m"}

[[spec]]
name = "psrr_10k_mismatch"
figure = "ac_loop.psrr_10k_db"
min = 38
samples = 4
corners = ["hot"]
