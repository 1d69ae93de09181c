# The four-input NAND of case_nand4 with no site added to its least width of
# 7 sites. On the first routing grid it was one site too narrow and its track
# model was proved unsat (DR9). Since the grid keeps the site boundaries near
# the pins for their access points, the same row routes at 7 sites, and the
# unsat case of DR9 is case_pass_chain.
[stage.nand]
sites = 7

[track]
says = "found"
