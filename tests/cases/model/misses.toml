# Library cells whose models fail today, each with the word that its failing solve must say and the reason.
# The model test reports them apart, and fails when one of them passes or fails with another word.

[opril_dfrh_1]
word = "undecided"
reason = "the row model places the 17 stages in 67 sites with a worst cut of 12 nets, and the track model finds no routing of that row within the build's limit; opril widen has not been run on this recipe, which a new circuit replaces"
