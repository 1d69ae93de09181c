# Cells

The first release holds the row cells below. Each one is drawn by the generator from its schematic and recipe in `cells/NAME/`, on the row template of `doc/template.md`.

| Cell | Function | Width | Sites | Pins |
|---|---|---|---|---|
| opril_inv_2 | inverter, Y = !A | 1.92 um | 4 | A, Y, VDD, VSS |
| opril_buf_4 | buffer, X = A | 3.36 um | 7 | A, X, VDD, VSS |
| opril_tiehi | constant 1 | 1.44 um | 3 | L_HI, VDD, VSS |
| opril_tielo | constant 0 | 1.44 um | 3 | L_LO, VDD, VSS |
| opril_tap | well and substrate tie, closes the tie ring at each row end | 0.96 um | 2 | VDD, VSS |
| opril_fill | filler of one site, with its own band contact and strap | 0.48 um | 1 | VDD, VSS |

opril_dfrh_1, the hardened flip-flop, has its schematic, recipe and Verilog model, and no layout yet. The buffer is drawn from its kit counterpart's devices with one change (below), and the tie cells from a circuit of their own.

## opril_inv_2

The inverter is sized from the kit's sg13g2_inv_2: an NMOS of 1.48 um and a PMOS of 2.24 um, each folded into two fingers of 0.74 um and 1.12 um, with 0.13 um gates. The stage model returns four orders of four sites. The generator draws the one with the least diffusion on Y, VSS Y VSS below and VDD Y VDD above, so Y has one contact column in each row and one straight riser across the gap.

Its area beside the kit's cell is given below. The figure of opril_inv_2 is `opril_inv_2.area_um2` of the `signoff run signoff/opril.toml` in the budget run of commit 42de898 (`doc/budget.md`), and the kit's figure is the area of sg13g2_inv_2 in the kit's Liberty file sg13g2_stdcell_typ_1p20V_25C.lib.

| Cell | Size | Area | Ratio |
|---|---|---|---|
| opril_inv_2 | 1.92 by 5.04 um | 9.6768 um2 | 1.33 |
| sg13g2_inv_2 | 1.92 by 3.78 um | 7.2576 um2 | 1 |

The width is the same as the kit's. The area is larger by the height of the template, whose tie band and split gates take 1.26 um more than the kit's row.

## opril_dfrh_1

opril_dfrh_1 is the library's hardened D flip-flop: a rising-edge master-slave flip-flop with an active-low asynchronous reset and one output Q. Its schematic (`cells/opril_dfrh_1/opril_dfrh_1.spice`), recipe and Verilog model are built. Its layout is not drawn yet, because the track model finds no routing of its row within the track limit (a listed miss of the model test). The guide routing of the generator did not route it either: with the guide, the kept track model was unsat at each width tried from 52 to 72 sites (`doc/generator.md`, Guide). `opril widen` found the two-layer track model undecided, not unsat, at each width from 52 to 60 sites (`cells/opril_dfrh_1/widen.log`), so Metal3 is not allowed (DR9) and the recipe states no sites.

| Pin | Direction | Function |
|---|---|---|
| D | input | data, captured on the rising edge of CLK |
| CLK | input | clock |
| RESET_B | input | asynchronous reset, active low; Q is 0 while it is low |
| Q | output | stored bit |

Master and slave are DICE latches of four nodes each, m0 to m3 and s0 to s3. The nodes 0 and 2 hold D and the nodes 1 and 3 its inverse, and the like pairs are (0, 2) and (1, 3). Each node has the plain DICE pair and nothing clocked: a PMOS from VDD gated by the node before it and an NMOS to VSS gated by the node after it, so a single disturbed node is restored by its neighbours. Each latch is written by two clocked inverters into two like nodes. The master is written while CLK is low, into m1 and m3, by inverters whose input is D. The slave is written while CLK is high, into s1 from m0 and into s3 from m2, so a master node drives only gates and no single master node decides the slave (review finding DR12). Q is driven from s1 by an inverter.

