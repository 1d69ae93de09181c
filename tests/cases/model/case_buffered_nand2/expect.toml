# The NAND2 between two inverters shares VDD on both sides only with VDD at
# both ends of its pull-up (DR4, DR10). The stage model must list both pull-up
# orders, and the row must place the one with VDD at both ends.

[stage.nand]
sites = 5
p_ends = [["Y", "Y"], ["VDD", "VDD"]]

[row.ends.nand]
p = ["VDD", "VDD"]

[track]
says = "found"
