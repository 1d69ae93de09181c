cell = "case_inv_chain"
kind = "logic"
order = ["first", "middle", "last"]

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

# one trunk a net, so that a routing has exactly one trunk for y1 and one for y2
[routing]
trunks = 1