The clock and reset inverters are duplicated. ckb_a, ck_a and rst_a serve the nodes 0 and 1 of both latches, and the _b nets the nodes 2 and 3, so each internal clock and reset net reaches one node of each like pair only. D is a pin and drives the gates of both master writes. Reset pulls the nodes 0 and 2 of both latches low through rst_a and rst_b, the DICE pairs then set the nodes 1 and 3 high, and RESET_B cuts the pull-downs of the master's writes, so reset never fights a write.

| Devices | NMOS | PMOS |
|---|---|---|
| clock inverters and the Q inverter (from sg13g2_dfrbp_1) | 0.74 um | 1.12 um |
| reset inverters | 0.42 um | 0.64 um |
| hold pairs of the nodes 1 and 3, and of s0 and s2 | 0.30 um | 0.30 um |
| hold pairs of m0 and m2, which drive the slave's write gates | 0.42 um | 0.64 um |
| master writes, each device of the series stacks | 0.74 um | 1.60 um |
| slave writes, each device of the series stacks | 0.52 um | 1.60 um |
| reset pull-downs of m0 and m2, and of s0 and s2 | 0.64 um, 0.42 um | |

Every device has one finger and 0.13 um gates. The writes are ratioed against the hold devices that they overturn, so the write PMOS are wide. At the slow corner with the slowest input slew, the least widths at which every write still passed were 0.95 um for the master's write PMOS and 0.92 um for the slave's, so the chosen 1.60 um leaves a factor of 1.7. The cell has 52 transistors, against 94 in the first circuit, whose nodes each had a clocked write stack and a clocked hold pair, and against the kit's 34.

### Function at schematic level

`benches/dfrh_function.py` simulates the schematic at both corners of the specification with a 5 fF load. It first checks the schematic's structure against the rules below: every body on its rail, every storage node on a diffusion, no two storage nodes in one channel-connected group, each internal clock and reset net on at most one node of each like pair, and each latch written into two like nodes, the slave from two like master nodes. It then drives a sequence of 36 ns with a clock period of 4 ns and 0.05 ns edges and checks Q at 26 times: capture of both values on the rising edge, hold while D moves with CLK low and high, reset from both stored values, reset held over rising edges, and release of reset with CLK high and low. A second sequence writes both values into the master by D and by the falling clock and into the slave by the rising clock, with the slowest input slew of the kit's tables (2.5074 ns from 20 % to 80 %) on D and CLK, and resets from a stored 1 with CLK high. Each check prints Q and every node of both latches, and in the slow sequence a node more than 10 % of the supply from its rail fails the check. The command `python3 benches/dfrh_function.py` at the commit that added this circuit passed every check: 2 corners, 0 broken rules, 76 checks of Q, 0 wrong, and no node off its rail.

The Verilog model (`cells/opril_dfrh_1/opril_dfrh_1.v`) is a source file, not generated from Liberty, and has no timing. `tests/dfrh_model.py` drives it with the bench's input sequence in Icarus Verilog and compares Q with the bench's expected value at each of the 26 checks.

### Area beside sg13g2_dfrbp_1

The row model places the 15 stages in 52 sites with a worst cut of 12 nets, the best placement that it found within its limit of 60, not proved the least. The figure is from `opril drawn opril_dfrh_1` after the row model's solve at seed 1 and limit 60, at the commit that added this circuit. It is the placement's width before routing, since the cell is not drawn. The kit's figure is the area of sg13g2_dfrbp_1 in sg13g2_stdcell_typ_1p20V_25C.lib.

| Cell | Size | Area | Ratio |
|---|---|---|---|
| opril_dfrh_1, as placed | 24.96 by 5.04 um | 125.80 um2 | 2.39 |
| sg13g2_dfrbp_1 | 13.92 by 3.78 um | 52.6176 um2 | 1 |

The goal of 2.0 times the kit's area is not reached by this placement. The first circuit's placement was 3.08 times the kit's.

## Liberty and Verilog views

