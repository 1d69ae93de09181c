# A latch of an input inverter, a transmission gate into the storage node m,
# a keeper of two inverters and a second transmission gate, and an output
# inverter, routed and drawn. The kit's latch of the same function,
# sg13g2_dlhq_1, is 17 sites wide, with a keeper of clocked inverters; this one takes 14.
#
# With two access points kept for every pin, the track model of this row finds
# no routing within the track limit of 20, where it found one at the limit
# before; at a limit of 40 it found none either.
miss = { says = "undecided", reason = "with pin access, no routing of the 14-site row within the track limit of 20 (none at 40 either); it routed at the limit before the access points" }

[row]
drawn = 14

[track]
says = "found"
