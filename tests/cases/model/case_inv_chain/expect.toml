# Three inverters in a row. The nets y1 and y2 each join a drain riser to the
# next inverter's gate pad. The case is routed and drawn, and its drawing is
# put through DRC and LVS by tests/cases/model_cells.toml, so a terminal joined
# to the wrong wire shows as an open or a short.
[stage.first]
sites = 3

[stage.middle]
sites = 3

[stage.last]
sites = 3

[track]
says = "found"