`make` characterises every cell at both corners of the specification with `opril char`, from the netlists that `signoff extract` writes, and writes `lib/opril_typ_1p20V_25C.lib` and `lib/opril_slow_1p08V_125C.lib` (committed copies of `build/lib/`). Before it runs, `opril char` removes the Liberty file of each corner that it characterises, so a failed run leaves none that sign-off would read. A failed ngspice run is reported with the first error line of its log. The Verilog model of each cell (`cells/NAME/NAME.v`) is written from the typical Liberty file by `opril verilog`, with its specify delays taken at the middle grid point of each table.

| Corner | Process | Supply | Temperature | Models |
|---|---|---|---|---|
| typ_1p20V_25C | tt | 1.2 V | 25 C | mos_tt, res_typ, cap_typ, hbt_typ |
| slow_1p08V_125C | ss | 1.08 V | 125 C | mos_ss, res_wcs, cap_wcs, hbt_wcs |

The units and thresholds are those of the kit's own Liberty files: times in ns, loads in pF, delays at 50 % of the swing and slews from 20 % to 80 %. Each table has 8 input slews by 9 loads, under the templates TIMING_DELAY_8x9 and POWER_8x9. The slews are the kit's seven, from 0.0186 to 2.5074 ns, and 0.0576 ns, and each cell has loads of its own (Load index, below). Each ngspice run drives one input with a straight ramp whose 20 to 80 % time is the table's slew, first up and then down, for all nine loads in turn. The figures are defined as follows.

| Figure | Definition |
|---|---|
| cell_rise, cell_fall | from the input crossing 50 % to the output crossing 50 % |
| rise_transition, fall_transition | output from 20 % to 80 % of the swing |
| rise_power, fall_power | energy from VDD over the edge's half of the run, less leakage; the rising edge also less the load's C V2 |
| rise_capacitance, fall_capacitance | charge that the input source delivers over its edge, over the swing, at the fastest slew and lightest load |
| leakage_power | VDD power at the operating point of each input state; cell_leakage_power is their mean |
| max_capacitance | the greatest load of the cell's own table at which the slower output transition, at the fastest input slew, stays within max_transition (2.5074 ns): the last load, or else the load at which that transition first passes the limit, interpolated linearly between the two loads around it |
| max_transition (inputs) | the last slew index, 2.5074 ns, as in the kit |

`signoff run` simulates the delays, slews, capacitances, energies and leakage again. It does not simulate max_capacitance, so the benches `maxcap` and `maxcap_buf_4` (`benches/max_capacitance.py`) find the load limits of opril_inv_2 and opril_buf_4 by their own ngspice runs, with ngspice's measures, at both corners, up to the last load of each cell's own tables. The rows `inv_2_max_capacitance` and `buf_4_max_capacitance` hold Liberty's figure to within 5 % of them.

### Load index

A timing tool reads each table by bilinear interpolation at the slew and load that it finds on the net, so a table must agree with the transistors between its grid points as well as on them. The kit's own load indexes do not serve for that. sg13g2_inv_2's runs from 0.001 pF straight to 0.0468 pF, across the loads where the delay bends hardest and where fanouts of one to five gates lie. On that index, opril_inv_2's tables read up to 4.3 times the allowance of 5 % or 2 ps fast between grid points. The architecture's 7 by 7 tables on the kit's slews and each kit cell's load index therefore give way to the requirement that Liberty re-simulates within 5 % or 2 ps wherever a timing tool reads it.

The loads of each cell therefore roughly double from 1 fF up to the last load of the kit's cell of the same function and drive, which is also that kit cell's max_capacitance. `tech/liberty.toml` states them, and `opril char` runs and writes each cell's tables on them. The slews keep the kit's seven and add 0.0576 ns. Between 0.0186 and 0.0966 ns the delays and slews at light loads bend so hard against the input slew that no load index brings that interval's centre within the allowance. The tie cells have no tables, as in the kit.

| Cell | Kit cell | Loads |
|---|---|---|
| opril_inv_2 | sg13g2_inv_2 | 0.001, 0.0035, 0.0085, 0.019, 0.04, 0.08, 0.16, 0.3, 0.6 pF |
| opril_buf_4 | sg13g2_buf_4 | 0.001, 0.007, 0.017, 0.038, 0.08, 0.16, 0.32, 0.6, 1.2 pF |

