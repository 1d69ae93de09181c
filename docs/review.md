# Review table

Each finding of the design review of the architecture is listed with the test or run that shows its fix. Where that test does not exist yet, the table says so, and the part that will carry it is a row of `signoff/pending`.

| ID | Finding | Test or run that shows it | Exists |
|---|---|---|---|
| DR1 | Gate poly crosses the tie band | `tests/template_rules.py` in `make test`: no GatPoly shape of any generated cell overlaps the tie band. DRC and LVS of opril_inv_2 in `signoff run`. | yes |
| DR2 | Flip-flops do not fit between taps | `tests/template_rules.py`: every row cell contacts its tie band and straps it to VDD, with every point of the band within 5.76 um of a strapped contact. drc and abutment in `signoff run`, where the rows have opril_tap only at their ends and every 28 um. The routed block with taps only at row ends does not exist yet (plan:study:block). | in part |
| DR3 | The enumerator cannot finish | The enumerator, with its state count printed by the model test. | no (plan:part:enumerator) |
| DR4 | A fixed device order per stage can hide the optimum | `make test-model`: the case `tests/cases/model/case_nand2` must return both pull-up orders, with VDD and with Y at the two ends, at the same width, and in the case `tests/cases/model/case_buffered_nand2` the row model must place the NAND2 in an order other than its first, the one with VDD at both ends of the pull-up. | yes |
| DR5 | The hardened cell has no critical charge | The upset bench on opril_dfrh_1 and sg13g2_dfrbp_1 at both corners, with a hand calculation of one kit node's charge. | no (plan:study:upset) |
| DR6 | Separation stops at the cell edge | spec:word_separation on the routed block, and the fault that places two flip-flops of one word side by side. | no (plan:study:separation, plan:fault:word_neighbours) |
| DR7 | The mismatch fault cannot be caught | The divider bench under `samples = 100` in `signoff run`. The fault and its row were dropped by the review. | no (plan:study:divider) |
| DR8 | CI and the issues break their budgets | `docs/budget.md`, with each stage measured on all cores and on two. | yes, for the stages built so far |

## Findings of this issue

The template gave one result that the review did not foresee. A tap of one site cannot hold its N+ bar: a bar of 0.30 um for one contact leaves 0.18 um of Activ space to the next tap's bar when two taps abut, under Act.b (0.21 um). The abutment check of `signoff run` found this on the first draft. opril_tap is therefore two sites wide. No finding of the review was shown false.

The flip-flop issue gave three more results.

- The track budget is not a matter of height. The track model of opril_dfrh_1 has no solution at 5.04 um and none at 5.46 um, so the plan's fallback height would not route the flip-flop. The decision and its runs are in the track budget section of `docs/template.md`, and the flip-flop's layout is an open row of `signoff/pending`.
- A post at a signal contact must clear the gate pads beside it, so a signal contact between gates of two nets needs a gate pitch of 0.78 um, not 0.51 um. A NAND2 now takes 5 sites (2.40 um), where the kit's sg13g2_nand2_1 is 1.92 um wide, and the stage case was renewed with its width worked out from the pitch rules.
- The track model also finds no routing for the three-stage case `case_buffered_nand2`, where the tie-band strap on the only shared VDD column and the pads beside it leave no room for Y. The case is kept as a listed miss of the model test.

The second review of the plan is in `doc/design_review.rst`.
