cell = "case_tg_latch"
kind = "logic"

[[stage]]
name = "input"
devices = ["XMN0", "XMP0", "XMN1", "XMP1"]

[[stage]]
name = "clock"
devices = ["XMN2", "XMP2"]

[[stage]]
name = "hold"
devices = ["XMN3", "XMP3"]

[[stage]]
name = "back"
devices = ["XMN4", "XMP4", "XMN5", "XMP5"]

[[stage]]
name = "output"
devices = ["XMN6", "XMP6"]

[pins.D]
direction = "input"
track = 4

[pins.GATE]
direction = "input"
track = 6

[pins.Q]
direction = "output"
track = 5
function = "D"