`benches/between_points.py` simulates the extracted cell at the centre of every grid cell of its tables and at 0.01 pF on every slew, and reads each delay and slew table there as a timing tool does. It prints the greatest error over the allowance. As a check of the bench itself, it also compares its own simulation with the tables at the middle grid point, where the characteriser measured them. `signoff run` holds both figures to at most 1 at each corner, in the rows `inv_2_between_points`, `buf_4_between_points`, `inv_2_between_bench_on_grid` and `buf_4_between_bench_on_grid`.

| Cell | Corner | Error over the allowance, between points | Worst table and point | On the grid |
|---|---|---|---|---|
| opril_inv_2 | typ_1p20V_25C | 0.69 | rise_transition at 0.0381 ns and 0.01375 pF | 0.008 |
| opril_inv_2 | slow_1p08V_125C | 0.73 | rise_transition at 0.0381 ns and 0.00225 pF | 0.008 |
| opril_buf_4 | typ_1p20V_25C | 0.38 | cell_fall at 1.8852 ns and 0.059 pF | 0.020 |
| opril_buf_4 | slow_1p08V_125C | 0.59 | fall_transition at 0.2517 ns and 0.004 pF | 0.007 |

The table below gives the last load and max_capacitance of each cell at both corners, against the kit cell's, whose max_capacitance is the same at both corners.

| Cell | Kit cell | Last load | Kit's last load | max_capacitance, typ_1p20V_25C | max_capacitance, slow_1p08V_125C | Kit's max_capacitance | Ratio |
|---|---|---|---|---|---|---|---|
| opril_inv_2 | sg13g2_inv_2 | 0.6 pF | 0.6 pF | 0.6 pF | 0.6 pF | 0.6 pF | 1.00 |
| opril_buf_4 | sg13g2_buf_4 | 1.2 pF | 1.2 pF | 1.2 pF | 1.2 pF | 1.2 pF | 1.00 |

At the last load and the fastest input slew, the slower transition is the rise, of 1.205 ns for opril_inv_2 and 1.210 ns for opril_buf_4 at the typical corner, and of 1.863 ns and 1.871 ns at the slow corner. Neither table reaches max_transition, so max_capacitance is the last load. The maxcap benches found the same transitions at those loads and a ratio of 1 for both cells at both corners.

The figures of this section are from the Liberty files of `make` at commit f02f629 and from `signoff run signoff/opril.toml` at that commit, in which OpenSTA and Yosys read both files without a warning. The kit's figures are from sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell_slow_1p08V_125C.lib.

## opril_inv_2 beside sg13g2_inv_2

The table gives each figure at an input slew of 0.3294 ns and a load of 0.0648 pF, the middle point of the kit's template, beside the kit's sg13g2_inv_2 at the same point and corner. The load lies between grid points in both cells' tables, so both are interpolated there, as a timing tool reads them. The table was printed by `python3 benches/kit_table.py` from the Liberty files of `opril char` in the `make` run of commit f02f629, and from the kit's Liberty files sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell_slow_1p08V_125C.lib.

| Corner | Figure | opril_inv_2 | sg13g2_inv_2 | Ratio |
|---|---|---|---|---|
| typ_1p20V_25C | area | 9.677 um2 | 7.258 um2 | 1.33 |
| typ_1p20V_25C | rise delay | 234.6 ps | 248.7 ps | 0.94 |
| typ_1p20V_25C | fall delay | 219.5 ps | 234.8 ps | 0.93 |
| typ_1p20V_25C | rise slew | 173.8 ps | 197.8 ps | 0.88 |
| typ_1p20V_25C | fall slew | 142.2 ps | 170.2 ps | 0.84 |
| typ_1p20V_25C | input capacitance | 6.33 fF | 5.675 fF | 1.12 |
| typ_1p20V_25C | leakage | 91.51 pW | 126 pW | 0.73 |
| slow_1p08V_125C | area | 9.677 um2 | 7.258 um2 | 1.33 |
| slow_1p08V_125C | rise delay | 302.5 ps | 332.2 ps | 0.91 |
| slow_1p08V_125C | fall delay | 283.6 ps | 318.1 ps | 0.89 |
| slow_1p08V_125C | rise slew | 228.2 ps | 258.1 ps | 0.88 |
| slow_1p08V_125C | fall slew | 188.7 ps | 227.4 ps | 0.83 |
| slow_1p08V_125C | input capacitance | 6.093 fF | 5.343 fF | 1.14 |
| slow_1p08V_125C | leakage | 602.5 pW | 612.9 pW | 0.98 |

