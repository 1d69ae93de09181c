# A latch of an input inverter, a transmission gate into the storage node m,
# a keeper of two inverters and a second transmission gate, and an output
# inverter, routed and drawn. The kit's latch of the same function,
# sg13g2_dlhq_1, is 17 sites wide, with a keeper of clocked inverters; this one takes 14.
#
# With two access points kept for every pin, the track model of the whole grid
# found no routing within the track limit of 20, nor at 40. Its recipe now
# asks for the guide ([routing] guide = true): the track model keeps each net
# to the places of a guide routing, and routes within the limit.

[row]
drawn = 14

[track]
says = "found"
