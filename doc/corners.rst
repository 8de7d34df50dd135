Corners
=======

Every row of the specification must hold from 1.62 to 1.98 V and from -40 to 85 C. CI judges the rows at the five locked corners, which are tt at 1.8 V and 27 C, ss at 1.62 V with high resistors and capacitors, and ff at 1.98 V with low resistors and capacitors, the last two each at 85 C and -40 C. These pair slow transistors with slow passives and the low supply, and fast ones with fast passives and the high supply, so CI never sees the crossings between them. We ran the shortest bench of each block once, by hand, at the crossings below.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_1v98
     - ss
     - 1.98
     - -40
     - high
   * - ff_hot_1v62
     - ff
     - 1.62
     - 85
     - low
   * - ff_cold_1v62
     - ff
     - 1.62
     - -40
     - low
   * - ss_hot_rc_low
     - ss
     - 1.62
     - 85
     - low
   * - ss_cold_rc_low
     - ss
     - 1.62
     - -40
     - low
   * - ff_hot_rc_high
     - ff
     - 1.62
     - 85
     - high
   * - ff_cold_rc_high
     - ff
     - 1.62
     - -40
     - high
   * - tt_rc_high
     - tt
     - 1.8
     - 27
     - high
   * - tt_rc_low
     - tt
     - 1.8
     - 27
     - low

Slow and cold at 1.62 V is the locked ss_cold corner, so it is not repeated here. The slow transistors against low passives take 1.62 V, where their on resistance is highest. The fast transistors against high passives also take 1.62 V, because both paths lose more there than at 1.98 V. We checked this with sp_tx, sp_rx and arms at ff_hot_rc_high and ff_cold_rc_high with the supply set to 1.98 V (``--at vdd=1.98``). TX loss fell from 0.38 to 0.35 dB (hot) and from 0.27 to 0.25 dB (cold), RX loss from 0.54 to 0.49 dB and from 0.37 to 0.33 dB, and the arm time constant from 13.9 to 13.8 ns and from 13.3 to 13.1 ns.

How the runs were made
----------------------

The corners, benches and rows are kept in ``scripts/crossed_corners.toml``. CI does not read it, because ``.ci/run`` only takes the configurations in ``signoff/``. Its benches, cells and ``[spice]`` section are copies of ``signoff/jalousie.toml``, and its rows are copies of the locked rows and of our own, less the ones that hold at tt only. Every figure below comes from ``signoff sim`` with this configuration at commit a467a48, run from a scratch copy in ``build/crossed/crossed.toml`` that differs only in its comments, after ``make cosim models layout``. For example:

.. code-block:: sh

   signoff sim scripts/crossed_corners.toml sp_tx sp_rx -j 2 --out build/crossed/sp \
       --corner ss_cold_1v98,ff_hot_1v62,ff_cold_1v62,ss_hot_rc_low,ss_cold_rc_low,ff_hot_rc_high,ff_cold_rc_high,tt_rc_high,tt_rc_low

Every bench simulates the core as Magic extracted it from the drawn GDS (capacitance only, with the drawn path resistances and well areas). The gate driver, the well diodes and the kit's buffer cell that stands for the sequencer's outputs are schematic, so signoff words each row as "met on the schematic". Each run leaves its deck and log in ``build/crossed/FOLDER/spec/BENCH/CROSSING/run.log``.

.. list-table::
   :header-rows: 1

   * - Benches
     - Crossings
     - Folder
     - CPU time (min)
   * - sp_tx, sp_rx
     - all nine
     - sp
     - 0.4
   * - sp_tx, sp_rx at 1.98 V
     - ff_hot_rc_high, ff_cold_rc_high
     - sp_ff_1v98
     - 0.1
   * - arms
     - all nine
     - arms
     - 0.6
   * - arms at 1.98 V
     - ff_hot_rc_high, ff_cold_rc_high
     - arms_ff_1v98
     - 0.2
   * - bbm, idd
     - all nine
     - bbm_idd
     - 2.5
   * - p1db
     - ff_hot_1v62, ff_cold_1v62, ff_hot_rc_high, ff_cold_rc_high
     - p1db
     - 18.8
   * - top
     - ss_hot_rc_low
     - top
     - 5.0
   * - sp_tx, sp_rx, arms with ``signoff/jalousie.toml``, for comparison
     - locked ss_hot and ff_cold
     - locked
     - 0.2

The whole set took about 28 minutes of CPU time, at most two simulations at once with one ngspice thread each.

Results
-------

No figure misses its row at any crossing. The worst crossing for the RF rows is ss_hot_rc_low, which loses 0.008 dB more on the TX path and 0.007 dB more on the RX path than the locked ss_hot corner, with the same isolation. The lowest resistor factor is 111.7 at ff_cold_1v62, against 111.6 at the locked ff_cold corner. The longest time constant is 13.9 ns at ff_hot_rc_high, under the 14.1 ns of the locked ss_hot corner.

