# the DAC's limits with highest_code given as a max

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "typical"
process = "tt"
vdd = 1.2
temp = 27
params = {vbl = 0.3, rbl = 10000, cbl = 1e-13, rvread = 20000, cvread = 5e-13, vbody = 0}

[[corner]]
name = "slow"
process = "ss"
res = "wcs"
vdd = 1.14
temp = 27
params = {vbl = 0.3, rbl = 10000, cbl = 1e-13, rvread = 20000, cvread = 5e-13, vbody = 0}

[[corner]]
name = "fast"
process = "ff"
res = "bcs"
vdd = 1.26
temp = 27
params = {vbl = 0.3, rbl = 10000, cbl = 1e-13, rvread = 20000, cvread = 5e-13, vbody = 0}

[[spec]]
name = "lowest_code"
figure = "dac.lowest_code_v"
max = 0.95
unit = "V"
cell = "vread_dac"
at = {temp = [0, 27, 85]}

[[spec]]
name = "highest_code"
figure = "dac.highest_code_v"
max = 1.10
unit = "V"
cell = "vread_dac"
at = {temp = [0, 27, 85]}

[[spec]]
name = "largest_code_step"
figure = "dac.largest_step_mv"
max = 10
unit = "mV"
cell = "vread_dac"
at = {temp = [0, 27, 85]}

[[spec]]
name = "output_resistance"
figure = "dac.output_resistance_kohm"
max = 20
unit = "kOhm"
cell = "vread_dac"
at = {temp = [0, 27, 85]}

[[spec]]
name = "enabled_current"
figure = "dac.enabled_current_ua"
max = 25
unit = "uA"
cell = "vread_dac"
at = {temp = [0, 27, 85]}

[[spec]]
name = "wake_time"
figure = "dac_wake.wake_ns"
max = 1000
unit = "ns"
cell = "vread_dac"
at = {temp = [0, 27, 85]}
