Design review
=============

Every finding of the design reviews stands in the table below with its severity, its fix or the reason for none, and the test or run that shows the fix. DR1 to DR8 come from the first review of the architecture, DR9, DR10, DR12 and DR14 from its review of the routing change, DR15 to DR18 from its review of the router at commit cfa1ce5 (DR19 comes with the separation deck), PR1 to PR5 from the second review of the plan, which read the plan and the specification without simulation, B1 to B4 were found while the first cells were built and B5 when a path of them was timed against ngspice, RV1 to RV13 come from the review of the template, characteriser and flip-flop work, which tried each case on a clean clone of commit 0721f47, and RV14 to RV21 come from the review of the routing grid and the row cells at commit cfa1ce5, which drew cells from netlists written apart from the project, fed the generator and the characteriser damaged inputs, and ran CI on a clean clone with an empty HOME. Where the test or run does not exist yet, the part that will carry it is a row of ``signoff/pending``, named in the last column.

Severity is high where the fault breaks a binding row or the hardening itself, medium where it costs area, time or a figure, and low where a check would catch it later anyway.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR1
     - Gate poly of opril_inv_2 crosses the N+ tie band, which makes a transistor, or cuts the band so that the ring never closes.
     - high
     - Split gates, joined across the band by a Metal1 jumper between two poly contacts.
     - ``tests/template_rules.py`` in ``make test`` (no GatPoly over the band), and drc and lvs of opril_inv_2 in ``signoff run``.
   * - DR2
     - A flip-flop 14 um wide does not fit between taps, and a band contacted only in taps breaks LU.d in signoff's abutment rows.
     - high
     - Every row cell contacts its own band. opril_tap stands only at row ends.
     - ``tests/template_rules.py``, and drc and abutment in ``signoff run``. The routed block with taps only at row ends is not built yet (``opril:routed``).
   * - DR3
     - A depth-first enumerator over the 11 to 17 stages of opril_dfrh2_1 visits 10^10 leaves or more and never ends.
     - high
     - A dynamic programme over sets of placed stages, bounded by a measured count of states.
     - Not built yet (``plan:part:enumerator``).
   * - DR4
     - A NAND2 pull-up has two least-width orders with different end nets, and only one shares diffusion with a neighbour.
     - medium
     - The stage model returns every least-width order with its end nets, and the row model chooses.
     - ``make test-model``: case_nand2 returns both orders, and case_buffered_nand2 must place its NAND2 with VDD at both ends of its pull-up.
   * - DR5
     - A holding DICE latch restores a single struck node at any charge, so ``hardened_over_kit`` has no value.
     - high
     - Strikes on the holding latch only, the ceiling over the kit's least charge printed as a lower bound, and a double strike on each like pair for the table.
     - Not built yet (``plan:study:upset``).
   * - DR6
     - Two opril_dfrh2_1 of one word placed side by side hold storage nodes 1 to 2 um apart, while every cell passes SEP.bit.
     - high
     - SEP.word, measured by the separation deck on the routed block.
     - Not built yet (``plan:study:separation``, ``plan:fault:word_neighbours``).
   * - DR7
     - A fault that drops the bench's mismatch models changes nothing, because signoff loads them itself.
     - medium
     - The fault and its row are dropped. signoff stops the row when nothing shows that mismatch acts.
     - The divider bench under ``samples = 100``, not built yet (``plan:study:divider``).
   * - DR8
     - About 16,000 characterisation runs, the upset study and 100 samples take over 20 min on 8 cores.
     - medium
     - Budgets on 8 and on 2 cores, shared transients, at most 8 bisection steps, brackets measured once.
     - ``doc/budget.md``, with both columns for each stage built so far.
   * - DR9
     - Widening hides an unsat model: when the placement of least width does not route, a build that widens and carries on no longer fails, though another placement at that width might have routed.
     - high
     - The recipe states the sites added to the least width and whether Metal3 is allowed, found off line by ``opril widen``, whose log is committed. The build solves only the stated models, and an unsat or undecided model fails it.
     - ``make test-model``: case_pass_chain, two pass gates in series at their least width of 5 sites, must be unsat. Its outputs X, Y and Z each have a riser across the tie band, 0.78 um apart, and a band contact, whose Metal1 keeps M1.b from each riser, fits nowhere in the cell, while LU.d needs one; case_pass_chain_wide, the same chain at 6 sites, routes. case_nand4_narrow, a four-input NAND at its least width of 7 sites, was this case on the first grid, where its track model was unsat; it routes since the grid keeps the site boundaries near the pins, and its expectation is now "found". case_nor2 held the role after it, but its unsat rests on the plan's pad places, and it stays a listed miss of the track model (RV18).
   * - DR10
     - A solver step that writes one value per variable returns one pull-up order of the NAND2 in the buffered NAND2 and can hide the one that shares VDD with the inverters.
     - medium
     - The stage model is solved for its least width, then again with that width fixed, listing every solution that differs in its end nets or width, within a count.
     - ``make test-model``: the stage of case_buffered_nand2 lists both pull-up orders, and the row places the NAND2 with VDD at both ends of its pull-up.
   * - DR12
     - The slave write is a fight of hold devices. At 1.08 V and 125 C, pass gates from the master's nodes set the master's hold PMOS against the slave's hold NMOS, which can be two to three times stronger, and the slave can pull two like master nodes together.
     - medium
     - The slave is written by two clocked inverters whose inputs are two like master nodes (m0 and m2), into two like slave nodes (s1 and s3), so master nodes drive only gates. Every latch node has the plain DICE pair only, and the writes are sized against the hold devices that they overturn.
     - ``benches/dfrh_function.py`` in ``make test``: its structure check refuses a slave written from unlike master nodes or through a pass gate, and it writes both values into both latches at both corners with the slowest input slew of the kit's tables (2.5074 ns), every node within 10 % of its rail. ``tests/test_dfrh_function.py`` plants a master write PMOS of 0.30 um, which fails at the slow corner. The upset bench's strikes across the clock edges are not built yet (``plan:case:strike_timing``).
   * - DR14
     - In-cell Metal2 blocks pin access. A Via1 landing on a Metal1 pin for vertical Metal2 sits 0.175 um from an in-cell Metal2 wire on the next track, under M2.b (0.21 um), and the first opril_buf_4 drawn on the grid had no access point on its input A at all.
     - medium
     - The track model keeps, for every signal pin, at least two points on the block's 0.48 um Metal2 grid (site boundaries inside the cell, on Metal1 tracks) where the pin has Metal1, a Via1 landing clears other nets' Metal1 by M1.b, and the Metal2 landing for vertical Metal2 clears all in-cell Metal2 by M2.b.
     - ``tests/pin_access.py`` on every built and committed LEF in ``make test``, with its cases in ``tests/test_pin_access.py`` (a wire 0.20 um from a landing loses the point, 0.21 um keeps it). The routed block's DRC is not built yet (``opril:routed``).
   * - DR15
     - A keep-out of 0.21 um at a cut shuts a window off from its own terminals. Cut where an inverter ends on its output drain, the end contact's column is 0.255 um from the cut, and the half-site grid misses the ends of crossing stubs at about three cuts in eight.
     - high
     - A window treats each cut as a cell side and keeps half of each layer's spacing from it (90 nm for Metal1, Cont and GatPoly, 105 nm for Metal2 and Metal3, 110 nm for Via1 and Via2). Cuts fall only in the middle of an Activ gap, in both rows, between two stages, and the grid has a column at each end of every stub, or a terminal's column on the stub's end stands for it (``src/route/windows.rs``, ``doc/generator.md``, Windows).
     - ``make test-model``: case_chain_windows is cut at 3.745 and 12.795 um, each 0.257 um from an inverter's output drain column, routes, and passes drc, abutment, lvs and lef in ``make test``. case_cut_drain, cut 0.255 um from its inverter's drain, is a listed miss (refused): its window loses the column in the Activ gap that its routing needs (``doc/generator.md``, Windows). The margins' sizes are a unit test of ``src/route/rules.rs``.
   * - DR16
     - Windows as large as 16 sites are still undecided without a feasible hint, and the guide ended contested at every width of opril_dfrh_1 tried, so windows would start from a broken hint.
     - high
     - Every constraint of the track model is named by its rule, nets and place, the guide runs on every cell and its routing is a complete hint, and the solver step checks the hint before it solves. Where the hint breaks constraints, a repair frees the nets that they name and those within a site of them, holds every other net to its hinted routing, and grows the free set a site at a time up to ``REPAIR_SITES``; the whole model follows where no repair routes. The window bound, the largest model that routes without a hint within the track limit, is measured on the cases and set in the Makefile (``WINDOW_BOUND``, 14,542 variables, case_mux2).
     - ``tests/test_solve.py`` in ``make test`` (a hint that keeps every constraint, one that breaks exactly one, one that names a variable the model lacks, one that leaves a variable out). The model test of commit 9dcad00: case_tg_latch routed from the guide's hint on its whole grid, where it was undecided without it, and case_mux2 routed (``doc/generator.md``, Track solve). Above the window bound, case_tg_latch is now routed in two windows, and both pass drc, abutment, lvs and lef in ``make test``. A cell or case that routes from a hint that broke constraints fails unless listed with the word hint. opril_dfrh_1's figures are in ``doc/generator.md`` (Guide); it stays undecided (``plan:cell:opril_dfrh_1``).
   * - DR17
     - An unsat window's clause forbids one crossing assignment among millions, and every moved crossing leaves the windows beside it without a valid hint.
     - high
     - Each window takes its crossings as assumption literals, and the solver step writes CP-SAT's core of them when the window is unsat, solving a model that has an objective again without it, because CP-SAT otherwise gives every assumption as the core. The core becomes a clause of the crossing model, the guide runs again with the new crossings held, and at most 20 rounds are run. The crossing model keeps stubs off the access points that the guide gave the pins.
     - ``tests/test_solve.py`` (assumptions and cores, with and without an objective). The crossing model's unit tests in ``src/route/windows.rs``: as many nets as tracks, one more net than tracks (refused), a core that moves one crossing, a shut track, and damaged solutions. ``make test-model``: case_chain_windows, whose first assignment window 1 refuses with the core printed (y4 on track 2) and whose second routes, and case_windows_refused, whose windows refuse six assignments with cores of one to three crossings before window 0 is undecided in the seventh round (a listed miss); the model test checks each case's cuts, windows and rounds (``doc/generator.md``, Windows). opril_dfrh_1's rounds are in the same section.
   * - DR18
     - ``opril widen opril_dfrh_1`` ends every width with a refused crossing model reported as unsat, so by DR9 the widen log would allow Metal3.
     - high
     - The route's word is that of the whole model wherever a repair does not route, so an unsat in widen's log is always an unsat of the whole grid. A crossing model with no solution, or a window that is unsat whatever its crossings, stops the route with "refused", and an undecided window or a 20th round with "undecided"; widen opens Metal3 only when every width tried was unsat.
     - ``src/route/solve.rs`` solves the whole model after every repair that does not route. ``src/widen.rs``: a unit test that refused and undecided widths never open Metal3, in either order and beside an unsat width. The crossing model's unit test of one more net than tracks, which the route reports as refused.
   * - PR1
     - One inverter makes the reset of both low-going nodes of a DICE latch, so a strike on it flips the latch. The bench struck only storage nodes.
     - high
     - Duplicated clock and reset inverters, each net reaching one node of each like pair, and strikes on every net with diffusion.
     - In part: the schematic of opril_dfrh_1. The upset bench is not built yet (``plan:case:internal_net_strike``).
   * - PR2
     - The row model carried only SEP.bit, so the two areas of a like pair could be placed under 1 um apart.
     - high
     - SEP.pair in the row model and the deck, and the specification's row ``pair_separation`` binding at 5.0 um.
     - In part: the row model of opril_dfrh_1 in ``make test-model``. The deck is not built yet (``plan:case:pair_reach``).
   * - PR3
     - A strike on the clock or reset buffer shared by the bits of opril_dfrh4_1 loads or resets all four.
     - high
     - Each bit has its own clock and reset inverters, counted as its sensitive areas.
     - Not built yet (``plan:case:shared_word_buffers``).
   * - PR4
     - A master node struck just before the edge is stored by a slave written from that one node.
     - medium
     - The slave is written from two like master nodes, and strikes are swept across both clock edges.
     - In part: the schematic of opril_dfrh_1. The sweep is not built yet (``plan:case:strike_timing``).
   * - PR5
     - ``bias_mirror`` had only a maximum, so a tail current 20 % low passed.
     - medium
     - The figure is the greatest error by magnitude, and the row has a minimum of -5 %.
     - Not built yet (``plan:case:mirror_error_sign``).
   * - B1
     - A tap of one site leaves 0.18 um of Activ between the N+ bars of two abutted taps, under Act.b (0.21 um).
     - medium
     - opril_tap is two sites wide.
     - abutment in ``signoff run``.
   * - B2
     - The track model of opril_dfrh_1 has no solution at 5.04 um or at 5.46 um, because 11 to 12 nets cross its worst cut against 9 signal tracks.
     - high
     - The row stays 5.04 um tall, and the routing grid adds Metal2 in both directions and Metal3 inside a cell.
     - The track model routes on the grid. opril_dfrh_1 is a listed miss of ``make test-model``: its track model finds no routing within the limit.
   * - B3
     - A signal contact between gates of two nets needs a 0.78 um gate pitch to clear the pads, so a NAND2 takes 5 sites against the kit's 4.
     - medium
     - Gate pads stand on any track of the gap that the rules allow. The stage model still prices that contact at 0.78 um, so the NAND2 keeps its 5 sites.
     - case_nand2 in ``make test-model``, a listed miss against the kit's 4 sites.
   * - B4
     - case_buffered_nand2 does not route, because the required tie-band strap takes the only shared VDD column.
     - medium
     - The tie policy of the architecture, where no strap is required: the track model places band contacts within LU.d and straps them where they fit.
     - case_buffered_nand2 routes in ``make test-model`` and is clean in ``signoff run tests/cases/model_cells.toml --only drc,lvs``, and ``tests/template_rules.py`` checks the band contacts of every library cell.
   * - B5
     - On the kit's load index, tables read between grid points up to 4.3 times the allowance fast.
     - high
     - Loads doubling from 1 fF, and a slew at 0.0576 ns.
     - Rows ``*_between_points`` of ``signoff run``.
   * - RV1
     - With an empty HOME and RUSTUP_HOME unset, rustup finds no toolchain and ``.ci/run`` stops at its tools step.
     - high
     - ``.ci/run`` sets RUSTUP_HOME to the machine's toolchain folder when it is unset.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - RV2
     - OpenROAD refuses the site LEF (``CLASS CORE;``, LEFPARS-1) and discards it, so no block can be floorplanned on the site.
     - high
     - The LEF writer sets every statement's semicolon from the LEF 5.8 grammar.
     - ``tests/lef_read.py`` in ``make test`` reads the site and every built and committed LEF with OpenROAD's ``read_lef`` and fails on any message. Its own tests are ``tests/test_lef_read.py``, and the writer's are in ``src/lef.rs``.
   * - RV3
     - A track model of opril_inv_2 cut at its middle line was solved, and ``opril draw`` drew A shorted to VSS.
     - high
     - Every model ends with a marker that the solver step requires, and the generator and the solver step write files whole or not at all.
     - ``tests/test_solve.py``: a model cut at a line boundary and one cut mid-line fail with "error" and the file's name. ``src/error.rs``: a failed write leaves the old file.
   * - RV4
     - A recipe with a TOML syntax error was refused without its line and column.
     - low
     - Every TOML reader of the generator names the line and column.
     - ``tests/generator.rs``, case bad_toml, and the line and column tests in ``src/error.rs``.
   * - RV5
     - ``w=2.24`` without a unit was read as 2.24 m, and the build failed later with a misleading "unsat".
     - medium
     - Finger widths and lengths outside the kit's sg13_lv range (``tech/sg13g2.toml``, ``[devices]``) are refused with the file, line and value.
     - ``tests/generator.rs``, case no_unit, and the range tests in ``src/recipe.rs`` at and just past each end.
   * - RV6
     - An input pin that reaches only diffusion passed every model and was refused only by ``opril draw``.
     - low
     - The recipe check refuses at the start an input that drives no gate in the row of its track, and an output that misses either diffusion (``doc/generator.md``, Recipe).
     - ``tests/generator.rs``, case tg_latch, and the pin tests in ``src/recipe.rs``.
   * - RV7
     - The locked limits changed: ``pair_separation`` binding at 5.0 um, ``word_upset`` new, ``bias_mirror`` with a minimum of -5 %.
     - medium
     - The locked file is copied, and ``signoff/pending`` holds a row for each part of the architecture not built yet.
     - ``signoff lock`` and the lock check of ``signoff run``.
   * - RV8
     - The first review's table had no severity and lived apart from the second review's cases, in another folder.
     - low
     - This one table, with the user guide moved from ``docs/`` to ``doc/``.
     - This table.
   * - RV9
     - Joining terminals to the wrong trunk slots still drew every cell, because no case of the model test routed a solvable cell and checked what it drew.
     - medium
     - A routed case, case_inv_chain, drawn and checked. Its first form counted the trunks of the solution and the Metal2 of the drawing; the routing grid retired trunks, so the drawing is now put through DRC and LVS.
     - ``make test-model`` routes and draws case_inv_chain, and ``signoff run tests/cases/model_cells.toml --only drc,lvs`` in ``make test`` checks its drawing against its schematic.
   * - RV10
     - A Liberty reader that skips the wrong number of tokens after a complex attribute was not caught, and a garbled list was read silently.
     - medium
     - The reader takes complex and simple attributes with or without their semicolon, and refuses an unclosed list, a missing value or an empty field.
     - ``src/liberty.rs``: attributes with and without semicolons, garbled complex attributes, a missing number.
   * - RV11
     - The solver step's exit status for a constant of an unsupported sort was not tested.
     - low
     - A test of that status. CP-SAT models hold only integer variables, so with the move to CP-SAT the test became one of an invalid model.
     - ``tests/test_solve.py``: a constraint on a variable that the model does not hold exits 2 with "error".
   * - RV12
     - The two corners' input capacitances were swapped (4 %), and only the comparison of built and committed views caught it.
     - medium
     - The assembly of each corner's Liberty is a function of its own, tested with unequal values in both orders.
     - ``src/characterise.rs``: each corner takes its own runs in both orders. ``tests/test_corner_libraries.py``: headers, each corner's decks, slower delays at the slow corner, leakage from each corner's log, and the capacitance of A against a second simulation at each corner.
   * - RV13
     - A listed miss of the model test counted any failure as the expected one, so a solver error passed as the listed "unsat" or "undecided".
     - medium
     - A listed case names its word and is a miss only when the track solve says exactly that word. Any other failure fails the test.
     - ``tests/test_model_test.py`` (the judging function, with a planted copy that counts any failure as a miss), and ``make test-model``.
   * - RV14
     - An unstrapped band contact on track 5 was written under ``PIN VDD`` in the LEF, though it reaches VDD only through the well, and signoff's lef check refused four of seven cells drawn from netlists written apart from the project. The model cases' sign-off ran only drc and lvs, so no case showed it.
     - medium
     - A supply pin holds only the Metal1 that metal and vias join to its rail, and the rest of that net's Metal1 is written as OBS.
     - ``src/draw.rs``: a band contact strapped in Metal1, one joined through Via1 and Metal2, one with no strap, and shapes that meet only at a corner. ``make test`` runs ``signoff run tests/cases/model_cells.toml --only drc,abutment,lvs,lef``, whose lef check failed on six cases (case_aoi21 among them) with the LEF written before the change and passes on all of them after it.
   * - RV15
     - The recipe check accepted an input on track 7, a PMOS pad track of ``doc/template.md``, and the track model then refused it after the stage and row models were solved ("inputs are reached at their gate pads on tracks 4 and 6").
     - low
     - An input may stand on any pad track of its row that a pad over one of its gates can take by that gate's finger width. The recipe check refuses any other track before a model is written, and the track model refuses a placement that leaves no pad of the input on its track, before it writes the model.
     - case_inv_track7 (opril_inv_2's inverter with A on track 7) routes in ``make test-model`` and passes drc, abutment, lvs and lef. ``tests/generator.rs``: the same inverter with A on track 8 is refused before any model. ``src/recipe.rs``: tracks 7 and 9 at and just past their widest finger, track 3 below the band, and two gates of unequal widths in both orders.
   * - RV16
     - A schematic with a gate on a net that nothing drives went through the whole flow and wrote GDS and LEF: an inverter whose PMOS gate was undriven, and opril_buf_4 with its output stage gated by such a net. LVS passed, because layout and schematic agree.
     - medium
     - The schematic reader refuses a net that reaches only gates and a signal net with a single terminal, naming the net and its line.
     - ``tests/generator.rs``: cases undriven_gate, undriven_buffer and single_terminal, refused before any model. ``src/spice.rs``: an undriven gate, a dangling source, an unused port, and nets of two terminals that pass.
   * - RV17
     - A failed ``opril char`` left the earlier ``build/lib/*.lib`` in place, so a later ``signoff run`` judged the old file. A failed ``opril track`` or ``opril draw`` left the earlier model, GDS and LEF.
     - medium
     - Before anything can fail, each step removes what it writes and every view made from it. ``opril row`` removes the row models, the track model and their solutions, ``opril drawn`` the drawn row and the track model, ``opril track`` the track model, and each of them and ``opril draw`` the cell's GDS and LEF. ``opril char`` removes the Liberty file of each corner that it runs, or every file in ``build/lib/`` when its settings or corners cannot be read, and refuses a ``--corner`` that the limits do not name.
     - ``tests/generator.rs``: a failed ``opril row``, ``opril drawn`` and ``opril track`` leave none of their own or later files and keep the earlier ones, ``opril draw`` from a cut track.json leaves no GDS or LEF, and ``opril char`` on the cut netlist ``tests/cases/char/case_buf_cut.spice`` or with unreadable settings leaves no Liberty. A char at one corner removes only that corner's file.
   * - RV18
     - DR9's unsat case, case_nor2, is a listed miss of a cell that should route at the kit's 4 sites, so mending it would take DR9's test away, and the cause stated for its unsat is the pad places of the plan, not a rule of the template.
     - medium
     - A case of its own, case_pass_chain, whose unsat follows from the template's rules alone (risers of outputs, the band contact's Metal1, M1.b and LU.d), with the count written beside it and a copy one site wider that routes. case_nor2 stays a listed miss with its cause.
     - ``make test-model``: case_pass_chain must say unsat and case_pass_chain_wide found, and ``signoff run tests/cases/model_cells.toml --only drc,abutment,lvs,lef`` checks the drawing of case_pass_chain_wide.
   * - RV19
     - A cut extracted netlist was reported only as "ngspice exited with exit status: 1", though the cause stood in the run's log. The Liberty reader's errors named no line or cell ("cannot read 'x.2' in values"), and waveform errors said "row N" where the file's line was N+1.
     - low
     - A failed ngspice run names the first error line of its log and how many runs failed. The Liberty reader keeps the line of every token, and each of its errors names the line and, inside a cell, the cell and pin ("line 84: cell opril_inv_2, pin Y: cannot read 'x.2' in values"). Waveform and printed-value errors name the file's line, counted from 1.
     - ``tests/generator.rs``: ``opril char`` on the cut netlist names "Error: Mismatch of .subckt ... .ends statements!". ``src/liberty.rs``: garbled values in a cell, on a continued line, after a comment and outside any cell, and syntax errors, each with its line. ``src/measure.rs``: garbled waveforms and a garbled print at known lines.
   * - RV20
     - A clean clone took 71 min in CI on a shared machine, and signoff's faults check took 29 of them, because the solver fault ran the whole model test twice and the model test solved again every cell that ``make`` had solved, one after another.
     - high
     - The solver fault runs the model test of opril_inv_2 alone, and the corner fault rebuilds only the characteriser's step. The model test runs each draft and case in its own run folder with one solver worker, several at once under ``make -j``, and leaves the library cells to the build, whose unsat or undecided solve fails it. The build draws the cells several at once.
     - ``doc/budget.md``, each stage on 8 cores and held to two, with the run that measured it.
   * - RV21
     - The tables and max_capacitance of opril_inv_2 and opril_buf_4 ended at 0.3 pF, where the kit's sg13g2_buf_4 runs to 1.2 pF and sg13g2_inv_2 to 0.6 pF, so a timing tool would refuse loads that the kit's cells take. The maxcap bench confirmed 0.3 pF only because the table stopped there, and it did not run on opril_buf_4.
     - medium
     - Each cell's tables end on the last load of the kit's cell of the same function and drive (``tech/liberty.toml``), and each table carries its cell's loads, as the kit's do. max_capacitance comes from the cell's own table, and the maxcap bench runs on opril_buf_4 as well, up to the last load of each cell's own tables.
     - ``tests/test_corner_libraries.py``: the kit cell's slews, last load and max_capacitance, read in the kit's Liberty, in each cell's own, and max_capacitance from its own table. ``src/characterise.rs``: each cell keeps its own loads in both orders, decks step through the cell's loads, a missing or garbled load index fails. ``tests/test_max_capacitance.py``: the last load of the pin's own tables. The rows ``inv_2_max_capacitance`` and ``buf_4_max_capacitance`` of ``signoff run``.
