# The four-input NAND of case_nand4 with no site added to its least width of
# 7 sites. On the first routing grid it was one site too narrow and its track
# model was proved unsat (DR9). Since the grid keeps the site boundaries near
# the pins for their access points, the same row routes at 7 sites, and the
# unsat case of DR9 is case_pass_chain.
miss = { says = "hint", reason = "the guide ends its 1500 rounds with the pads and wires of A, B, C and D contested on tracks 3 to 5, so its hint breaks those constraints; the repair frees every net and the whole model routes" }

[stage.nand]
sites = 7

[track]
says = "found"
