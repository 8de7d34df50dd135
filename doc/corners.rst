Corners
=======

Every row of the specification must hold from 1.62 to 1.98 V and from -40 to 85 C. CI judges the rows at the five locked corners, which are tt at 1.8 V and 27 C, ss at 1.62 V with high resistors and capacitors, and ff at 1.98 V with low resistors and capacitors, the last two each at 85 C and -40 C. These pair slow transistors with slow passives and the low supply, and fast ones with fast passives and the high supply, so CI never sees the crossings between them. We ran the shortest bench of each block and the stress bench once, by hand, at the crossings below, on jalousie. jalousie_hp has not been run at the crossings. Its stress rows hold at the five locked corners with the margins that its datasheet gives, and its crossings are listed as open in signoff/pending.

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

Slow and cold at 1.62 V is the locked ss_cold corner, so it is not repeated here. The slow transistors against low passives take 1.62 V, where their on resistance is highest. The fast transistors against high passives also take 1.62 V, because both paths lose more there than at 1.98 V (an earlier run of sp_tx, sp_rx and arms at ff_hot_rc_high and ff_cold_rc_high with ``--at vdd=1.98`` showed this, on the drawing before the deep n-wells were tied, and was not repeated). The stress bench's on gate peak is the exception. An on device's gate sits at the supply, so that peak is highest at 1.98 V, and among the crossings only ss_cold_1v98 has 1.98 V.

How the runs were made
----------------------

The corners, benches and rows are kept in ``scripts/crossed_corners.toml``. CI does not read it, because ``.ci/run`` only takes the configurations in ``signoff/``. Its cells and ``[spice]`` section are copies of ``signoff/jalousie.toml``, and so are its benches, less the model, merge check and sequencer benches. Its rows are copies of the locked rows and of our own, less those of the benches left out. Every figure below comes from ``signoff sim`` with this configuration on the drawing of commit 5374756 (deep n-wells tied to VDD, L1 and L2 at 12 nH), after ``make cosim models layout``, one bench after another and each over all nine crossings at once:

.. code-block:: sh

   for bench in sp_tx sp_rx idd bbm arms p1db top stress; do
       signoff sim scripts/crossed_corners.toml $bench --out build/crossed/$bench \
           --corner ss_cold_1v98,ff_hot_1v62,ff_cold_1v62,ss_hot_rc_low,ss_cold_rc_low,ff_hot_rc_high,ff_cold_rc_high,tt_rc_high,tt_rc_low
   done

Every bench simulates the core through its ``extracted`` key, that is the netlist that ``make layout`` writes from Magic's capacitance extraction of the drawn GDS, with the drawn path resistances and well areas. Identical fingers are merged into one instance with ``m``, and the area junction is taken out of Magic's capacitors between each body and its deep n-well and between each deep n-well and VSS, because the well diodes carry those junctions with the kit's cards (``make models``). The gate driver, the well diodes and the kit's buffer cell that stands for the sequencer's outputs are schematic, so signoff words each row as "met on the schematic". Each run leaves its deck or command and its log in ``build/crossed/BENCH/spec/BENCH/CROSSING/``. The set took about 15 minutes of wall time on the 8 cores of the design machine, with other work beside it. CPU time was not measured.

Results
-------

No figure misses a row that gates at any crossing. Of the stretch rows, which gate nothing, stress_body_forward is missed at all nine crossings and stress_on_gate_peak at ss_cold_1v98, as at the locked corners (see the stress section below).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Crossing
     - Margin
   * - tx_insertion_loss
     - at most 2.0 dB
     - 0.43 dB
     - ss_hot_rc_low
     - 1.57 dB
   * - tx_isolation
     - at least 25 dB
     - 42.4 dB
     - ss_hot_rc_low
     - 17.4 dB
   * - tx_antenna_return_loss
     - at most -9 dB
     - -20.1 dB
     - ss_hot_rc_low
     - 11.1 dB
   * - rx_insertion_loss
     - at most 2.5 dB
     - 0.59 dB
     - ss_hot_rc_low
     - 1.91 dB
   * - rx_isolation
     - at least 25 dB
     - 38.2 dB
     - ss_hot_rc_low
     - 13.2 dB
   * - rx_antenna_return_loss
     - at most -9 dB
     - -17.7 dB
     - ss_hot_rc_low
     - 8.7 dB
   * - tx_p1db
     - at least +6 dBm
     - +14.3 dBm
     - ff_cold_rc_high
     - 8.3 dB
   * - function_tx
     - at most 2.0 dB
     - 0.43 dB
     - ss_hot_rc_low
     - 1.57 dB
   * - function_rx
     - at most 2.5 dB
     - 0.58 dB
     - ss_hot_rc_low
     - 1.92 dB
   * - switching
     - at most 500 ns
     - 285 ns
     - all nine
     - 215 ns
   * - bbm_overlap
     - at most 0 ns
     - 0 ns
     - all nine
     - 0 ns
   * - bbm_minimum_gap
     - 60 to 65 ns
     - 62.4 ns
     - ss_cold_rc_low
     - 2.4 ns
   * - arm_resistor_factor
     - at least 100
     - 104
     - ff_cold_1v62
     - 4 %
   * - arm_time_constant
     - at most 15 ns
     - 13.4 ns
     - ss_cold_1v98
     - 1.6 ns (11 %)
   * - tx_insertion_loss_stretch
     - at most 1.3 dB
     - 0.43 dB
     - ss_hot_rc_low
     - 0.87 dB
   * - tx_p1db_stretch
     - at least +10 dBm
     - +14.3 dBm
     - ff_cold_rc_high
     - 4.3 dB
   * - stress_h2
     - at most -41.2 dBm
     - -50.9 dBm
     - ss_hot_rc_low
     - 9.7 dB
   * - stress_h3
     - at most -41.2 dBm
     - -77.5 dBm
     - ff_hot_1v62
     - 36.3 dB
   * - stress_body_forward
     - at most 0.3 V
     - 0.491 V
     - ss_cold_rc_low
     - missed by 0.191 V, at all nine
   * - stress_on_gate_peak
     - at most 1.98 V
     - 2.123 V
     - ss_cold_1v98
     - missed by 0.143 V, there only

