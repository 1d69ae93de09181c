# A NOR2 of the kit's device sizes, routed and drawn. The kit's
# sg13g2_nor2_1 is 4 sites wide, and so is this one, with the pull-down
# Y (A) VSS (B) Y and the pull-up VDD (A) n1 (B) Y.
[stage.nor]
sites = 4

[row]
drawn = 4

[track]
says = "found"
