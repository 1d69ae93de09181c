cell = "input_track8"
kind = "logic"

[[stage]]
name = "inv"
devices = ["XMN0", "XMP0"]

[fold]
XMN0 = 2
XMP0 = 2

[pins.A]
direction = "input"
track = 8

[pins.Y]
direction = "output"
track = 5
function = "!A"
