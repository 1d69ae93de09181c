cell = "case_inv_track7"
kind = "logic"

[[stage]]
name = "inv"
devices = ["XMN0", "XMP0"]

[fold]
XMN0 = 2
XMP0 = 2

[pins.A]
direction = "input"
track = 7

[pins.Y]
direction = "output"
track = 5
function = "!A"
