# Library cells whose models fail today, each with the word that its failing solve must say and the reason.
# The model test reports them apart, and fails when one of them passes or fails with another word.
