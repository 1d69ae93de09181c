# Library cells whose models fail today, each with the word that its failing track solve must say and the
# reason. The model test counts a listed cell as a miss only when its track solve says exactly that word and
# every other step passes. Any other failure, and a listed cell that passes, fails the test.

[opril_dfrh_1]
says = "undecided"
reason = "the row model places the 15 stages of the DICE circuit in 52 sites with a worst cut of 12 nets, not proved the least, and the track model of that row, with two access points kept on every pin, finds no routing within the track limit"