TX mode (sp_tx):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Insertion loss at 2.44 GHz (at most 2.0 dB, stretch 1.3 dB)
     - Isolation into RX (at least 25 dB)
     - Antenna S11 (at most -9 dB)
   * - ss_cold_1v98
     - 0.29
     - 46.2
     - -22.2
   * - ff_hot_1v62
     - 0.38
     - 42.7
     - -22.8
   * - ff_cold_1v62
     - 0.28
     - 47.7
     - -24.2
   * - ss_hot_rc_low
     - 0.40
     - 41.7
     - -21.1
   * - ss_cold_rc_low
     - 0.33
     - 44.8
     - -22.1
   * - ff_hot_rc_high
     - 0.38
     - 42.7
     - -22.7
   * - ff_cold_rc_high
     - 0.27
     - 47.7
     - -24.1
   * - tt_rc_high
     - 0.32
     - 45.0
     - -22.6
   * - tt_rc_low
     - 0.33
     - 45.0
     - -22.6

RX mode (sp_rx):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Insertion loss at 2.44 GHz (at most 2.5 dB)
     - Isolation into TX (at least 25 dB)
     - Antenna S11 (at most -9 dB)
   * - ss_cold_1v98
     - 0.40
     - 42.1
     - -19.1
   * - ff_hot_1v62
     - 0.54
     - 38.4
     - -19.4
   * - ff_cold_1v62
     - 0.37
     - 43.5
     - -20.7
   * - ss_hot_rc_low
     - 0.57
     - 37.5
     - -18.0
   * - ss_cold_rc_low
     - 0.45
     - 40.6
     - -19.0
   * - ff_hot_rc_high
     - 0.54
     - 38.4
     - -19.3
   * - ff_cold_rc_high
     - 0.37
     - 43.5
     - -20.7
   * - tt_rc_high
     - 0.44
     - 40.8
     - -19.4
   * - tt_rc_low
     - 0.45
     - 40.8
     - -19.4

TX input compression point (p1db), at the fast crossings only:

.. list-table::
   :header-rows: 1

   * - Crossing
     - P1dB (at least +6 dBm, stretch +10 dBm)
     - Small-signal gain (dB)
   * - ff_hot_1v62
     - +14.3
     - -0.38
   * - ff_cold_1v62
     - +14.2
     - -0.28
   * - ff_hot_rc_high
     - +14.3
     - -0.37
   * - ff_cold_rc_high
     - +14.1
     - -0.27

Arm resistors (arms) and break-before-make (bbm):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Resistor factor (at least 100)
     - Time constant (at most 15 ns)
     - Series gate overlap (at most 0 ns)
     - Enable gap (60 to 65 ns)
   * - ss_cold_1v98
     - 175
     - 12.9
     - 0
     - 62.5
   * - ff_hot_1v62
     - 123
     - 10.8
     - 0
     - 62.5
   * - ff_cold_1v62
     - 112
     - 10.4
     - 0
     - 62.5
   * - ss_hot_rc_low
     - 145
     - 10.6
     - 0
     - 62.5
   * - ss_cold_rc_low
     - 131
     - 10.1
     - 0
     - 62.4
   * - ff_hot_rc_high
     - 164
     - 13.9
     - 0
     - 62.5
   * - ff_cold_rc_high
     - 149
     - 13.3
     - 0
     - 62.5
   * - tt_rc_high
     - 171
     - 13.1
     - 0
     - 62.5
   * - tt_rc_low
     - 128
     - 10.2
     - 0
     - 62.5

The high passives set the time constant and the low ones set the resistor factor, as expected, so the two rows pull the resistor lengths in opposite directions. At the worst crossings the factor has 12 % in hand and the time constant 7 %.

Static supply current (idd). Its rows hold at tt only, at most 4 uA, so these figures are for information. TX and RX mode read the same at every crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Supply current, TX and RX mode (nA)
   * - ss_cold_1v98
     - 0.036
   * - ff_hot_1v62
     - 98
   * - ff_cold_1v62
     - 0.090
   * - ss_hot_rc_low
     - 3.1
   * - ss_cold_rc_low
     - 0.023
   * - ff_hot_rc_high
     - 98
   * - ff_cold_rc_high
     - 0.090
   * - tt_rc_high
     - 1.07
   * - tt_rc_low
     - 1.07

The whole circuit with its sequencer (top) was run once, at ss_hot_rc_low, because that crossing gave the highest loss on both paths in sp_tx and sp_rx. It read 0.40 dB of TX loss (function_tx, at most 2.0 dB), 0.56 dB of RX loss (function_rx, at most 2.5 dB) and 285 ns of settling (switching, at most 500 ns). The settling is nearly all the sequencer's clock periods, and no crossing has a longer arm time constant than the locked ss_hot corner, so no other crossing was run for it.

Benches not run
---------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossings left out
     - Reason
   * - p1db
     - ss_cold_1v98, ss_hot_rc_low, ss_cold_rc_low, tt_rc_high, tt_rc_low
     - The lowest compression point of the locked corners is at ff_cold (+14.1 dBm), and the fast crossings above read +14.1 to +14.3 dBm, 8 dB clear of the row. Each run costs about 5 minutes of CPU time.
   * - top
     - every crossing but ss_hot_rc_low
     - It is the longest bench, and its loss figures follow sp_tx and sp_rx within 0.01 dB.
   * - seq_rtl, logic_reset, logic_bench, flow
     - all
     - The sequencer's benches and its flow have no process corner of the switch.
   * - model
     - all
     - The model bench was built after these runs. The model is characterised and compared with the transistors at the five locked corners only.
   * - every bench
     - ss at 1.62 V and -40 C with high passives
     - This is the locked ss_cold corner, which CI runs.
