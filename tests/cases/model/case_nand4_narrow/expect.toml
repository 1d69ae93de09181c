# The four-input NAND of case_nand4 with no site added to its least width of
# 7 sites, one site too narrow for its routing: the track model must be proved
# unsat, and the build stops there rather than drawing a wider cell (DR9).
[stage.nand]
sites = 7

[track]
says = "unsat"
