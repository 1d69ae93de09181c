# The four-input NAND of case_nand4 with no site added to its least width of
# 7 sites. On the first routing grid it was one site too narrow and its track
# model was proved unsat (DR9). Since the grid keeps the site boundaries near
# the pins for their access points, the same row routes at 7 sites, and the
# unsat case of DR9 is case_pass_chain.
miss = { says = "hint", reason = "the guide ends its 1500 rounds with a pad of B and a node of A within M1.b of each other on track 4, because A takes the access point between the two pads of that track when its own Metal2 up the column at x = 0.48 um blocks its points there; its hint breaks that spacing and the access of A, B and C, and the repair frees every net and the whole model routes" }

[stage.nand]
sites = 7

[track]
says = "found"
