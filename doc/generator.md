# Generator

The generator `opril` draws a row cell from two sources in `cells/NAME/`: the schematic `NAME.spice`, a `.subckt` of the kit's sg13_lv_nmos and sg13_lv_pmos devices, and the recipe `recipe.toml`. It places and wires the cell through three models, each written in the text format of a CP-SAT model (a `CpModelProto` in protobuf text) and solved by the solver step (`solver/solve.py`), which runs OR-Tools CP-SAT with one worker, a fixed seed and a limit of deterministic time. The build passes the seed and the limit from the Makefile's `SOLVER_SEED` and `SOLVER_LIMIT`. A model that is unsat or undecided stops the build with that word. Every model file ends with the line `# end of opril model`, and the solver step refuses a file without it with the word "error" and the file's name, because a model cut at a line boundary still parses and would be solved with constraints missing. The generator and the solver step write each file under a temporary name and rename it when it is complete, so a file is either whole or absent. Given a hint file, the solver step checks the hint against the model before it solves (below, Hint check).

| Step | Command | Model file in `build/model/NAME/` | Decides |
|---|---|---|---|
| stage model | `opril model CELL` | `STAGE.pbtxt`, one per stage | order and orientation of the fingers and the diffusion they share, every order of least width |
| row model | `opril row CELL` | `row.pbtxt`, for a cell of two or more stages | order, variant, orientation and place of each stage at the least width |
| drawn row | `opril drawn CELL` | `row_drawn.pbtxt`, when the recipe adds sites | the same at the drawn width |
| track model | `opril track CELL` | `track.pbtxt`, with the guide's hint in `track.hint.json` | the routing on the grid |
| route | `opril route CELL` | the track model, `track_repair_N.pbtxt` where the hint breaks constraints | the routing that the drawing reads, in `track.json` |
| drawing | `opril draw CELL` | none | GDS and LEF from the solutions |

`make cell CELL=NAME` runs the steps with the solver step between them, and solves only the models that the recipe states. `opril route` writes the track model and runs the solver step on it itself (below, Track solve). Before it reads anything, each step removes the files that it writes and those of the later steps, with their solutions and the cell's GDS and LEF, so a step that fails leaves no file that a later step or sign-off would take for a current one. `opril drawn` prints both widths, as `opril: NAME least width N sites, drawn at M sites`. The options `--sites N` and `--metal3` of `opril drawn`, `opril track` and `opril draw` stand in for the recipe's `[routing]`, which `opril widen` uses.

## Hint check

A hint file gives the value of each variable of a model by name, as a JSON object of integers (`solve.py MODEL --hint FILE`). The solver step reads the hint after the model and refuses, with the word "error" and the file's name, a file that is missing or garbled, that is not such an object, that gives a name twice or a value that is not an integer (true and false included), and one that names a variable that the model does not declare. A hint that leaves some variables without a value is incomplete, and no constraint is checked. A complete hint is checked against the domain of every variable and against every constraint of the model, and a value outside its domain counts as a broken constraint named `domain NAME`. A constraint is reported by its own name (the `name` of its `ConstraintProto`), or as `constraint INDEX` where it has none. The check evaluates linear, bool_or, bool_and, at_most_one, exactly_one, lin_max, all_diff and circuit constraints with their enforcement literals, and a circuit holds when its true arcs form one circuit through every node that has no true self-loop. A model that holds any other kind stops the step with "error", even where that constraint is not enforced, because a constraint that the check cannot read would otherwise pass unchecked.

The step prints one line before its usual last line:

| Line | Meaning |
|---|---|
| `hint: keeps all N constraints` | the hint is complete and breaks nothing |
| `hint: breaks K of N constraints: NAME; ...` | K domains and constraints are broken (N counts the constraints alone), the first ten named in model order |
| `hint: incomplete, K of N variables have no value (first: NAME, ...)` | the first ten variables without a value, in model order |

The hint's values then replace any hint written in the model as the solver's hint, and the solve goes on as without one, so a hint that breaks constraints changes the search but not what is accepted. With `--check-only` the step stops after the check and needs no solution file, seed or limit. It exits with 0 when the hint is complete and breaks nothing, 1 when it is incomplete or breaks a constraint, and 2 on an error. With `--check FILE` the step writes the result as a JSON object before the solve, whatever the solve then says:

