# A 2:1 multiplexer with the circuit and device sizes of the kit's
# sg13g2_mux2_1, routed and drawn at its least width. The kit's cell is 10
# sites wide and this one 11. The select inverter (0.55 and 0.84 um) and the
# output PMOS (1.12 um) differ in width from the mux stage's fingers (0.74 and
# 1.0 um), so they share no diffusion with it. With those three devices at
# 0.74 and 1.0 um the row's least width is 9 sites (opril model and row,
# seed 1, limit 60).
[stage.select]
sites = 3

[stage.mux]
sites = 7

[stage.output]
sites = 3

[row]
least = 11
drawn = 11
cut = 2

[track]
says = "found"
