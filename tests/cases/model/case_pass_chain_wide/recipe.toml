cell = "case_pass_chain_wide"
kind = "logic"

[routing]
sites = 1

[[stage]]
name = "pass"
devices = ["XMN0", "XMN1", "XMP0", "XMP1"]

# The gates are on the outputs X and Z, so that every net has a driver, and
# the pins have no logic function. The recipe needs one for each output, and
# the model test reads none.
[pins.X]
direction = "output"
track = 5
function = "0"

[pins.Y]
direction = "output"
track = 5
function = "0"

[pins.Z]
direction = "output"
track = 5
function = "0"
