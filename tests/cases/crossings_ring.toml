# Passives against transistors, drawn ring
include = "signoff/ring.toml"

# Fast transistors, slow passives, at the fast corner's supplies and temperature
[[corner]]
name = "fast_wcs_passives"
process = "ff"
vdd = 1.26
temp = -40
res = "wcs"
cap = "wcs"
hbt = "bcs"
params = {vdd33 = 3.465}

# Slow transistors, fast passives, at the slow corner's supplies and temperature
[[corner]]
name = "slow_bcs_passives"
process = "ss"
vdd = 1.14
temp = 85
res = "bcs"
cap = "bcs"
hbt = "wcs"
params = {vdd33 = 3.135}
