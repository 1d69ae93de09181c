# The kit's sg13g2_nand2_1 is 4 sites wide, the target of this case. The stage
# takes 5 sites, because the pull-up needs 1.59 um between its outer Activ
# edges (below) and 0.18 um of PMOS Activ to each cell side (pSD.c, since a tap
# beside it has no pSD): 1.95 um against the 1.92 um of 4 sites.
miss = { says = "wrong", reason = "5 sites against the kit's 4: the PMOS Activ keeps 0.18 um from each cell side for pSD.c and the signal contact between two gates of two nets needs a 0.78 um pitch" }

# A NAND2 pull-up drawn either way takes the same width, and only the order
# with VDD at both ends can share diffusion with a neighbour's VDD.
#
# Width worked out from the pitch rules in doc/template.md (lengths in um):
#   Y (A) VDD (B) Y:   end reach of a signal 0.39 + 0.08 + 0.07 = 0.54, twice,
#                      and the shared VDD between two gates 0.51: 1.59
#   VDD (A) Y (B) VDD: end reach of a supply 0.255 + 0.08 + 0.07 = 0.405, twice,
#                      and the shared Y between two gates of two nets 0.78: 1.59
#   with 0.18 of PMOS Activ margin at each side: 1.95 um, which is 5 sites of 0.48.
#   The pull-down VSS (B) n1 (A) Y needs 0.405 + 0.48 + 0.54 + 2 x 0.105 = 1.635 um, 4 sites.
[stage.nand]
sites = 5
p_ends = [["Y", "Y"], ["VDD", "VDD"]]
n_ends = [["VSS", "Y"], ["Y", "VSS"]]

[row]
drawn = 4

[track]
says = "found"
