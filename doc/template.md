# Row template

Every OPRIL row cell is drawn on the project's own template, 5.04 um high, on the site `opril_core` of 0.48 um by 5.04 um (lef/opril_site.lef). The kit's 3.78 um row is not used. A cell is a whole number of sites wide, and alternate rows are flipped, so that two rows share each rail, its tie and the NWell between them.

From VSS upwards a cell holds the substrate tie under the VSS rail, the NMOS band, a row of NMOS gate contacts, the lower NWell edge, the N+ tie band, a row of PMOS gate contacts, the PMOS band and the well tie under the VDD rail. Gate poly never crosses the tie band, because poly over N+ Activ forms a transistor. Every input therefore has a PMOS gate and an NMOS gate of its own, joined across the band by a jumper of the track model between two poly contacts.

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
| Gate pitch, signal contact between two gates of one net | 0.51 | as above; the gates share one pad, so the contact's Metal1 beside it is of the same net |
| Gate pitch, signal contact between gates of two nets | 0.78 | the contact's Metal1 keeps M1.b (0.18) from the pad Metal1 on each side: 0.13 + 0.18 + 0.08 = 0.39 |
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

Every logic cell also contacts its tie band. The track model places the band contacts on the half-site grid (x = 0.24 k), at most 12.0 um apart and the outermost at most 6.0 um from each side of the cell, so that no point of the band lies more than 6.0 um (LU.d) from a contact, in the cell or across any abutment. A band contact is a Cont on track 5 with Metal1 of 0.29 by 0.32 um. That Metal1 fills the height between the pad rows less M1.b on either side, so it stands beside a pad at any x, and it meets M1.d (0.09 um2) by itself. Where a wire fits, the track model joins a band contact to VDD with a strap, in Metal1 or Metal2, to the VDD rail or to a PMOS contact column on VDD. Straps are optional and wanted: each one takes 3 um of wire off the track model's objective. Without a strap the band is held at VDD through the NWell and the well tie under the rail. Two contacts keep Cnt.b (0.18 um) apart. The distances are taken in x between contact edges and cell sides, not between contact centres, because LU.d limits how far the tie Activ extends beyond a contact. Metal1 on a band contact that leaves the band, or that carries a Via1, counts as a strap and must reach the VDD rail. `tests/template_rules.py` checks both rules in the GDS of every generated cell.

| Cell | Width | Ties |
|---|---|---|
| opril_tap | 0.96 um (2 sites) | an N+ bar from the tie band to the well tie, 0.30 wide at x = 0.33 to 0.63, contacted every 0.34 um and strapped to VDD; no pSD in the PMOS band |
| opril_fill | 0.48 um (1 site) | one band contact and its Metal1 strap to the rail at the site's centre |

The tap is two sites wide because two bars of 0.30 um in one site each would lie 0.18 um apart when two taps abut, under Act.b. The bar keeps 0.33 um from each side, which clears a neighbour's pSD (pSD.d1) and a neighbour's PMOS Activ (Act.b). opril_tap is placed only at both ends of a row, since every row cell ties its own wells.

## Pins and wiring

Signal pins are Metal1, and a pin holds all Metal1 of its net. An input's pin holds its gate pads and the wires between them, and at least one of its pads lies on the input's recipe track, where the label goes. An output's pin holds the riser that joins its NMOS and PMOS drains at one x, or the contact column of a tie cell's output, with a bar on its recipe track that the track model chooses. A tie cell's output always has a bar; a riser may carry none where its access points lie on the track model's wires, and the label then stands on the riser. Every signal pin keeps at least two access points on the block's vertical Metal2 grid at x = 0.48 k, where a Via1 landing clears the Metal1 of other nets by M1.b and every in-cell Metal2 shape by M2.b (`doc/generator.md`, Track model). Metal2 and Metal3 are declared as OBS in the LEF.

The track model wires every net on a grid of nodes, wires and vias. A terminal is a drain's contact column with its Metal1 stub, an output's riser, or the pad of a group of gates of one net in one row. The NMOS and PMOS gates of an input are two terminals, and the jumper across the band that joins them is an ordinary wire, as is a strap.

| Layer | Nodes | Wires along the tracks | Wires across the tracks | Width |
|---|---|---|---|---|
| Metal1 | every column, every track | tracks 2 to 10 | every column | 0.16 um (M1.a) |
| Metal2 | every column, tracks 1 to 11 | tracks 1 to 11 | the half-site grid, x = 0.24 k | 0.20 um (M2.a, and V1.a with M2.c on each side) |
| Metal3 | every column, tracks 1 to 11, where the recipe allows Metal3 | tracks 1 to 11 | none | 0.20 um (M3.a) |

The columns are the x places of the terminals (contact columns, risers and pad places) and the half-site grid, less any grid column closer than a Metal2 width (0.20 um) to a terminal's column. A node is a square of its layer's width, and a wire a rectangle of that width from node to node. A Via1 stands at a node of Metal1 and Metal2, with a Metal1 landing of 0.21 by 0.29 um across the tracks (V1.c, 0.01 um, at the sides and V1.c1, 0.05 um, at the ends) and a Metal2 landing of 0.29 by 0.20 um along the track (M2.c1 at the ends, M2.c at the sides). A Via2 has the same Metal2 landing and a Metal3 landing of 0.29 by 0.20 um (M3.c1, M3.c). Metal1 along tracks 1 and 11 would lie 0.12 um from a rail, under M1.b, so the signal tracks 2 to 10 hold it, and they clear the rails by M1.e (0.22 um). Nodes on tracks 11 and 12 serve only a strap to the VDD rail. Inner Metal1 keeps 0.09 um from the cell side and Metal2 and Metal3 0.105 um (half of M2.b and M3.b), so that two neighbours keep their spacing.

