cell = "case_buf_few_tracks"
kind = "logic"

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

# only the PMOS gate row, where the riser of y can take no via beside the pad of A
[routing]
tracks = [6, 6]