opril_inv_2 has the kit's transistor sizes. At this point it is 6 to 11 % faster, with slews 12 to 17 % sharper, and its input capacitance is 12 to 14 % higher. That capacitance includes the two gate pads and the jumper that the split gates add. The kit's figures come from the kit's own characterisation, whose netlists and set-up are not this project's, so each ratio compares two characterisations as well as two layouts.

## opril_buf_4

The buffer is sized from the kit's sg13g2_buf_4. Its output inverter has the kit's NMOS of 2.96 um and PMOS of 4.48 um, each in four fingers of 0.74 um and 1.12 um. Its input inverter has the kit's NMOS of 0.74 um and a PMOS of 1.12 um in one finger, where the kit's is 1.68 um in two. At 1.12 um the input PMOS has the width of the output fingers, so the two stages share their VDD diffusion, and the row model places the cell in 7 sites. With the kit's 1.68 um the diffusions cannot be shared, because the generator draws no step in an Activ run, and the cell took 9 sites (1.50 times the kit's area). The narrower input PMOS makes the rise of the inner net slower, which shows as the longer fall delay in the table below.

The table gives each figure at the same point (input slew 0.3294 ns, load 0.0648 pF), beside the kit's sg13g2_buf_4 at the same point and corner, interpolated in both cells' tables. It was printed by `python3 benches/kit_table.py --cell opril_buf_4 --kit-cell sg13g2_buf_4 --output X` from the Liberty files of the same run, and from the kit's Liberty files sg13g2_stdcell_typ_1p20V_25C.lib and sg13g2_stdcell_slow_1p08V_125C.lib.

| Corner | Figure | opril_buf_4 | sg13g2_buf_4 | Ratio |
|---|---|---|---|---|
| typ_1p20V_25C | area | 16.93 um2 | 14.52 um2 | 1.17 |
| typ_1p20V_25C | rise delay | 229.7 ps | 244.3 ps | 0.94 |
| typ_1p20V_25C | fall delay | 234.6 ps | 209.3 ps | 1.12 |
| typ_1p20V_25C | rise slew | 82.29 ps | 88.53 ps | 0.93 |
| typ_1p20V_25C | fall slew | 73.25 ps | 71.75 ps | 1.02 |
| typ_1p20V_25C | input capacitance | 3.273 fF | 3.702 fF | 0.88 |
| typ_1p20V_25C | leakage | 277.7 pW | 337.4 pW | 0.82 |
| slow_1p08V_125C | area | 16.93 um2 | 14.52 um2 | 1.17 |
| slow_1p08V_125C | rise delay | 313.7 ps | 339.8 ps | 0.92 |
| slow_1p08V_125C | fall delay | 321.8 ps | 296.9 ps | 1.08 |
| slow_1p08V_125C | rise slew | 122.1 ps | 131.1 ps | 0.93 |
| slow_1p08V_125C | fall slew | 110.3 ps | 109.2 ps | 1.01 |
| slow_1p08V_125C | input capacitance | 3.155 fF | 3.464 fF | 0.91 |
| slow_1p08V_125C | leakage | 1515 pW | 1653 pW | 0.92 |

The figure to reach was an area at most 1.4 times the kit's. opril_buf_4 reaches 1.17 (3.36 by 5.04 um against 3.84 by 3.78 um). It is 6 to 8 % faster on the rising output and 8 to 12 % slower on the falling output, and its input capacitance is 9 to 12 % lower.

## opril_tiehi and opril_tielo

