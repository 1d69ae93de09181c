# Library cells whose models fail today, each with the word that its failing track solve must say and the
# reason. The model test counts a listed cell as a miss only when its track solve says exactly that word and
# every other step passes. Any other failure, and a listed cell that passes, fails the test.

[opril_dfrh_1]
says = "undecided"
reason = "the row model places the 17 stages in 67 sites with a worst cut of 12 nets, and the track model finds no routing of that row within the track limit; opril widen at a limit of 60 (its log beside the recipe) found no routing of that row and the row model undecided at every width from 68 to 75 sites; a new circuit replaces this recipe"
