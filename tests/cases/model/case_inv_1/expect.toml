# An inverter of one finger with the devices of the kit's sg13g2_inv_1, which
# is 3 sites wide. The stage takes 3 sites too: the pull-up VDD (A) Y needs
# 0.405 + 0.54 um about its gate and 0.18 um of PMOS Activ margin at each
# side, 1.305 um. In runs of `opril track --sites` made while the input
# tracks were mended, its track model was unsat at 3 sites with A on track 4,
# 6 or 7 and at 4 sites with A on track 6 or 7, and it routed at 5 sites with
# A on track 6 or 7. Why no routing exists at 3 and 4 sites has not been
# worked out.
miss = { says = "unsat", reason = "at its least width of 3 sites, the kit's, the track model finds no routing; it routes at 5 sites, and the cause is not known" }

[stage.inv]
sites = 3

[track]
says = "found"