| Field | Meaning |
|---|---|
| `model`, `hint` | the two files read |
| `variables`, `constraints` | the counts in the model |
| `missing` | every variable without a value, in model order |
| `complete` | whether every variable has a value |
| `broken` | every broken domain and constraint, in model order, empty for an incomplete hint |

The check reads a protobuf copy of the model once in Python, because Python reads the copy far faster than the solver's own wrapper. On a random model of 150,000 variables and 1,000,000 constraints written by `tests/cases/solver/large.py` (seed 1), `--check-only` took 14.3 s of wall time at commit 959010b, held to two cores while other jobs shared the 8-core machine. In a second run that timed its parts, reading and validating the model took 7.3 s, as it does before any solve, and copying and checking it took 6.0 s.

## Recipe

| Key | Meaning |
|---|---|
| `cell` | the cell's name, which is also the `.subckt` name |
| `kind` | `logic`, `tap` or `fill` |
| `[[stage]]` | `name` and `devices`: the devices of one stage, which must form one group through shared diffusion, or through an NMOS and a PMOS gate on one net as in a tie cell |
| `[fold]` | fingers of a device, by device name |
| `[pins.NAME]` | `direction` (input or output), `track`, and `function` for an output |
| `[[storage]]` | `bit`, `latch`, `nodes`: the storage nets of one latch, and `pairs`: its like pairs |
| `[routing]` | `sites`: the sites that the drawn cell adds to the row model's least width (0 or more, 0 by default); `metal3`: whether the routing may use Metal3 (false by default) |

The recipe gives no order of the stages, because the row model searches every order. A recipe with the key `order` is refused. The storage nets let the row model and the later upset and separation studies find the sensitive diffusions. The stages that hold the two nets of a like pair are kept at least 5.0 um apart, edge to edge of their Activ (SEP.pair), and the storage stages of two bits likewise (SEP.bit).

## Stage model

The stage model places the fingers of one stage in columns, each drawn as is or flipped, and prices each pair of neighbouring columns with the gate pitch that the rules need between them: a shared diffusion where two fingers end on one net and have one width, else a diffusion break. It minimises the width in sites. Its header names the nets at the two ends of each row and the width in nm (`# enumerate:`), so the solver step lists one order for every distinct set of these at the least width, and the row model sees each way in which a stage can meet its neighbours.

Before any model is written, the recipe check compares the recipe with the schematic. An input's pin bar is drawn on its gate pad, so an input pin must drive at least one gate in the row of the pin's track (NMOS below the tie band, PMOS above it) whose finger is narrow enough for a pad on that track (`doc/template.md`, Pins and wiring). An input on track 7 over PMOS fingers of 1.12 um is accepted and routes (case_inv_track7), and one on track 8 over the same fingers is refused (`tests/generator.rs`). The D input of a transmission-gate latch, which reaches only the pass gate's diffusion, is refused there, because the drawing would find no bar for it after every model had been solved. An output's pin lies on the riser between its NMOS and PMOS diffusion, or on its contact column where it has diffusion in one row only (the output of a tie cell), so an output pin must reach at least one drain or source. The schematic reader refuses a net that reaches only gates, which nothing drives, and a signal net with a single terminal, naming the net and its line, because both would otherwise be drawn into a cell that LVS passes. Each device's length and finger width (w/ng, or w over the `[fold]` count) must lie within the kit's ranges under `[devices]` in `tech/sg13g2.toml`. Note that a size written without a unit is read in metres and is refused with its line.

## Row model

The row model chooses an order of the stages and one shape for each stage: one of its least-width orders from the stage model, drawn as is or mirrored. Shapes whose shareable end nets and end contacts are the same are counted once, and the narrowest is kept. Two neighbours share their end diffusion when they end on the same net.

The order is a circuit through one shape of each stage, closed by the cell's two sides, with an arc for each pair of shapes that can stand side by side. Each arc carries the least distance between the two shapes, so the width is the sum of the arcs taken. Each stage also has a position and an origin, and the separations (SEP.pair and SEP.bit) are least distances between the origins of the stages concerned, on whichever side the second stage stands.

