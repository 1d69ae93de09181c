# A NAND2 pull-up drawn either way takes the same width, and only the order
# with VDD at both ends can share diffusion with a neighbour's VDD.
[stage.nand]
sites = 4
p_ends = [["Y", "Y"], ["VDD", "VDD"]]
n_ends = [["VSS", "Y"], ["Y", "VSS"]]
