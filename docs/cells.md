# Cells

The first release holds the row cells below. Each one is drawn by the generator from its schematic and recipe in `cells/NAME/`, on the row template of `docs/template.md`.

| Cell | Function | Width | Sites | Pins |
|---|---|---|---|---|
| opril_inv_2 | inverter, Y = !A | 1.92 um | 4 | A, Y, VDD, VSS |
| opril_tap | well and substrate tie, closes the tie ring at each row end | 0.96 um | 2 | VDD, VSS |
| opril_fill | filler of one site, with its own band contact and strap | 0.48 um | 1 | VDD, VSS |

## opril_inv_2

The inverter is sized from the kit's sg13g2_inv_2: an NMOS of 1.48 um and a PMOS of 2.24 um, each folded into two fingers of 0.74 um and 1.12 um, with 0.13 um gates. The stage model returns four orders of four sites. The generator draws the one with the least diffusion on Y, VSS Y VSS below and VDD Y VDD above, so Y has one contact column in each row and one straight riser across the gap.

Its area beside the kit's cell is given below. The figure of opril_inv_2 is `opril_inv_2.area_um2` of the `signoff run signoff/opril.toml` in the budget run of commit 42de898 (`docs/budget.md`), and the kit's figure is the area of sg13g2_inv_2 in the kit's Liberty file sg13g2_stdcell_typ_1p20V_25C.lib.

| Cell | Size | Area | Ratio |
|---|---|---|---|
| opril_inv_2 | 1.92 by 5.04 um | 9.6768 um2 | 1.33 |
| sg13g2_inv_2 | 1.92 by 3.78 um | 7.2576 um2 | 1 |

The width is the same as the kit's. The area is larger by the height of the template, whose tie band and split gates take 1.26 um more than the kit's row.

## Rules for cells not built yet

These rules come from the second review of the plan (`doc/design_review.rst`). Each one binds the part when it is built, and each is a row of `signoff/pending` until then.

| Part | Rule |
|---|---|
| opril_dfrh_1 | Every internal clock and reset net reaches at most one node of each DICE like pair, so the clock and reset drivers are duplicated. |
| opril_dfrh_1 | The slave is written through two separate paths, from two like master nodes to two like slave nodes. |
| opril_dfrh_1, row model and separation deck | The two diffusions of each DICE sensitive pair lie at least 5.0 um apart, held by a binding row of the project's own configuration, before the cell is drawn. |
| opril_dfrh2_1, opril_dfrh4_1 | Each bit has its own clock and reset buffers, and their diffusions count as that bit's sensitive areas under SEP.bit and SEP.word. |
| upset bench | Every internal net of opril_dfrh_1 is struck and counted in `hardened_over_kit`, strikes are swept in time across both clock edges, a wrong Q after an edge counts as an upset, and the buffers of each bit of the multi-bit cells are struck. |
| bias bench | `bias.mirror_error_pct` is the greatest absolute error over the latches measured at each corner, and its measurement is tested with errors of -6 % and +6 %, which must both fail. |
