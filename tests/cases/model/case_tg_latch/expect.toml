# A latch of an input inverter, a transmission gate into the storage node m,
# a keeper of two inverters and a second transmission gate, and an output
# inverter, routed and drawn. The kit's latch of the same function,
# sg13g2_dlhq_1, is 17 sites wide, with a keeper of clocked inverters; this one takes 14.
#
# Its whole grid of 15,553 variables was undecided within the track limit of
# 20 with two access points on every pin; from the guide's hint, which keeps
# every constraint, it routes.

[row]
drawn = 14

[track]
says = "found"