A tie cell drives its output through one device whose gate is held by a second device, so that no gate connects straight to a rail. In opril_tiehi a diode-connected NMOS of 0.42 um holds the net `hold` near VSS, and a PMOS of 1.12 um on that net drives L_HI from VDD. opril_tielo is the mirror image, with a diode-connected PMOS of 0.64 um and an NMOS of 0.74 um that drives L_LO to VSS. The kit's tie cells use four devices each. The two devices share their gate net, so each cell is one stage, an NMOS and a PMOS on one gate as in an inverter, 3 sites wide. The output has diffusion in one row only, so its pin bar runs from its contact column to a Via1 landing on the nearest site boundary.

A tie cell has no arc. signoff's logic check sets the supplies and finds each output within 10 % of its rail, as the Liberty function ("1" or "0") and the Verilog model say. The leakage in Liberty is the VDD power at the operating point, and `tests/test_corner_libraries.py` finds it again within 2 % with an operating point of its own at each corner, together with the output level. The table was printed by `python3 benches/kit_table.py --no-arcs` for each cell, in the same run as the buffer's.

| Corner | Figure | opril_tiehi | sg13g2_tiehi | Ratio |
|---|---|---|---|---|
| typ_1p20V_25C | area | 7.258 um2 | 7.258 um2 | 1.00 |
| typ_1p20V_25C | leakage | 14.78 pW | 58.07 pW | 0.25 |
| slow_1p08V_125C | area | 7.258 um2 | 7.258 um2 | 1.00 |
| slow_1p08V_125C | leakage | 5.119 pW | 14.34 pW | 0.36 |

| Corner | Figure | opril_tielo | sg13g2_tielo | Ratio |
|---|---|---|---|---|
| typ_1p20V_25C | area | 7.258 um2 | 7.258 um2 | 1.00 |
| typ_1p20V_25C | leakage | 19.48 pW | 57.85 pW | 0.34 |
| slow_1p08V_125C | area | 7.258 um2 | 7.258 um2 | 1.00 |
| slow_1p08V_125C | leakage | 3.969 pW | 12.6 pW | 0.32 |

The tie cells have the kit's area. Their leakage is a quarter to a third of the kit's.

## Pin access

Every signal pin keeps at least two access points for the block's router: points on the block's vertical Metal2 grid (the site boundaries inside the cell, x = 0.48 k) on a Metal1 track, where the pin has Metal1, a Via1 landing clears the Metal1 of other nets by M1.b, and the Metal2 landing for vertical Metal2 clears every in-cell Metal2 shape by M2.b (0.21 um). The track model keeps them (`doc/generator.md`), and `tests/pin_access.py` finds them in every built and committed LEF in `make test`. In the `make` run of the commit that added opril_buf_4, the test found 2 points on opril_inv_2 A, 9 on Y, 2 on opril_buf_4 A, 2 on X, and 2 on each tie cell's output. Every pin but X has its points on one Metal2 track. Two points on one track give the router no other track if a neighbour's wire takes that one. The test prints the number of tracks and does not refuse a pin for it.

## Rules for cells not built yet

These rules come from the second review of the plan (`doc/design_review.rst`). Each one binds the part when it is built, and each is a row of `signoff/pending` until then. The rules of opril_dfrh_1's circuit (duplicated clock and reset inverters, each net on one node of each like pair, and a slave written from two like master nodes) are checked by its schematic testbench.

| Part | Rule |
|---|---|
| opril_dfrh_1, row model and separation deck | The two diffusions of each DICE sensitive pair lie at least 5.0 um apart, held by a binding row of the project's own configuration, before the cell is drawn. |
| opril_dfrh2_1, opril_dfrh4_1 | Each bit has its own clock and reset buffers, and their diffusions count as that bit's sensitive areas under SEP.bit and SEP.word. |
| upset bench | Every internal net of opril_dfrh_1 is struck and counted in `hardened_over_kit`, strikes are swept in time across both clock edges, a wrong Q after an edge counts as an upset, and the buffers of each bit of the multi-bit cells are struck. |
| bias bench | `bias.mirror_error_pct` is the greatest absolute error over the latches measured at each corner, and its measurement is tested with errors of -6 % and +6 %, which must both fail. |
