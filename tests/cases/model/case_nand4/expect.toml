# A four-input NAND of the kit's device sizes, with the pins of A and C on
# track 4 and those of B and D on track 6. Its stage is 7 sites wide; the kit's
# sg13g2_nand4_1 is 6. opril widen (seed 1, limit 60) found the track model
# unsat at every width from 7 to 11 sites, with two layers and with Metal3,
# and the same cell with A and B on track 4 and C and D on track 6 routed at
# 7 sites. The cause is not found yet.
miss = { word = "unsat", reason = "the track model is unsat at every width from 7 to 11 sites with these pin tracks, with and without Metal3, and routes at 7 sites with A and B on track 4; the cause is not found" }

[stage.nand]
sites = 7

[row]
least = 7
drawn = 7

[track]
says = "found"