The worst crossing for the RF rows is ss_hot_rc_low, which loses 0.009 dB more on the TX path and 0.007 dB more on the RX path than the locked ss_hot corner, with the same isolation. The lowest resistor factor is 104.2 at ff_cold_1v62, against 103.4 at the locked ff_cold, and the slowest settling tail 13.4 ns at ss_cold_1v98, against 14.6 ns at the locked ss_hot, so the locked corners bound both arms rows.

TX mode (sp_tx):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Insertion loss at 2.44 GHz (at most 2.0 dB, stretch 1.3 dB)
     - Isolation into RX (at least 25 dB)
     - Antenna S11 (at most -9 dB)
   * - ss_cold_1v98
     - 0.31
     - 46.9
     - -21.6
   * - ff_hot_1v62
     - 0.40
     - 43.1
     - -23.3
   * - ff_cold_1v62
     - 0.30
     - 48.1
     - -25.2
   * - ss_hot_rc_low
     - 0.43
     - 42.4
     - -20.1
   * - ss_cold_rc_low
     - 0.35
     - 45.4
     - -21.4
   * - ff_hot_rc_high
     - 0.39
     - 43.1
     - -23.2
   * - ff_cold_rc_high
     - 0.29
     - 48.1
     - -25.2
   * - tt_rc_high
     - 0.34
     - 45.5
     - -22.4
   * - tt_rc_low
     - 0.35
     - 45.5
     - -22.5

RX mode (sp_rx):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Insertion loss at 2.44 GHz (at most 2.5 dB)
     - Isolation into TX (at least 25 dB)
     - Antenna S11 (at most -9 dB)
   * - ss_cold_1v98
     - 0.42
     - 42.7
     - -19.2
   * - ff_hot_1v62
     - 0.56
     - 38.9
     - -19.9
   * - ff_cold_1v62
     - 0.38
     - 43.9
     - -21.7
   * - ss_hot_rc_low
     - 0.59
     - 38.2
     - -17.7
   * - ss_cold_rc_low
     - 0.47
     - 41.2
     - -18.9
   * - ff_hot_rc_high
     - 0.55
     - 38.9
     - -19.9
   * - ff_cold_rc_high
     - 0.38
     - 43.9
     - -21.7
   * - tt_rc_high
     - 0.46
     - 41.3
     - -19.6
   * - tt_rc_low
     - 0.46
     - 41.3
     - -19.7

TX input compression point (p1db) and the whole circuit with its sequencer (top):

.. list-table::
   :header-rows: 1

   * - Crossing
     - P1dB (at least +6 dBm, stretch +10 dBm)
     - TX loss, top (at most 2.0 dB)
     - RX loss, top (at most 2.5 dB)
     - Settling, top (at most 500 ns)
   * - ss_cold_1v98
     - +16.0
     - 0.32
     - 0.42
     - 285
   * - ff_hot_1v62
     - +14.5
     - 0.40
     - 0.55
     - 285
   * - ff_cold_1v62
     - +14.3
     - 0.30
     - 0.38
     - 285
   * - ss_hot_rc_low
     - +16.2
     - 0.43
     - 0.58
     - 285
   * - ss_cold_rc_low
     - +16.2
     - 0.35
     - 0.47
     - 285
   * - ff_hot_rc_high
     - +14.5
     - 0.39
     - 0.54
     - 285
   * - ff_cold_rc_high
     - +14.3
     - 0.29
     - 0.38
     - 285
   * - tt_rc_high
     - +15.4
     - 0.34
     - 0.45
     - 285
   * - tt_rc_low
     - +15.4
     - 0.35
     - 0.46
     - 285

