include = "signoff/vread_dac.limits.toml"

[library]
cells = ["gate_inv", "dac_decoder", "vread_dac"]
layout = "build/gds/{cell}.gds"

[[cell]]
name = "gate_inv"
layout = ""

[[cell]]
name = "vread_dac"
parasitics = "rc"

[[cell]]
name = "dac_decoder"
layout = ""
