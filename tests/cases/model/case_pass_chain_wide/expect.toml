# case_pass_chain with one site added to its least width of 5 sites, so that
# one band contact place clears the three risers (case_pass_chain gives the
# count). It is routed and drawn.
[stage.pass]
sites = 5

[row]
least = 5
drawn = 6

[track]
says = "found"