The model minimises, in this order of priority:

1. the width in sites,
2. the worst cut: the greatest number of nets, other than the supplies, that cross one boundary between neighbouring stages (a net crosses the boundary after position k when its leftmost stage is at k or before and its rightmost stage after k),
3. the span: the sum over those nets of the positions between their leftmost and rightmost stages.

The three are one weighted sum, in which each weight exceeds the greatest value of everything after it, so the sum orders solutions exactly as the list does. When every shape of every stage has its mirror image among the shapes, a row read backwards with every stage mirrored is as good, and the model keeps the first stage left of the second. Each boundary splits the stages into a left set of its size, so no order cuts fewer nets there than the best set of that size, which the generator finds over every set (for up to 20 stages); these counts bound the worst cut and the span from below. The generator also searches the orders itself (a greedy row from each stage, then single moves and reversals while they improve it) and writes the best row that it finds into the model as a hint. The hint speeds up the solver. The model header carries `# accept: feasible`, so the solver step takes the best row found within the limit and says `found` where it has not proved that row the least. The small cells are proved (`optimal`), and the 15 stages of opril_dfrh_1 are not, at the limit of 60 or of 300. The model's worst cut and span bound the order's from above and meet them at the optimum, so the generator reads the order's own figures back and refuses a solution that claims less than its order has.

When the recipe adds sites, the row model is solved a second time with the width held at the least width plus those sites, and minimises the worst cut and the span at that width. The drawing packs the stages of the chosen row to the left and shares the sites left over evenly between the neighbours, on the grid, and centres the rest.

## Finding the sites

