cell = "case_aoi21"
kind = "logic"

[[stage]]
name = "aoi"
devices = ["XMN0", "XMN1", "XMN2", "XMP0", "XMP1", "XMP2"]

[pins.A1]
direction = "input"
track = 4

[pins.A2]
direction = "input"
track = 6

[pins.B1]
direction = "input"
track = 4

[pins.Y]
direction = "output"
track = 5
function = "!((A1&A2)|B1)"