Arm resistors (arms) and break-before-make (bbm):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Resistor factor (at least 100)
     - Slowest settling tail (at most 15 ns)
     - Series gate overlap (at most 0 ns)
     - Enable gap (60 to 65 ns)
   * - ss_cold_1v98
     - 133
     - 13.4
     - 0
     - 62.4
   * - ff_hot_1v62
     - 116
     - 9.5
     - 0
     - 62.5
   * - ff_cold_1v62
     - 104
     - 8.8
     - 0
     - 62.5
   * - ss_hot_rc_low
     - 115
     - 11.0
     - 0
     - 62.5
   * - ss_cold_rc_low
     - 111
     - 10.1
     - 0
     - 62.4
   * - ff_hot_rc_high
     - 150
     - 12.6
     - 0
     - 62.5
   * - ff_cold_rc_high
     - 139
     - 11.7
     - 0
     - 62.5
   * - tt_rc_high
     - 141
     - 13.1
     - 0
     - 62.5
   * - tt_rc_low
     - 111
     - 9.8
     - 0
     - 62.5

The high passives set the settling tail and the low ones the resistor factor, so the two rows pull the resistor lengths in opposite directions. At the worst crossings the factor has 4 % in hand and the tail 11 %.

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

Device stress and harmonics
---------------------------

The stress bench drives the PA's rated +3 dBm at 2.44 GHz into TX in TX mode, once with ANT into 50 ohm and once with ANT open, and takes the peak voltages of every switch device over the last 40 periods of each. The harmonics are read at a matched ANT. The forward bias limit comes from a third run that steps the PA in 1 dB steps with ANT matched. Its decks set ngspice's reltol to 1e-5, and the tone runs take 128 steps a period.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Second harmonic, h2_dbm (stretch at most -41.2 dBm)
     - Third harmonic, h3_dbm (stretch at most -41.2 dBm)
     - Body forward bias, body_forward_v (stretch at most 0.3 V)
     - Of it with ANT matched (V)
     - On device gate, on_gate_peak_v (stretch at most 1.98 V)
     - Off device, off_peak_v (V)
     - Available PA power at 0.3 V forward, body_forward_limit_dbm (dBm)
     - Least reverse bias of any well junction (V)
   * - ss_cold_1v98
     - -52.9
     - -90.1
     - 0.489
     - 0.265
     - 2.123
     - 0.862
     - +4.1
     - 1.29
   * - ff_hot_1v62
     - -54.4
     - -77.5
     - 0.456
     - 0.259
     - 1.745
     - 0.860
     - +4.3
     - 0.91
   * - ff_cold_1v62
     - -57.3
     - -83.4
     - 0.480
     - 0.260
     - 1.738
     - 0.865
     - +4.3
     - 0.90
   * - ss_hot_rc_low
     - -50.9
     - -80.5
     - 0.468
     - 0.266
     - 1.764
     - 0.857
     - +4.1
     - 0.94
   * - ss_cold_rc_low
     - -53.5
     - -84.5
     - 0.491
     - 0.267
     - 1.753
     - 0.860
     - +4.0
     - 0.93
   * - ff_hot_rc_high
     - -54.4
     - -77.7
     - 0.454
     - 0.259
     - 1.748
     - 0.861
     - +4.3
     - 0.91
   * - ff_cold_rc_high
     - -57.3
     - -83.5
     - 0.481
     - 0.261
     - 1.742
     - 0.867
     - +4.3
     - 0.90
   * - tt_rc_high
     - -53.2
     - -84.0
     - 0.479
     - 0.263
     - 1.938
     - 0.864
     - +4.2
     - 1.10
   * - tt_rc_low
     - -53.3
     - -83.8
     - 0.479
     - 0.262
     - 1.935
     - 0.862
     - +4.2
     - 1.10

The forward bias row is missed at every crossing, by 0.15 to 0.19 V, with ANT open. With ANT matched the worst forward bias is 0.259 to 0.267 V, and the sweep puts 0.3 V at +4.0 to +4.3 dBm of PA power. The kit's nfet_01v8 models hold up to 0.3 V of body forward bias, so the open-antenna figures are extrapolations.

The on gate row is missed at ss_cold_1v98 only, at 2.123 V. It is M1's gate to body with ANT open, and it follows the supply, 1.74 to 1.76 V at 1.62 V and 1.94 V at 1.8 V. At 1.98 V M1's gate to source is already past the 1.95 V to which the same models hold, so that figure is an extrapolation too.

No well junction goes forward at any crossing. The deep n-wells sit at the supply, and the least reverse bias, 0.90 V, is M1's p-well junction with ANT open at ff_cold_1v62.

Benches not run
---------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossings left out
     - Reason
   * - model, merge_check
     - all
     - The model is characterised and compared with the transistors at the five locked corners only, and the merge check compares two netlists of one drawing at tt. Neither bench is in the configuration of the crossings.
   * - seq_rtl, logic_reset, logic_bench, flow
     - all
     - The sequencer's benches and its flow have no process corner of the switch.
   * - every bench
     - ss at 1.62 V and -40 C with high passives
     - This is the locked ss_cold corner, which CI runs.
