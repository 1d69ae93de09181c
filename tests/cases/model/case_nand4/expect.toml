# A four-input NAND of the kit's device sizes. Its stage is 7 sites wide, and
# its routing needs one site more (DR9): case_nand4_narrow is the same cell
# without the added site and must be unsat. The kit's sg13g2_nand4_1 is 6 sites
# wide.
[stage.nand]
sites = 7

[row]
least = 7
drawn = 8

[track]
says = "found"
