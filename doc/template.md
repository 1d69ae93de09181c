# Row template

Every OPRIL row cell is drawn on the project's own template, 5.04 um high, on the site `opril_core` of 0.48 um by 5.04 um (lef/opril_site.lef). The kit's 3.78 um row is not used. A cell is a whole number of sites wide, and alternate rows are flipped, so that two rows share each rail, its tie and the NWell between them.

From VSS upwards a cell holds the substrate tie under the VSS rail, the NMOS band, a row of NMOS gate contacts, the lower NWell edge, the N+ tie band, a row of PMOS gate contacts, the PMOS band and the well tie under the VDD rail. Gate poly never crosses the tie band, because poly over N+ Activ forms a transistor. Every input therefore has a PMOS gate and an NMOS gate of its own, joined across the band by a Metal1 jumper between two poly contacts.

The values live in `tech/template.toml`, and the kit rules in `tech/sg13g2.toml`, with the rule names of "SG13G2 Layout Rules", the kit's layout rules document. The generator checks every relation below before it draws, and stops with the name of the broken rule.

## Heights

Heights are y in um from the centre of the VSS rail. The VDD rail is centred on y = 5.04.

| Item | Value (um) | Set by |
|---|---|---|
| Cell height | 5.04 | 12 Metal1 tracks of 0.42 |
| Metal1 tracks | y = 0.42 k, k = 0 to 12 | the kit's Metal1 pitch |
| Signal tracks | k = 2 to 10 (0.84 to 4.20) | M1.e (0.22 to a rail wider than 0.3 um); tracks 1 and 11 are too near the rails |
| Rails | Metal1, 0.44 wide, centred on 0 and 5.04 | template |
| Substrate tie (P+ Activ) | -0.15 to 0.15 | Cnt.a (0.16) and Cnt.c (0.07), centred on the rail |
| pSD over the substrate tie | -0.18 to 0.18, and 0.07 beyond each side of the cell | pSD.c1 (0.03) |
| NMOS band | 0.48 to 1.40 | bottom: pSD.j (0.30 from the tie's pSD); top: NW.d (0.31 to the NWell) |
| NMOS Activ | bottom-aligned at 0.48 | so that the VSS stubs stay short and a narrow device leaves the track above it free |
| NMOS gate contact row | track 4 (1.68) | Cnt.e (0.14 to the NMOS Activ), M1.b (0.18 to the contact stubs below) |
| NWell lower edge | 1.71 | NW.e (0.24 below the tie band) |
| Tie band (N+ Activ) | 1.95 to 2.25, contacts on track 5 (2.10) | Gat.d (0.07 to the NMOS gate pads), Cnt.c |
| pSD lower edge | 2.28 | pSD.d1 (0.03 above the tie band) |
| PMOS gate contact row | track 6 (2.52) | Gat.d (0.07 to the tie band) |
| PMOS band | 2.76 to 4.56 | bottom: M1.b (0.18 from the contact stubs to the gate pads) and Cnt.e; top: pSD.i (0.30 below the pSD edge) |
| PMOS Activ | top-aligned at 4.56 | so that the VDD stubs stay short and a narrow device leaves the tracks below it free |
| pSD upper edge | 4.86 | pSD.d1 (0.03 below the well tie) |
| Well tie (N+ Activ) | 4.89 to 5.19 | Cnt.c, centred on the rail |
| NWell upper edge | 5.43 | NW.e (0.24 above the well tie) |

The NMOS and PMOS Activ are 1.36 um apart, more than the least gap of 1.14 um that NW.d, NW.e, the band, Cnt.e and Cnt.a give, because the gate contact rows sit on tracks 4 and 6 and the band's contacts on track 5.

nSD is not drawn. N+ Activ is Activ outside pSD, as in the kit's own cells.

## Widths and sides

| Item | Value (um) | Set by |
|---|---|---|
| Site | 0.48 | template |
| Gate pitch, supply contact between | 0.51 | Gat.a (0.13), Cnt.f (0.11) on both sides of Cnt.a |
| Gate pitch, signal contact between two gates of one net | 0.51 | as above; the gates share one pad, so the post beside it is of the same net |
| Gate pitch, signal contact between gates of two nets | 0.78 | the contact's post keeps M1.b (0.18) from the pad Metal1 on each side: 0.13 + 0.18 + 0.08 = 0.39 |
| Gate pitch, shared diffusion without contact, one net | 0.31 | Gat.a, Gat.b (0.18) |
| Gate pitch, shared diffusion without contact, two nets | 0.48 | each gate has a pad of its own: poly pad 0.30 and Gat.b |
| Activ beyond an outer gate's centre | 0.405 to a supply, 0.54 to a signal | the end contact's offset (0.255 or 0.39), half of Cnt.a and Cnt.c (0.07); at least Act.c (0.23) |
| Gate pitch across a diffusion break | the two ends and Act.b (0.21) | 1.02 between two supply ends |
| NMOS Activ to the cell side | 0.105 | half of Act.b |
| PMOS Activ to the cell side | 0.18 | pSD.c, because the tap beside it has no pSD |
| Poly to the cell side | 0.09 | half of Gat.b |
| Inner Metal1 to the cell side | 0.09 | half of M1.b |
| NWell beyond each side | 0.24 | NW.e, so that a row may end at any cell |
| Gate contact pad | poly 0.30 square, Metal1 0.26 by 0.16 | Cnt.d (0.07); M1.c1 (0.05) on the two ends |

## Ties, straps and taps

Every row cell draws the substrate tie under VSS, the well tie under VDD and the tie band, all three across its whole width, so that they run on across abutment. Tie contacts sit at the centre of every site on both rails.

Every row cell also contacts its own tie band, so that no point of the band lies more than 6.0 um from a contact (LU.d), in the cell alone and in any row of abutted cells. The band contacts of a cell lie at most 12 um apart, and the outermost at most 6 um from each side of the cell. The distances are taken in x between contact edges and cell sides, not between contact centres, because LU.d limits how far the tie Activ extends beyond a contact.

The band is held at VDD through the NWell and the well tie under the rail. A strap from a band contact to VDD, in Metal1 or Metal2, is drawn wherever one fits, and none is required. Metal1 on a band contact that leaves the band, or that carries a Via1, counts as a strap and must reach the VDD rail. `tests/template_rules.py` checks both rules in the GDS of every generated cell.

| Cell | Width | Ties |
|---|---|---|
| opril_tap | 0.96 um (2 sites) | an N+ bar from the tie band to the well tie, 0.30 wide at x = 0.33 to 0.63, contacted every 0.34 um and strapped to VDD; no pSD in the PMOS band |
| opril_fill | 0.48 um (1 site) | one band contact and its strap at the site's centre |

The tap is two sites wide because two bars of 0.30 um in one site each would lie 0.18 um apart when two taps abut, under Act.b. The bar keeps 0.33 um from each side, which clears a neighbour's pSD (pSD.d1) and a neighbour's PMOS Activ (Act.b). opril_tap is placed only at both ends of a row, since every row cell ties its own wells.

## Pins and wiring

Signal pins are Metal1 on tracks 2 to 10. An input is reached at its gate pads on track 4 or 6, which are joined by the jumper. An output is a Metal1 bar on its recipe's track, one site wide, across the riser that joins its NMOS and PMOS drains at one x; the bar is centred on the riser or reaches to either side, whichever keeps clear of the pads beside it.

Every net with more than one terminal is wired by the track model. A terminal is a drain's contact column, a riser, or a gate pad. Each terminal has one vertical Metal1 post, at least 0.565 um long (M1.d over the 0.16 um width), from its own Metal1 to the trunks that it joins. A trunk is a horizontal wire on one signal track, in Metal2 with a via on the post, or in Metal1 where the track is free. A net has at most three trunks, joined at terminals that reach two of them. The via landing is 0.21 by 0.29 um, with V1.c (0.01) at the sides and V1.c1 (0.05) at the ends, and a Metal2 trunk ends 0.05 um beyond its last via and is at least 0.72 um long (M2.d). Metal2 is declared as OBS in the LEF.

The plan of the architecture runs horizontal nets in Metal1 over the device bands and uses Metal2 for vertical stubs. The generator turns this round, because the posts of the contact columns and the gate pads break every Metal1 track over the bands and in the gap, while Metal2 over them is free.

## Track budget

The height stays 5.04 um. The plan moves every cell to 5.46 um if opril_dfrh_1 cannot be routed in 5.04 um. The track model of opril_dfrh_1 finds no routing in 5.04 um, and none in 5.46 um either. With two trunks per net it is proved unsat at both heights, and with three the solver stops undecided at its limit at both. The taller row would add 8 % to the area of every cell and still leave the flip-flop without a layout, so the height is decided again with the routing of the flip-flop.

The table was printed by `python3 benches/track_budget.py opril_dfrh_1 --rlimit 2000000000` at commit 83e8c35. The study copies the template with the added track in the PMOS band, which raises the VDD rail, the top of the PMOS band and the well tie by 0.42 um and keeps the gap and the NMOS band, and solves the flip-flop's models on it with two and with three trunks per net.

| Height | Trunks per net | Track solve | Time |
|---|---|---|---|
| 5.04 um | 2 | unsat | 11 s |
| 5.04 um | 3 | undecided | 931 s |
| 5.46 um | 2 | unsat | 13 s |
| 5.46 um | 3 | undecided | 978 s |

Two limits of the floorplan explain the result. At the middle of the row at least ten nets cross: the four nodes of each latch, each of which drives gates in both halves, and D and RESET_B, which reach the inverters and write stacks of both halves. The 5.04 um row has nine signal tracks, and the 5.46 um row ten. And most terminals of the flip-flop are gate pads. The post of an NMOS gate pad reaches only the tracks between the NMOS contacts below it and the PMOS pads above it, tracks 3 to 5 at most, however tall the PMOS band is, so every net that has NMOS gates at several places competes for those three tracks.

A routed flip-flop needs one of these changes, each a change to the plan:

| Change | Cost |
|---|---|
| A flip-flop of two rows, one half of the nodes in each | a double-height cell, which the block flow must be shown to place |
| A taller template, with tracks added to the NMOS band as well | more area in every cell |
| Stubs in Metal2 that cross the pad rows, as the plan's wiring names them, with trunks in Metal1 | a router for Metal2 stubs in the track model, and Metal1 tracks that the contact columns break |
