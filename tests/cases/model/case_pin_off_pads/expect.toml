# The input G has its pin on track 6, the PMOS pad row, but G drives only an
# NMOS gate, whose pad stands on track 3 or 4. No routing puts a pad of G on
# its pin's track, so the track model must be unsat.
[track]
says = "unsat"