These rules of "SG13G2 Layout Rules" are constraints of the track model or sizes of its grid. Every spacing is measured as the deck measures it, by the Euclidean distance between the rectangles, and the wide-metal rules take over where a shape wider than their limit runs alongside another for more than 1.0 um (in a cell only the rails are that wide). The kit has no end-of-line rule for Metal1, Metal2 or Metal3.

| Rule | Value | Section | In the track model |
|---|---|---|---|
| M1.a | 0.16 um | 5.16 | width of Metal1 nodes and wires |
| M1.b | 0.18 um | 5.16 | conflict between shapes of two nets closer than this; between close shapes of one net that do not touch, unless a third shape covers the gap (a notch) |
| M1.c1 | 0.05 um | 5.16 | Metal1 of pads and band contacts beyond their Cont |
| M1.d | 0.09 um2 | 5.16 | least area, below |
| M1.e | 0.22 um | 5.16 | spacing beside the rails |
| M2.a | 0.20 um | 5.17 | width of Metal2 nodes and wires |
| M2.b | 0.21 um | 5.17 | as M1.b, for Metal2 |
| M2.c, M2.c1 | 0.005, 0.05 um | 5.17 | Metal2 landing of a Via1 |
| M2.d | 0.144 um2 | 5.17 | least area, below |
| M2.e | 0.24 um | 5.17 | spacing beside Metal2 wider than 0.39 um, which a cell does not draw |
| M3.a, M3.b, M3.c, M3.c1, M3.d, M3.e | as for Metal2 | 5.17 | the same for Metal3 |
| V1.a | 0.19 um | 5.19 | the Via1 cut |
| V1.b | 0.22 um | 5.19 | conflict between two vias closer than this, whatever their nets |
| V1.c, V1.c1 | 0.01, 0.05 um | 5.19 | Metal1 landing of a Via1 |
| V2.a, V2.b, V2.c, V2.c1 | 0.19, 0.22, 0.005, 0.05 um | 5.20 | the same for Via2 |
| Gat.b | 0.18 um | 5.8 | conflict between the poly of pads of two groups |
| Gat.d, Cnt.e | 0.07, 0.14 um | 5.8, 5.14 | the tracks where a pad may stand |
| Cnt.b | 0.18 um | 5.14 | conflict between two band contacts or pad contacts |
| LU.d | 6.0 um | 7.2 | band contacts, above |

Least area is kept without adding areas up piece by piece. For Metal1, a pad's Metal1 (0.26 by 0.16 um, 0.0416 um2) and any contact stub under 0.09 um2 must be joined to wires whose area beyond it makes up the rest, counted over the wires that leave it; a Via1 whose node is on no fixed Metal1 or pad of its net must be joined to wires that add 0.0291 um2 beyond its landing. Every other piece of Metal1 holds a terminal or two landings. For Metal2 and Metal3, a node at which a wire ends holds a via, and an end along a track either runs on for 0.475 um (0.144 um2 over the width of 0.20 um, less half a landing and half a node) or turns across the tracks at least 0.055 um from its end, because the turn adds 0.42 by 0.20 um. A lone node is thereby impossible, and a piece across the tracks between two via landings covers at least 0.16 um2.

Gate pads may stand on any track of the gap where the pad and its poly bar keep Gat.d (0.07 um) from every Activ and the pad's contact keeps Cnt.e (0.14 um), on the gap side of its gates. With the bands of this template, an NMOS pad stands on track 4, or on track 3 over devices no wider than 0.56 um; a PMOS pad stands on track 6, on track 7 over devices up to 1.40 um wide, on track 8 up to 0.98 um and on track 9 up to 0.56 um. No other track is legal. An input pin may stand on any of these tracks that a pad over one of its gates in that row can take, by the finger width of that gate (the widths above). The recipe check refuses any other track before a model is written, and the track model refuses a placement in which a neighbour's Activ leaves none of the input's pads a place on its track. The pad places along a row are those of the plan: at each gate of the group, at the contact columns between them, and beside the group at the nearest column whose pad clears the next gate by Gat.b. Pads of two groups in one row may not bring their bars or gate poly within Gat.b of each other.

## Track budget

The height stays 5.04 um. The row model of the first circuit of opril_dfrh_1 (solved to its optimum with seed 1 and the limit of 60 units of deterministic time in the development session of the routing grid) placed its 17 stages in 67 sites, and 12 nets crossed its worst boundary between two stages, against the 9 signal tracks that the former track model of Metal2 trunks and Metal1 posts could use. The DICE circuit that replaced it has 15 stages, which the row model places in 52 sites, again with 12 nets over the worst boundary, within the same limit and not proved the least.

On the grid every horizontal track of two layers can carry a net across a boundary: Metal1 on tracks 2 to 10 and Metal2 on tracks 1 to 11, 20 in all, and Metal3 adds 11 more where the recipe allows it. The pad rows (tracks 4 and 6) and the band (track 5) hold pads, jumpers and band contacts at many x, so fewer Metal1 tracks are free over a boundary than the nine, while no fixed shape of a cell stands in Metal2. The track model of the DICE circuit's row, with two access points on every pin, has 128,260 variables, and the solver step finds no routing within the track limit, so whether the flip-flop routes in 5.04 um is for `opril widen` to find on its recipe.
