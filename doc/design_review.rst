Second review of the plan
=========================

These cases were found by reading the plan and the specification, with no simulation. Each one held for the plan as written. None of the parts that they concern is built yet, so each rule below is written into the description of its part (``doc/cells.md``, *Rules for cells not built yet*) and each case is a row of ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Case
     - What goes wrong in the plan
     - Rule for the part
     - Pending row
   * - 1. Strike on the internal reset or clock net
     - One inverter makes the active-high reset for both low-going nodes of each DICE latch. A strike on its output pulls both high nodes of a latch low together, which DICE cannot repair. A strike on the local clock inverter can open the slave. The bench strikes only storage nodes, so ``hardened_over_kit`` misses both.
     - Each internal clock and reset net reaches at most one node of each like pair, so the drivers are duplicated. The upset bench strikes every internal net and counts it in ``hardened_over_kit``.
     - ``plan:case:internal_net_strike``
   * - 2. The DICE sensitive pair side by side
     - The row model carries only SEP.bit, so it may place the two diffusions of a sensitive pair under 1 um apart, while SEP.bit assumes that a strike reaches 5.0 um. SEP.pair is a stretch row at 2.0 um, and the double strike feeds only a table.
     - The row model and the separation deck keep the two areas of each sensitive pair 5.0 um apart, held by a binding row of the project's own configuration, before opril_dfrh_1 is drawn.
     - ``plan:case:pair_reach``
   * - 3. Shared clock and reset buffers of a word
     - A strike on the shared reset buffer of opril_dfrh4_1 resets all four bits, and one on the shared clock buffer can load all four. That is beyond a single-error code, and SEP.bit and SEP.word measure only storage diffusions.
     - Each bit has its own clock and reset buffers, whose diffusions count as that bit's sensitive areas under SEP.bit and SEP.word, and the upset bench strikes them.
     - ``plan:case:shared_word_buffers``
   * - 4. A master strike stored by the slave
     - A strike on the master node that feeds the slave, shortly before CLK falls, can still hold the node wrong at the edge. If the slave is written from that one node, it stores the wrong value, and the bench, which judges each latch's own recovery, never sees it.
     - The slave is written through two separate paths from two like master nodes. The upset bench sweeps strikes in time across both clock edges and counts a wrong Q after the edge as an upset.
     - ``plan:case:strike_timing``
   * - 5. A bias mirror error that is too low
     - ``bias_mirror`` sets only a maximum, so a tail current 20 % low passes. At 1.08 V the stack can push the tail source out of saturation, so a low current is the likely error, and neither the swing nor the current row catches it.
     - ``bias.mirror_error_pct`` is the greatest absolute error over the latches measured at each corner. Its measurement is tested with errors of -6 % and +6 %, which must both fail.
     - ``plan:case:mirror_error_sign``
