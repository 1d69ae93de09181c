# The inverter of opril_inv_2 with its input pin on track 7, a PMOS pad track
# of the template. A pad on track 7 (y = 2.94 um) keeps Gat.d and Cnt.e
# (0.22 um from its centre) from a PMOS finger of up to 1.40 um, whose Activ
# is top-aligned at 4.56 um, and these fingers are 1.12 um. The recipe check,
# the track model and doc/template.md agree on it, so the case is routed and
# drawn, and its drawing goes through DRC, LVS, lef and abutment.
[stage.inv]
sites = 4

[track]
says = "found"
