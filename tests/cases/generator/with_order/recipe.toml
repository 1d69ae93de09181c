cell = "with_order"
kind = "logic"
order = ["first", "last"]

[[stage]]
name = "first"
devices = ["XMN0", "XMP0"]

[[stage]]
name = "last"
devices = ["XMN1", "XMP1"]

[pins.A]
direction = "input"
track = 4

[pins.X]
direction = "output"
track = 5
function = "A"
