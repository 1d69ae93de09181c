# An AND-OR-invert of the kit's device sizes, routed and drawn. The kit's
# sg13g2_a21oi_1 is 5 sites wide; this one takes 6, with the pull-down
# VSS (A2) n1 (A1) Y (B1) VSS and the pull-up n2 (A1) VDD (A2) n2 (B1) Y, whose
# signal contacts between gates of two nets need the 0.78 um pitch.
miss = { says = "hint", reason = "the guide ends its 1500 rounds with A1 and A2 within M1.b of each other on track 4 and with too few access points for A1 and A2, so its hint breaks those constraints; a repair within one site routes the cell" }

[stage.aoi]
sites = 6

[row]
drawn = 6

[track]
says = "found"
