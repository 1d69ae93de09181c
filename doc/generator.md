# Generator

The generator `opril` draws a row cell from two sources in `cells/NAME/`: the schematic `NAME.spice`, a `.subckt` of the kit's sg13_lv_nmos and sg13_lv_pmos devices, and the recipe `recipe.toml`. It places and wires the cell through three models, each written in SMT-LIB 2 and solved by the solver step (`solver/solve.py`), which runs z3 with a fixed seed and a resource limit given as a count. A model that is unsat or undecided stops the build with that word. Every model file ends with the line `; end of opril model`, and the solver step refuses a file without it with the word "error" and the file's name, because a model cut at a line boundary still parses and would be solved with constraints missing. The generator and the solver step write each file under a temporary name and rename it when it is complete, so a file is either whole or absent.

| Step | Command | Model | Decides |
|---|---|---|---|
| stage model | `opril model CELL` | one per stage | order and orientation of the fingers and the diffusion they share, every order of least width |
| row model | `opril row CELL` | one per cell of two or more stages | order, orientation, variant and place of each stage, and the strap columns |
| track model | `opril track CELL` | one per cell | pad places, trunks, posts, pin bars and straps |
| drawing | `opril draw CELL` | none | GDS and LEF from the solutions |

`make cell CELL=NAME` runs the four steps with the solver step between them.

## Recipe

| Key | Meaning |
|---|---|
| `cell` | the cell's name, which is also the `.subckt` name |
| `kind` | `logic`, `tap` or `fill` |
| `order` | the stages from left to right; without it the row model searches every order |
| `[[stage]]` | `name` and `devices`: the devices of one stage, which must form one group through shared diffusion |
| `[fold]` | fingers of a device, by device name |
| `[pins.NAME]` | `direction` (input or output), `track`, and `function` for an output |
| `[[storage]]` | `bit`, `latch`, `nodes`: the storage nets of one latch, and `pairs`: its like pairs |
| `[routing]` | `tracks`: the lowest and highest track that trunks may use; `trunks`: the most trunks of one net, 3 by default |

The storage nets let the row model and the later upset and separation studies find the sensitive diffusions. The stages that hold the two nets of a like pair are kept at least 5.0 um apart, edge to edge of their Activ (SEP.pair), and the storage stages of two bits likewise (SEP.bit).

Before any model is written, the recipe check compares the recipe with the schematic. An input's pin bar is drawn on its gate pad, so an input pin must drive at least one gate whose pad row is the pin's track (NMOS or PMOS). The D input of a transmission-gate latch, which reaches only the pass gate's diffusion, is refused there, because the drawing would find no bar for it after every model had been solved. An output's pin bar lies on the riser between its NMOS and PMOS diffusion, so an output pin must reach both. Each device's length and finger width (w/ng, or w over the `[fold]` count) must lie within the kit's ranges under `[devices]` in `tech/sg13g2.toml`. Note that a size written without a unit is read in metres and is refused with its line.

## Row model

The row model chooses one shape for each stage: one of its least-width orders from the stage model, drawn as is or mirrored. Shapes whose end nets are the same are counted once, and the narrowest is kept. Two neighbours share their end diffusion when they end on the same net. The model minimises the width in sites and then the number of stages that the nets between stages span. It also places the tie-band straps, each on a column where two neighbours share VDD and the gate pitch leaves room beside the pads, so that every point of the band is within 5.76 um of a strap.

opril_dfrh_1 has 17 stages. With its order taken out of a copy of the recipe, the row model stopped undecided at the build's resource limit of 100000000 after 25 s (commit 83e8c35), so the recipe gives the order. The floorplan puts the nodes 0 and 1 of both latches with the _a drivers in the left half and the nodes 2 and 3 with the _b drivers in the right half, so that the like nodes lie in different halves.

## Track model

The track model wires every net that has more than one terminal, as described under Pins and wiring in `doc/template.md`. Each terminal chooses its place where it has several (a gate pad along its poly bar), each net chooses up to three trunks with their tracks and ends, and each output chooses where its pin bar reaches. Every Metal1 piece keeps M1.b from every piece of another net, by the true distance between corners, and every Metal2 trunk keeps M2.b from the trunks of other nets on its track. The drawing reads the solution back and refuses one that leaves a net without a trunk, a terminal off its trunks, or two trunks of a net unjoined.
