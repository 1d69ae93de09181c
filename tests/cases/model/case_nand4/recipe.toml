cell = "case_nand4"
kind = "logic"

[[stage]]
name = "nand"
devices = ["XMN0", "XMN1", "XMN2", "XMN3", "XMP0", "XMP1", "XMP2", "XMP3"]

[pins.A]
direction = "input"
track = 4

[pins.B]
direction = "input"
track = 6

[pins.C]
direction = "input"
track = 4

[pins.D]
direction = "input"
track = 6

[pins.Y]
direction = "output"
track = 5
function = "!(A&B&C&D)"

# opril widen (seed 1, limit 60) found no routing at the least width of 7 sites and one at 8
[routing]
sites = 1
