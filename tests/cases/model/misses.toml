# Library cells whose models fail today, each with the word that its failing track solve must say, or "hint"
# for a cell routed from a guide's hint that broke constraints, and the reason. The model test counts a listed
# cell as a miss only when it shows exactly that and every other step passes. Any other failure, and a listed
# cell that passes, fails the test.

[opril_dfrh_1]
says = "undecided"
reason = "the row model places the 15 stages of the DICE circuit in 52 sites with a worst cut of 12 nets, not proved the least; the guide ends its 1500 rounds contested, the repair frees every net, and the whole track model of 128,262 variables finds no routing within the track limit"
