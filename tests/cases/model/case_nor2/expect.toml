# A NOR2 of the kit's device sizes, routed and drawn. The kit's
# sg13g2_nor2_1 is 4 sites wide, and so is this one, with the pull-down
# Y (A) VSS (B) Y and the pull-up VDD (A) n1 (B) Y.
#
# With two access points kept for every pin (review finding DR14), the track
# model of this row is unsat: its three site boundaries at x = 0.48, 0.96 and
# 1.44 um serve A, B and Y, the only pad place of B that the plan offers
# (x = 1.175) reaches one of them, and the riser of Y at x = 1.725 is too
# close to 1.44 for a landing. The unsat rests on the plan's pad places and
# the grid, so it is a limit of the track model, and no rule of the template
# is shown to forbid a routing at 4 sites. The case stays a listed miss with
# this cause. The unsat case of DR9 is case_pass_chain.
miss = { says = "unsat", reason = "at 4 sites the track model, held to the plan's pad places, finds no routing that keeps two access points on the site boundaries for each of A, B and Y" }

[stage.nor]
sites = 4

[row]
drawn = 4

[track]
says = "found"
