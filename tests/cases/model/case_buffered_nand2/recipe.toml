cell = "case_buffered_nand2"
kind = "logic"

[[stage]]
name = "first"
devices = ["XMN2", "XMP2"]

[[stage]]
name = "nand"
devices = ["XMN0", "XMN1", "XMP0", "XMP1"]

[[stage]]
name = "last"
devices = ["XMN3", "XMP3"]

[pins.C]
direction = "input"
track = 4

[pins.B]
direction = "input"
track = 6

[pins.X]
direction = "output"
track = 5
function = "!C&B"
