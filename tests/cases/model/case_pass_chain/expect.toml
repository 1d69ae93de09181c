# Two pass gates in series, X (Z) Y (X) Z in both rows, at the least width
# of 5 sites. This is the unsat case of DR9: the stated width must fail the
# build, whatever the router does.
#
# X, Y and Z are outputs, so each has a riser, a fixed Metal1 line 0.16 um
# wide from its NMOS drain to its PMOS drain that crosses the tie band. The
# row model keeps only the orders that put each output's two drains at one x.
# Signal contacts between gates of two nets stand 0.78 um apart, so the
# risers lie at s + 0.15, s + 0.93 and s + 1.71 um, where s is the left edge
# of the PMOS Activ, between 0.18 and 0.36 in a cell of 2.40 um. A band
# contact's Metal1 is 0.29 um wide and keeps M1.b (0.18) from each riser, so
# its centre lies at least 0.405 um from every riser, outside
# s - 0.255 to s + 2.115, which holds 0.105 to 2.295 for every s. Its Metal1
# keeps 0.09 um from the cell sides, which puts the centre between 0.235 and
# 2.165. No band contact fits, and LU.d needs at least one, so no routing
# exists. At 6 sites the contact places on the half-site grid run from 0.24 to
# 2.64 um, 2.40 um apart, which the 2.37 um that the risers exclude cannot
# span; case_pass_chain_wide routes there.
[stage.pass]
sites = 5

[row]
least = 5
drawn = 5

[track]
says = "unsat"
