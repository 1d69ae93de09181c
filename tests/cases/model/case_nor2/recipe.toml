cell = "case_nor2"
kind = "logic"

[[stage]]
name = "nor"
devices = ["XMN0", "XMN1", "XMP0", "XMP1"]

[pins.A]
direction = "input"
track = 4

[pins.B]
direction = "input"
track = 6

[pins.Y]
direction = "output"
track = 5
function = "!(A|B)"
