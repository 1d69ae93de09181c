# case_mux2 recipe, the kit's sg13g2_mux2_1 in three stages
cell = "case_mux2"
kind = "logic"

[[stage]]
name = "select"
devices = ["XMN0", "XMP0"]

[[stage]]
name = "mux"
devices = ["XMN1", "XMN2", "XMN3", "XMN4", "XMP1", "XMP2", "XMP3", "XMP4"]

[[stage]]
name = "output"
devices = ["XMN5", "XMP5"]

[pins.A0]
direction = "input"
track = 4

# A1 stands in the PMOS pad row and S in the NMOS one. With A0 and A1 on track 4 and S on track 6, opril widen
# (seed 1, limit 60, track limit 20) found no routing at 11, 12 or 13 sites and one at 14.
[pins.A1]
direction = "input"
track = 6

[pins.S]
direction = "input"
track = 4

[pins.X]
direction = "output"
track = 5
function = "(S&A1)|(!S&A0)"
