Sequencer through the OpenROAD flow
===================================

The sequencer ``jalousie_seq`` is 21 flip-flops and about 40 gates. We take it from ``rtl/jalousie_seq.sv`` to a routed block with the stock OpenROAD-flow-scripts flow for sky130hd, at the 32 MHz clock of the radio (31.25 ns), and then time the routed block at the slow and the fast corner with a 5% derate. ``make flow`` runs the whole of it through ``flow/run.sh`` and prints three figures:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Row and limit
   * - ``violations``
     - Detailed router DRC errors and antenna nets (metrics of the route step) plus the markers of the flow's KLayout DRC (``make drc`` of the flow)
     - flow_violations, at most 0
   * - ``slack_slow_ns``
     - Worst slack over setup and hold paths at the slow corner
     - flow_slack_slow, at least 0 ns
   * - ``slack_fast_ns``
     - The same at the fast corner
     - flow_slack_fast, at least 0 ns

The setup side covers setup, recovery and the max-delay bound of the asynchronous inputs, and the hold side covers hold and removal. The signoff bench ``flow`` in ``signoff/jalousie.toml`` runs ``make -s flow`` once, with no corners, because the script picks its own Liberty corners.

Files
-----

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``flow/config.mk``
     - The design's flow settings
   * - ``flow/constraint.sdc``
     - Clock, port budgets, the asynchronous inputs and the derate
   * - ``flow/post_cts.tcl``
     - Timing repair after the clock tree
   * - ``flow/corner_timing.tcl``
     - Extraction and ``report_checks`` of the routed block at one corner
   * - ``flow/run.sh``
     - The flow, its DRC, both corners and the figures
   * - ``jalousie_meas/flow_report.py``
     - Reads the route metrics, the DRC database and the two timing reports (``python3 -m jalousie_meas flow``)

Everything is written under ``build/flow``, which the script empties first, because the flow's Makefile does not see a change to ``config.mk`` or the step scripts. Any step that stops, and any report that is missing or can't be read, ends the script with a message and a non-zero exit, and no figure is printed.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Why
   * - ``SYNTH_HDL_FRONTEND``
     - ``slang``
     - Reads the SystemVerilog with Yosys's built-in read_slang, with ``SYNTHESIS`` defined so that the assertion is left out
   * - ``ABC_CLOCK_PERIOD_IN_PS``
     - 31250
     - The flow takes ABC's target from the SDC's period as written (31.25) and hands it to ABC as ps
   * - ``CORNERS``
     - ``slow fast``
     - The flow repairs both corners, not only the typical one
   * - ``SLOW_LIB_FILES``, ``FAST_LIB_FILES``
     - ``ss_n40C_1v60``, ``ff_n40C_1v95``
     - The corners that the figures are taken at (below)
   * - ``CORE_UTILIZATION``
     - 30
     - Gives a 55.7 um square die with room for the hold buffers, which holds two met4 and two met5 stripes of the power grid
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - The port budgets count from the mean clock arrival at the registers, which exists only once the tree is built. ``post_cts.tcl`` sets ``::clock_tree_built``, reads the SDC again, then runs ``repair_timing_helper`` and ``detailed_placement``. The flow has unset ``SDC_FILE`` by then, so the path comes in ``JALOUSIE_SDC``
   * - ``HOLD_SLACK_MARGIN``
     - 0.1 ns
     - Covers the difference between the flow's parasitics and our extraction at the fast corner
   * - ``NUM_CORES``
     - 2
     - Keeps the run within two cores

Constraints
-----------

The clock ``clk`` has 0.2 ns of setup and 0.05 ns of hold uncertainty. Every input is driven by a ``buf_2`` and every output carries 10 fF, which is the gate driver's first inverter (about 3 fF) and its wire.

.. list-table::
   :header-rows: 1

   * - Ports
     - Budget
   * - ``gap_in[3:0]``, ``gap_load``
     - Input delay 6.25 ns max (20% of the period) and 0 min
   * - ``en_tx``, ``en_rx``, ``ready``
     - Output delay 6.25 ns max and 0 min
   * - ``mode``, ``rst_n``
     - Asynchronous: at most 5 ns to the first register, ignoring clock latency, with no hold or removal check

Port delays are given against the register nearest the mean clock arrival (``at_mean_arrival`` of the signoff SDC helper), so that they mean the same before and after the tree. ``mode`` enters the two-flop synchroniser and ``rst_n`` is released through ``reset_pipe``, which is why they keep only a bound. The SDC also sets the derate (``set_timing_derate -early 0.95`` and ``-late 1.05``, on cells and nets), so the flow repairs against the same derate that the figures are taken with.

Corners and derate
------------------

Each corner is timed in an OpenROAD session of its own, with only its Liberty file loaded, as signoff times a block. The session reads ``6_final.odb``, extracts it with OpenRCX and the sky130A rules (max RC at the slow corner, min RC at the fast one), reads the SDC with the clock propagated, sets the 5% derate and on-chip variation, and writes ``report_checks -path_delay min_max -group_path_count 1`` to ``build/flow/timing/slow.rpt`` and ``fast.rpt``. We do not use the flow's own ``6_final.spef``, which is extracted with the platform's nominal rules.

The slow corner is ``ss_n40C_1v60``. On the same routed block it gave 0.16 ns less slack than ``ss_100C_1v60`` on the max-delay path of ``mode`` and 0.31 ns less on the worst setup path, because at 1.6 V the cells are slower cold. The fast corner is ``ff_n40C_1v95``, whose worst hold slack was 13 ps below that of ``ff_100C_1v95``.

Results
-------

These are the figures of ``signoff sim signoff/jalousie.toml flow`` at commit d399767, which took 71 s of wall time on two cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Worst path
   * - ``violations``
     - 0
     - None (the router ended clean after 4 iterations, with no antenna net and no KLayout marker)
   * - ``slack_slow_ns``
     - 0.522 ns
     - Hold, ``gap_in[1]`` to ``gap[1]``
   * - ``slack_fast_ns``
     - 0.134 ns
     - Hold, ``gap_in[1]`` to ``gap[1]``

The block has 108 cells before filling (21 registers, 3 clock buffers, 13 port and repair buffers, 2 of them for hold), at 41% of the core. The worst setup slack is 3.64 ns at the slow corner, on the 5 ns bound of ``mode``, and 22.9 ns on a clocked path. Hold is the only side that is ever close, because the input hold budget is 0 against the mean arrival.

What is not checked
-------------------

The routed block gets no LVS, because the flow's ``make lvs`` fails as installed, and no gate-level simulation. Signoff itself does not time this block, since the sequencer has no configuration of kind block, so the two slack figures rest on ``flow/corner_timing.tcl`` alone.
