cell = "undriven_buffer"
kind = "logic"

[[stage]]
name = "input"
devices = ["XMN0", "XMP0"]

[[stage]]
name = "output"
devices = ["XMN1", "XMP1"]

[pins.A]
direction = "input"
track = 6

[pins.X]
direction = "output"
track = 5
function = "A"
