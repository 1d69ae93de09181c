cell = "case_inv_chain"
kind = "logic"

[[stage]]
name = "first"
devices = ["XMN0", "XMP0"]

[[stage]]
name = "middle"
devices = ["XMN1", "XMP1"]

[[stage]]
name = "last"
devices = ["XMN2", "XMP2"]

[pins.A]
direction = "input"
track = 4

[pins.X]
direction = "output"
track = 5
function = "!A"
