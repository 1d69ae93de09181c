# The net y between the two inverters needs a trunk, and the one track given
# cannot carry it, so the track solve must stop the build with "unsat".
[stage.first]
sites = 3

[track]
says = "unsat"
