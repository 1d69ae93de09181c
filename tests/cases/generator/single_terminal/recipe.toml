cell = "single_terminal"
kind = "logic"

[[stage]]
name = "inv"
devices = ["XMN0", "XMP0"]

[pins.A]
direction = "input"
track = 4

[pins.Y]
direction = "output"
track = 5
function = "!A"
