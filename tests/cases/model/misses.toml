# Library cells whose models fail today, each with the word that its failing track solve must say and the
# reason. The model test counts a listed cell as a miss only when its track solve says exactly that word and
# every other step passes. Any other failure, and a listed cell that passes, fails the test.

[opril_dfrh_1]
says = "undecided"
reason = "the row model places the 17 stages in 67 sites with a worst cut of 12 nets, and the track model finds no routing of that row within the build's limit; opril widen has not been run on this recipe, which a new circuit replaces"