A placement of least width does not always route. `opril widen CELL --seed N --limit T` (or `make widen CELL=NAME`, with the Makefile's seed and limit) solves the stage models and the row model at its least width, then for 0, 1, 2 and more added sites up to `--most` (8 by default) solves the row model at that width, routes its placement as the build does (below, Track solve), and stops at the first width that routes. Only when every width was unsat with two routing layers does it try again with Metal3. It writes one line for each width that it tried to `cells/NAME/widen.log`, which is committed, and prints the `[routing]` lines for the recipe. Where the row model stops at its limit with the best row found (`found`), widen takes that row, as the build does, and its log says `found`.

| Column of widen.log | Meaning |
|---|---|
| sites | sites added to the least width |
| metal3 | whether the track model could use Metal3 |
| row | the solve of the row model at that width (`optimal`, `unsat`, `undecided`, `error`, or `none` for a cell of one stage) |
| track | the word of the route's last solve (`found` or `optimal` when it routes, `unsat`, `undecided`, `error`, or `-` when the row was not solved); a repair that does not route is followed by the whole model, so an unsat here is always the whole model's |
| seconds | the time of both solves on the machine that ran it |

The build then solves only what the recipe states. When the stated sites are too few for the routing, the track model is unsat and the build stops, so a cell is never widened behind your back.

## Track model

The track model wires the placed row on the routing grid of `doc/template.md` (Pins and wiring), whose sizes and rules it takes from `tech/sg13g2.toml`. Its variables say, for each net, which nodes, wires and vias the net uses, where each group of gates has its pad, where each output's pin bar reaches, which band contacts are drawn and which of them are strapped. A net may use only what lies within a site of its terminals' span, VDD only what lies from the band upwards, and nothing that a fixed shape of another net (a rail, a stub, a riser) comes too close to, so the model stays small. These bounds are part of the model: an unsat track model means that no routing exists within them, and with a margin of half a site the four-input NAND of the model test was unsat at its stated 8 sites, where with one site it routes.

| Part | Constraint |
|---|---|
| ownership | a node belongs to one net at most; a wire or via belongs to the net of both its ends |
| connection | each net has a flow from its root terminal to every other terminal, one unit each, over the wires and vias that it uses and the arcs from a terminal to the nodes that its Metal1 touches; VDD flows from its rail and stubs to the band contacts that are strapped |
| no loose metal | a node that a net uses has a wire, a via or a terminal of the net; a wire or via carries flow one way only; every via and every Metal2 wire across the tracks carries flow; a Metal1 wire carries flow unless one of its ends lies on a fixed shape of its net or holds a via or pad of its net, to which it adds Metal1; a Metal2 or Metal3 wire along a track is tied to its net by the via that every end of its piece holds |
| spacing | two shapes of different nets on one layer keep the layer's spacing (M1.b, M1.e, M2.b, M2.e, M3.b, M3.e) by the Euclidean distance; two shapes of one net closer than that touch, or a third shape of the net covers the gap between them; two cuts (Via1, Via2, Cont) keep V1.b, V2.b or Cnt.b whatever their nets |
| least area | M1.d, M2.d and M3.d as described in `doc/template.md` |
| pads | one place and track for each group; pads of two groups keep Gat.b between their poly; an input has a pad on its recipe track |
| pin bars | one of the bars of each output: a bar from its riser or column to a Via1 landing on a site boundary within a site, or, on a riser, a bar a site wide centred on it or reaching to either side, or none beyond the riser; no choice comes nearer a cell side than half the layer's spacing |
| pin access | every signal pin keeps two access points (below) |
| band contacts | LU.d: one within 6.0 um of each side, and after each contact another within 12.0 um unless it is within 6.0 um of the right side |

The objective is the length of the wires in nm, twice the length for Metal3, 0.5 um for each via, 10 nm for each node, 0.2 um for each band contact, less 3 um for each strap. The model header carries `# accept: feasible`, so the solver step takes the best routing that it finds within its limit, and says "unsat" when it proves that none exists and "undecided" when it finds none. The drawing reads the solution back and refuses, with the name of the solution file, a node that two nets own, a wire or via whose ends its net does not own, a terminal or a group with other than one place chosen, band contacts that break LU.d, and a net that does not reach one of its terminals. Flow can run round a ring of wires that stands apart from its net, and a solution taken at the limit may hold such a ring. The drawing leaves out any metal of a net that no terminal reaches, and `opril draw` prints each item that it left out.

An access point is where the block's router can drop a Via1 on a pin from a vertical Metal2 track (review finding DR14). The block's Metal2 tracks lie on the site boundaries, so a point stands at x = 0.48 k inside the cell, on a Metal1 track. The pin's net must have Metal1 on the point, a Via1 landing there (0.21 by 0.29 um, upright or lying) must keep M1.b from the Metal1 of every other net, the Metal2 landing for vertical Metal2 (0.20 by 0.29 um) must keep M2.b from every Metal2 shape of the cell, and the cut must keep V1.b from every Via1. `tests/pin_access.py` finds the points again in each LEF.

Two shapes of one net count as joined only where they meet along a stretch as wide as the narrower of them. A node that met the end of a 0.16 um stub 0.025 um off its side left a neck of 0.025 um in the first opril_tiehi, which the kit's deck refused under M1.a. Metal1 of the track model counts towards an access point only where it lies on the pin's fixed Metal1 or on its chosen pad or bar, because a ring apart from the net could otherwise stand in for a point.

The grid leaves out the columns of the half-site grid that lie closer than 0.20 um to a terminal's column. Those near pairs of nodes overlap, and with them the solver step found the first routing of the buffered NAND2 only after far more than the limit; without them it found one within 2 units of deterministic time. The site boundaries within a site of a pin's terminal stay, because the access points need them. Every site boundary of the cell made the transmission-gate latch's grid 29 columns wide instead of 17.

The track model takes a limit of its own, `TRACK_LIMIT` (20) in the Makefile, below the stage and row models' 60, because it accepts the best routing found within the limit. The model test solves each case in a run folder of its own with one solver worker, several cases at once, so its time is about that of its longest case on 8 cores. The table gives the cells and the model cases that the track model routes, with the kit cell of the same function. The times are those of the model test run before the commit that added opril_buf_4 and the access points, on the 8-core machine of the development session while other jobs shared it; those of case_tg_latch, case_tg_latch_guide and opril_dfrh_1 are from the model test run before the commit that split case_tg_latch in two, with no other job running. The rows of case_inv_track7 and case_inv_1 are from the model test runs of the commits that added them, with other jobs on the machine, and those of case_pass_chain and case_pass_chain_wide from `make test-model` of the two cases (two jobs, seed 1, track limit 20) after their gates were put on X and Z, while other jobs shared the machine. Each routed case passes DRC, abutment, LVS and the LEF check in `signoff run tests/cases/model_cells.toml --only drc,abutment,lvs,lef`, and keeps two access points on every pin in `tests/pin_access.py`, both of which `make test` runs.

| Cell | Sites | Kit cell | Kit sites | Track model variables | Track solve |
|---|---|---|---|---|---|
| opril_inv_2 | 4 | sg13g2_inv_2 | 4 | 3,257 | found at the limit, 4.5 s |
| opril_buf_4 | 7 | sg13g2_buf_4 | 8 | 6,187 | found at the limit, 62 s |
| opril_tiehi | 3 | sg13g2_tiehi | 4 | 2,233 | found at the limit, 2.2 s |
| opril_tielo | 3 | sg13g2_tielo | 4 | 2,300 | found at the limit, 12.7 s |
| case_inv_chain | 7 | none | | 4,181 | found at the limit, 70 s |
| case_nand2 | 5 | sg13g2_nand2_1 | 4 | 6,418 | found at the limit, 42 s |
| case_nor2 | 4 | sg13g2_nor2_1 | 4 | 3,759 | unsat, 0.6 s (listed miss) |
| case_inv_track7 | 4 | sg13g2_inv_2 | 4 | 3,257 | found at the limit, 9.6 s |
| case_inv_1 | 3 | sg13g2_inv_1 | 3 | 1,826 | unsat, 0.6 s (listed miss) |
| case_aoi21 | 6 | sg13g2_a21oi_1 | 5 | 6,888 | found at the limit, 50 s |
| case_nand4 | 8 | sg13g2_nand4_1 | 6 | 11,025 | found at the limit, 54 s |
| case_nand4_narrow | 7 | sg13g2_nand4_1 | 6 | 10,871 | found at the limit, 38 s |
| case_buffered_nand2 | 8 | sg13g2_nor2b_1 | 5 | 9,943 | found at the limit, 88 s |
| case_pass_chain | 5 | none | | 4,165 | unsat, 0.8 s (DR9) |
| case_pass_chain_wide | 6 | none | | 5,014 | found at the limit, 40 s |
| case_tg_latch | 14 | sg13g2_dlhq_1 | 17 | 15,553 | undecided at the limit, 46 s (listed miss) |
| case_tg_latch_guide | 14 | sg13g2_dlhq_1 | 17 | 7,079 (with the guide) | found at the limit, 101 s |
| opril_dfrh_1 | 52 | sg13g2_dfrbp_1 | 29 | 128,262 | undecided at the limit, 112 s (listed miss) |

Every routed solve stopped at the limit with the best routing found, none proved the best (the solver step says `optimal` for that). The access points made every routed case slower to solve. case_tg_latch found its routing at the limit before them and finds none within it now; case_tg_latch_guide, the same latch with the guide, routes (below). case_nor2, which routed in 1.8 s, is unsat at 4 sites with them. Its unsat rests on the pad places of the plan, so it is a listed miss of the track model and not the unsat case of DR9. That case is case_pass_chain, whose three output risers, 0.78 um apart, leave no place in its 5 sites where a band contact keeps M1.b from them, so no routing on the template meets LU.d (its `expect.toml` gives the count). With one site more, case_pass_chain_wide has a place for a band contact at x = 0.24 um and routes. case_nand4_narrow, which was unsat at 7 sites on the first grid, routes now, because the site boundaries near the pins add columns to the grid.

Before the track limit was set apart, the same cases were solved at a limit of 60 in 143 to 410 s, and opril_dfrh_1 stopped undecided after 694 s. The recipe of case_pin_off_pads, whose input pin stands on a track where the pin's net has no pad, is now refused by the recipe check before any model (`tests/generator.rs`).

## Guide

A recipe may ask for a guide (`[routing] guide = true`) where the solver step finds no routing of the whole grid within the track limit. `opril track` then routes every signal net first by negotiated congestion (`src/guide.rs`, the negotiation of "PathFinder: A Negotiation-Based Performance-Driven Router for FPGAs"): each net in turn takes the cheapest tree over its terminals, and a resource that another net uses, or stands too close to, costs more in each round and more again each round that it stays contested. The guide works on the track model's own grid, with the model's pruning of each net's items, and keeps these rules of the model as it routes: the spacing between nets on every layer, with the choices (pads and pin bars) as resources of their own; notches of one net, counted at the end of each round unless a resource of the net fills the gap; M1.d of a pad or a small fixed shape, left only by a Metal1 wire that adds what it lacks; the Metal1 that a Via1 landing off the net's fixed metal lacks, from the wire next to it; M2.d, as a horizontal Metal2 piece at least as long as the model's run between its two vias unless it turns; an input's pads on its pin's track; and it leaves out an item that stands too close to a fixed shape of its net where no shape of the net can fill the gap. A pin's place pays for each access point that its Metal1, or one Metal1 step from it along a track, does not give.

The track model then keeps for each net only the nodes at the places (column and track, on either layer) of its guide's nodes, of its terminals' nodes and, for a pin, of the Metal1 step from each of its places; VDD keeps all of its own. The guide's usage is the model's hint. The solver step solves this smaller model as any other, and every rule of the track model holds in what it finds: the guide chooses nothing that the drawing reads. An unsat guided model says that no routing exists within the kept places, not that the cell cannot be routed. The settings are fixed in the source (1500 rounds at most, a first weight of 0.5 for present congestion that grows by 1.6 each round to at most 1000, and 1.0 of history for each round that a resource stays contested); the order of the nets in each round comes from a fixed seed, so the guide repeats.

| Cell | Sites | Guide (rounds, contested resources) | Kept model variables | Track solve |
|---|---|---|---|---|
| case_tg_latch_guide | 14 | 10 rounds, none | 7,079 | found at the limit, 101 s in the model test |

case_tg_latch_guide is case_tg_latch with `guide = true` in its recipe: the same latch, undecided at the limit on the whole grid (case_tg_latch, a listed miss), routes with the guide. Its figures are from the model test run, at seed 1 and track limit 20, before the commit that split case_tg_latch in two. Commit 6ba5139, which added the guide, had put the guide into case_tg_latch's own recipe; the case was split after it, so that the whole grid's miss stays listed. The guide is a heuristic, and its outcome turns on small things: with a growth of 1.3 and 0.5 of history, the guide of the same latch had no contested resource, and its kept model was unsat.

opril_dfrh_1 does not route with the guide. On a copy of its recipe with `guide = true`, with the guide of commit 6ba5139, the guide ends its 1500 rounds with contested resources at every width tried, and every kept model was unsat at the track limit of 20:

| Sites | Worst cut | Contested resources after the guide | Kept model variables | Track solve |
|---|---|---|---|---|
| 52 (least) | 12 | 124 | 28,148 | unsat |
| 56 | 11 | 59 | 29,752 | unsat |
| 60 | 11 | 102 | 33,714 | unsat |
| 64 | 9 | 35 | 32,481 | unsat |
| 68 | 11 | 12 | 35,663 | unsat |
| 72 | 10 | 4 | 39,578 | unsat |

The rows at 56 to 72 sites are the row model's best rows found within its limit of 60 at each width (`opril drawn --sites`). Earlier versions of the guide in the same session, which kept fewer of the rules, reached no contested resource at 64 sites, and their kept models were unsat too. The whole grid of the 52-site row (128,260 variables) found no routing with 8 workers in more than 350 s of wall time, in a run apart from the build. Its recipe does not ask for the guide, so its listed miss in the model test is unchanged. `opril widen opril_dfrh_1 --seed 1 --limit 60 --track-limit 20`, run on the whole grid with the generator of commit 6ba5139 (whose summary line was reworded after it), tried 52 to 60 sites with two layers: the row model found a row at each width within its limit, and the track model was undecided at each, in 149 to 287 s a width (`cells/opril_dfrh_1/widen.log`). No width was unsat, so by DR9 Metal3 is not allowed, and widen stopped at its default of 8 added sites.

The NAND2 misses the kit's 4 sites and is listed as a miss: its stage needs 1.95 um, because the PMOS Activ keeps 0.18 um from each side of the cell (pSD.c, since a tap beside it has no pSD) and the signal contact between two gates of two nets needs a pitch of 0.78 um.
