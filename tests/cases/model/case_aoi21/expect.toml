# An AND-OR-invert of the kit's device sizes, routed and drawn. The kit's
# sg13g2_a21oi_1 is 5 sites wide; this one takes 6, with the pull-down
# VSS (A2) n1 (A1) Y (B1) VSS and the pull-up n2 (A1) VDD (A2) n2 (B1) Y, whose
# signal contacts between gates of two nets need the 0.78 um pitch.
[stage.aoi]
sites = 6

[row]
drawn = 6

[track]
says = "found"
