# Library cells whose row or track model fails today, each with its reason.
# The model test reports them apart and fails once one of them passes.
opril_dfrh_1 = "the track model finds no routing in the template; see the track budget in doc/template.md"
