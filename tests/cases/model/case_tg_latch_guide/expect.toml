# case_tg_latch with the guide: the same latch and recipe, whose [routing]
# asks for the guide. The track model keeps each net to the places of a guide
# routing found by negotiated congestion (doc/generator.md, Guide), and routes
# within the track limit, where the whole grid of case_tg_latch does not (its
# listed miss).

[row]
drawn = 14

[track]
says = "found"
