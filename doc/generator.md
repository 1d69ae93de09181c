# Generator

The generator `opril` draws a row cell from two sources in `cells/NAME/`: the schematic `NAME.spice`, a `.subckt` of the kit's sg13_lv_nmos and sg13_lv_pmos devices, and the recipe `recipe.toml`. It places and wires the cell through three models, each written in the text format of a CP-SAT model (a `CpModelProto` in protobuf text) and solved by the solver step (`solver/solve.py`), which runs OR-Tools CP-SAT with one worker, a fixed seed and a limit of deterministic time. The build passes the seed and the limit from the Makefile's `SOLVER_SEED` and `SOLVER_LIMIT`. A model that is unsat or undecided stops the build with that word. Every model file ends with the line `# end of opril model`, and the solver step refuses a file without it with the word "error" and the file's name, because a model cut at a line boundary still parses and would be solved with constraints missing. The generator and the solver step write each file under a temporary name and rename it when it is complete, so a file is either whole or absent.

| Step | Command | Model file in `build/model/NAME/` | Decides |
|---|---|---|---|
| stage model | `opril model CELL` | `STAGE.pbtxt`, one per stage | order and orientation of the fingers and the diffusion they share, every order of least width |
| row model | `opril row CELL` | `row.pbtxt`, for a cell of two or more stages | order, variant, orientation and place of each stage at the least width |
| drawn row | `opril drawn CELL` | `row_drawn.pbtxt`, when the recipe adds sites | the same at the drawn width |
| track model | `opril track CELL` | `track.pbtxt` | the routing on the grid |
| drawing | `opril draw CELL` | none | GDS and LEF from the solutions |

`make cell CELL=NAME` runs the steps with the solver step between them, and solves only the models that the recipe states. `opril drawn` prints both widths, as `opril: NAME least width N sites, drawn at M sites`. The options `--sites N` and `--metal3` of `opril drawn`, `opril track` and `opril draw` stand in for the recipe's `[routing]`, which `opril widen` uses.

## Recipe

| Key | Meaning |
|---|---|
| `cell` | the cell's name, which is also the `.subckt` name |
| `kind` | `logic`, `tap` or `fill` |
| `[[stage]]` | `name` and `devices`: the devices of one stage, which must form one group through shared diffusion |
| `[fold]` | fingers of a device, by device name |
| `[pins.NAME]` | `direction` (input or output), `track`, and `function` for an output |
| `[[storage]]` | `bit`, `latch`, `nodes`: the storage nets of one latch, and `pairs`: its like pairs |
| `[routing]` | `sites`: the sites that the drawn cell adds to the row model's least width (0 or more, 0 by default); `metal3`: whether the routing may use Metal3 (false by default) |

The recipe gives no order of the stages, because the row model searches every order. A recipe with the key `order` is refused. The storage nets let the row model and the later upset and separation studies find the sensitive diffusions. The stages that hold the two nets of a like pair are kept at least 5.0 um apart, edge to edge of their Activ (SEP.pair), and the storage stages of two bits likewise (SEP.bit).

## Stage model

The stage model places the fingers of one stage in columns, each drawn as is or flipped, and prices each pair of neighbouring columns with the gate pitch that the rules need between them: a shared diffusion where two fingers end on one net and have one width, else a diffusion break. It minimises the width in sites. Its header names the nets at the two ends of each row and the width in nm (`# enumerate:`), so the solver step lists one order for every distinct set of these at the least width, and the row model sees each way in which a stage can meet its neighbours.

## Row model

The row model chooses an order of the stages and one shape for each stage: one of its least-width orders from the stage model, drawn as is or mirrored. Shapes whose shareable end nets and end contacts are the same are counted once, and the narrowest is kept. Two neighbours share their end diffusion when they end on the same net.

The order is a circuit through one shape of each stage, closed by the cell's two sides, with an arc for each pair of shapes that can stand side by side. Each arc carries the least distance between the two shapes, so the width is the sum of the arcs taken. Each stage also has a position and an origin, and the separations (SEP.pair and SEP.bit) are least distances between the origins of the stages concerned, on whichever side the second stage stands.

The model minimises, in this order of priority:

1. the width in sites,
2. the worst cut: the greatest number of nets, other than the supplies, that cross one boundary between neighbouring stages (a net crosses the boundary after position k when its leftmost stage is at k or before and its rightmost stage after k),
3. the span: the sum over those nets of the positions between their leftmost and rightmost stages.

The three are one weighted sum, in which each weight exceeds the greatest value of everything after it, so the sum orders solutions exactly as the list does. When every shape of every stage has its mirror image among the shapes, a row read backwards with every stage mirrored is as good, and the model keeps the first stage left of the second. Each boundary splits the stages into a left set of its size, so no order cuts fewer nets there than the best set of that size, which the generator finds over every set (for up to 20 stages); these counts bound the worst cut and the span from below. The generator also searches the orders itself (a greedy row from each stage, then single moves and reversals while they improve it) and writes the best row that it finds into the model as a hint. The hint speeds up the solver and does not change the optimum that the solver must prove.

When the recipe adds sites, the row model is solved a second time with the width held at the least width plus those sites, and minimises the worst cut and the span at that width. The drawing packs the stages of the chosen row to the left and shares the sites left over evenly between the neighbours, on the grid, and centres the rest.

## Finding the sites

A placement of least width does not always route. `opril widen CELL --seed N --limit T` (or `make widen CELL=NAME`, with the Makefile's seed and limit) solves the stage models and the row model at its least width, then for 0, 1, 2 and more added sites up to `--most` (8 by default) solves the row model at that width and the track model of its placement, and stops at the first width that routes. Only when every width was unsat with two routing layers does it try again with Metal3. It writes one line for each width that it tried to `cells/NAME/widen.log`, which is committed, and prints the `[routing]` lines for the recipe.

| Column of widen.log | Meaning |
|---|---|
| sites | sites added to the least width |
| metal3 | whether the track model could use Metal3 |
| row | the solve of the row model at that width (`optimal`, `unsat`, `undecided`, `error`, or `none` for a cell of one stage) |
| track | the solve of the track model (`found` or `optimal` when it routes, `unsat`, `undecided`, `error`, or `-` when the row was not solved) |
| seconds | the time of both solves on the machine that ran it |

The build then solves only what the recipe states. When the stated sites are too few for the routing, the track model is unsat and the build stops, so a cell is never widened behind your back.

## Track model

The track model wires every net that has more than one terminal, as described under Pins and wiring in `doc/template.md`. Each terminal chooses its place where it has several (a gate pad along its poly bar), each net chooses up to three trunks with their tracks and ends, and each output chooses where its pin bar reaches. Every Metal1 piece keeps M1.b from every piece of another net, by the true distance between corners, and every Metal2 trunk keeps M2.b from the trunks of other nets on its track. The drawing reads the solution back and refuses one that leaves a net without a trunk, a terminal off its trunks, or two trunks of a net unjoined.
