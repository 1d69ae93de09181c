# Three inverters in a row. The nets y1 and y2 each join a drain riser to the
# next inverter's gate pad, and the recipe allows one trunk a net, so every
# routing has exactly two trunks. The case is drawn, and the drawing must hold
# the trunks of the solution.
[stage.first]
sites = 3

[stage.middle]
sites = 3

[stage.last]
sites = 3

[track]
says = "solved"
trunks = 2
