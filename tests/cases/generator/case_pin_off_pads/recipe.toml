cell = "case_pin_off_pads"
kind = "logic"

[[stage]]
name = "first"
devices = ["XMN0", "XMP0", "XMN1"]

[[stage]]
name = "last"
devices = ["XMN2", "XMP2"]

[pins.A]
direction = "input"
track = 4

[pins.G]
direction = "input"
track = 6

[pins.X]
direction = "output"
track = 5
function = "A&G"
