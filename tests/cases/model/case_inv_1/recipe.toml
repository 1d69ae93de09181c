cell = "case_inv_1"
kind = "logic"

[[stage]]
name = "inv"
devices = ["XMN0", "XMP0"]

[pins.A]
direction = "input"
track = 6

[pins.Y]
direction = "output"
track = 5
function = "!A"
