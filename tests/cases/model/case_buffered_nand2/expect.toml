# The NAND2 between two inverters shares VDD on both sides only with VDD at
# both ends of its pull-up, which its first order does not have (DR4).

[stage.nand]
sites = 5
p_ends = [["Y", "Y"], ["VDD", "VDD"]]

[row]
not_first = ["nand"]

[track]
says = "solved"

[miss]
says = "unsat"
reason = "the track model finds no routing for this three-stage cell; the tie-band strap on the only shared VDD column and the pads beside it leave no room for Y"
