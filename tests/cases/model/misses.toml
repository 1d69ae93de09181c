# Library cells whose track solve fails today, each with the word that the
# solve stops with and the reason. The model test counts a listed cell as a
# miss only when its track solve says exactly that word and every other step
# passes. Any other failure, and a listed cell that passes, fails the test.
opril_dfrh_1 = { says = "undecided", reason = "the track solve finds no routing within the build's resource limit; see Track budget in the Row template guide" }
