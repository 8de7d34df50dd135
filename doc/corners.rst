Corners
=======

Every row of the specification must hold from 1.62 to 1.98 V and from -40 to 85 C. CI judges the rows at the five locked corners, which are tt at 1.8 V and 27 C, ss at 1.62 V with high resistors and capacitors, and ff at 1.98 V with low resistors and capacitors, the last two each at 85 C and -40 C. These pair slow transistors with slow passives and the low supply, and fast ones with fast passives and the high supply, so CI never sees the crossings between them. We ran the shortest bench of each block and the stress bench once, by hand, at the crossings below.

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

Slow and cold at 1.62 V is the locked ss_cold corner, so it is not repeated here. The slow transistors against low passives take 1.62 V, where their on resistance is highest. The fast transistors against high passives also take 1.62 V, because both paths lose more there than at 1.98 V. We checked this with sp_tx, sp_rx and arms at ff_hot_rc_high and ff_cold_rc_high with the supply set to 1.98 V (``--at vdd=1.98``). TX loss fell from 0.38 to 0.35 dB (hot) and from 0.27 to 0.25 dB (cold), RX loss from 0.54 to 0.49 dB and from 0.37 to 0.33 dB, and the arm time constant from 13.9 to 13.8 ns and from 13.3 to 13.1 ns. The stress bench's on gate peak is the exception. An on device's gate sits at the supply, so that peak is highest at 1.98 V, and among the crossings only ss_cold_1v98 has 1.98 V.

How the runs were made
----------------------

The corners, benches and rows are kept in ``scripts/crossed_corners.toml``. CI does not read it, because ``.ci/run`` only takes the configurations in ``signoff/``. Its cells and ``[spice]`` section are copies of ``signoff/jalousie.toml``, and so are its benches, less the model, merge check and sequencer benches. Its rows are copies of the locked rows and of our own, less the ones that hold at tt only and those of the benches left out. Every figure below comes from ``signoff sim`` with this configuration at commit 0c7efeb, after ``make cosim models layout``, with at most two simulations at once and one ngspice thread each. For example:

.. code-block:: sh

   signoff sim scripts/crossed_corners.toml sp_tx sp_rx -j 2 --out build/crossed/sp \
       --corner ss_cold_1v98,ff_hot_1v62,ff_cold_1v62,ss_hot_rc_low,ss_cold_rc_low,ff_hot_rc_high,ff_cold_rc_high,tt_rc_high,tt_rc_low

Every bench simulates the core through its ``extracted`` key, that is the netlist that ``make layout`` writes from Magic's capacitance extraction of the drawn GDS, with the drawn path resistances and well areas. Identical fingers are merged into one instance with ``m``, and Magic's linear capacitors between each body and its deep n-well and between each deep n-well and VSS are left out, because the well diodes carry those junctions with the kit's area capacitance (``make models``). The gate driver, the well diodes and the kit's buffer cell that stands for the sequencer's outputs are schematic, so signoff words each row as "met on the schematic". Each run leaves its deck or command and its log in ``build/crossed/FOLDER/spec/BENCH/CROSSING/``.

.. list-table::
   :header-rows: 1

   * - Benches
     - Crossings
     - Folder
     - CPU time (min)
   * - sp_tx, sp_rx
     - all nine
     - sp
     - 0.5
   * - sp_tx, sp_rx at 1.98 V
     - ff_hot_rc_high, ff_cold_rc_high
     - sp_ff_1v98
     - 0.2
   * - arms
     - all nine
     - arms
     - 0.5
   * - arms at 1.98 V
     - ff_hot_rc_high, ff_cold_rc_high
     - arms_ff_1v98
     - 0.2
   * - bbm, idd
     - all nine
     - bbm_idd
     - 1.4
   * - p1db
     - ff_hot_1v62, ff_cold_1v62, ff_hot_rc_high, ff_cold_rc_high
     - p1db
     - 6.0
   * - top
     - ss_hot_rc_low
     - top
     - 1.8
   * - stress
     - all nine
     - stress
     - 13.5
   * - sp_tx, sp_rx, arms with ``signoff/jalousie.toml``, for comparison
     - locked ss_hot and ff_cold
     - locked
     - 0.3

The CPU time is the user and system time of each ``signoff sim`` call and its simulations, taken with the shell's ``time``. The whole set took about 25 minutes of CPU time, more than half of it in the stress bench.

Results
-------

No figure misses a row that gates at any crossing. Of the stretch rows, which gate nothing, stress_body_forward is missed at all nine crossings and stress_on_gate_peak at ss_cold_1v98 (see the stress table below). The worst figure of every row over the crossings it was run at:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Crossing
     - Margin
   * - tx_insertion_loss
     - at most 2.0 dB
     - 0.41 dB
     - ss_hot_rc_low
     - 1.59 dB
   * - tx_isolation
     - at least 25 dB
     - 41.8 dB
     - ss_hot_rc_low
     - 16.8 dB
   * - tx_antenna_return_loss
     - at most -9 dB
     - -20.7 dB
     - ss_hot_rc_low
     - 11.7 dB
   * - rx_insertion_loss
     - at most 2.5 dB
     - 0.58 dB
     - ss_hot_rc_low
     - 1.92 dB
   * - rx_isolation
     - at least 25 dB
     - 37.5 dB
     - ss_hot_rc_low
     - 12.5 dB
   * - rx_antenna_return_loss
     - at most -9 dB
     - -17.8 dB
     - ss_hot_rc_low
     - 8.8 dB
   * - tx_p1db
     - at least +6 dBm
     - +14.1 dBm
     - ff_cold_rc_high
     - 8.1 dB
   * - function_tx
     - at most 2.0 dB
     - 0.40 dB
     - ss_hot_rc_low (the only one run)
     - 1.60 dB
   * - function_rx
     - at most 2.5 dB
     - 0.57 dB
     - ss_hot_rc_low (the only one run)
     - 1.93 dB
   * - switching
     - at most 500 ns
     - 285 ns
     - ss_hot_rc_low (the only one run)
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
     - 111
     - ff_cold_1v62
     - 11 %
   * - arm_time_constant
     - at most 15 ns
     - 13.9 ns
     - ff_hot_rc_high
     - 1.1 ns (7 %)
   * - tx_insertion_loss_stretch
     - at most 1.3 dB
     - 0.41 dB
     - ss_hot_rc_low
     - 0.89 dB
   * - tx_p1db_stretch
     - at least +10 dBm
     - +14.1 dBm
     - ff_cold_rc_high
     - 4.1 dB
   * - stress_h2
     - at most -41.2 dBm
     - -52.9 dBm
     - ss_hot_rc_low
     - 11.7 dB
   * - stress_h3
     - at most -41.2 dBm
     - -70.8 dBm
     - ff_hot_rc_high
     - 29.6 dB
   * - stress_body_forward
     - at most 0.3 V
     - 0.454 V
     - ss_cold_1v98
     - missed by 0.154 V, at all nine
   * - stress_on_gate_peak
     - at most 1.98 V
     - 2.048 V
     - ss_cold_1v98
     - missed by 0.068 V, there only

The worst crossing for the RF rows is ss_hot_rc_low, which loses 0.008 dB more on the TX path and 0.007 dB more on the RX path than the locked ss_hot corner, with the same isolation. The lowest resistor factor is 111.2 at ff_cold_1v62, against 110.7 at the locked ff_cold corner. The longest time constant is 13.9 ns at ff_hot_rc_high, under the 14.4 ns of the locked ss_hot corner.

TX mode (sp_tx):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Insertion loss at 2.44 GHz (at most 2.0 dB, stretch 1.3 dB)
     - Isolation into RX (at least 25 dB)
     - Antenna S11 (at most -9 dB)
   * - ss_cold_1v98
     - 0.30
     - 46.3
     - -21.9
   * - ff_hot_1v62
     - 0.38
     - 42.6
     - -23.0
   * - ff_cold_1v62
     - 0.28
     - 47.6
     - -24.5
   * - ss_hot_rc_low
     - 0.41
     - 41.8
     - -20.7
   * - ss_cold_rc_low
     - 0.33
     - 44.8
     - -21.8
   * - ff_hot_rc_high
     - 0.38
     - 42.6
     - -23.0
   * - ff_cold_rc_high
     - 0.27
     - 47.6
     - -24.5
   * - tt_rc_high
     - 0.32
     - 45.0
     - -22.5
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
     - -19.0
   * - ff_hot_1v62
     - 0.54
     - 38.4
     - -19.5
   * - ff_cold_1v62
     - 0.37
     - 43.4
     - -20.9
   * - ss_hot_rc_low
     - 0.58
     - 37.5
     - -17.8
   * - ss_cold_rc_low
     - 0.46
     - 40.6
     - -18.8
   * - ff_hot_rc_high
     - 0.54
     - 38.4
     - -19.5
   * - ff_cold_rc_high
     - 0.37
     - 43.4
     - -20.9
   * - tt_rc_high
     - 0.44
     - 40.8
     - -19.3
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
     - 176
     - 13.1
     - 0
     - 62.5
   * - ff_hot_1v62
     - 123
     - 10.8
     - 0
     - 62.5
   * - ff_cold_1v62
     - 111
     - 10.4
     - 0
     - 62.5
   * - ss_hot_rc_low
     - 145
     - 10.8
     - 0
     - 62.5
   * - ss_cold_rc_low
     - 134
     - 10.1
     - 0
     - 62.4
   * - ff_hot_rc_high
     - 164
     - 13.9
     - 0
     - 62.5
   * - ff_cold_rc_high
     - 148
     - 13.3
     - 0
     - 62.5
   * - tt_rc_high
     - 173
     - 13.1
     - 0
     - 62.5
   * - tt_rc_low
     - 130
     - 10.2
     - 0
     - 62.5

The high passives set the time constant and the low ones set the resistor factor, as expected, so the two rows pull the resistor lengths in opposite directions. At the worst crossings the factor has 11 % in hand and the time constant 7 %.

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

The whole circuit with its sequencer (top) was run once, at ss_hot_rc_low, because that crossing gave the highest loss on both paths in sp_tx and sp_rx. It read 0.40 dB of TX loss (function_tx, at most 2.0 dB), 0.57 dB of RX loss (function_rx, at most 2.5 dB) and 285 ns of settling (switching, at most 500 ns). The settling is nearly all the sequencer's clock periods, and no crossing has a longer arm time constant than the locked ss_hot corner, so no other crossing was run for it.

Device stress and harmonics
---------------------------

The stress bench drives the PA's rated +3 dBm at 2.44 GHz into TX in TX mode, once with ANT into 50 ohm and once with ANT open, and takes the peak voltages of every switch device over the last 40 periods of each. The harmonics are read at a matched ANT. The forward bias limit comes from a third run with ANT matched, which steps the PA from -3 to +9 dBm in 1 dB steps and finds the available PA power where the worst body forward bias passes 0.3 V. The body forward bias is the body above the lower of drain and source. The on gate peak is the largest gate to source, drain or body voltage of the devices that are on, and the off peak the largest drain to source, gate to source or gate to drain voltage of those that are off. The four rows are stretch rows of our own and gate nothing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Second harmonic, h2_dbm (stretch at most -41.2 dBm)
     - Third harmonic, h3_dbm (stretch at most -41.2 dBm)
     - Body forward bias, body_forward_v (stretch at most 0.3 V)
     - On device gate, on_gate_peak_v (stretch at most 1.98 V)
     - Off device, off_peak_v (V)
     - Available PA power at 0.3 V forward, body_forward_limit_dbm (dBm)
   * - ss_cold_1v98
     - -55.3
     - -80.7
     - 0.454
     - 2.048
     - 0.866
     - +4.7
   * - ff_hot_1v62
     - -56.0
     - -70.9
     - 0.425
     - 1.677
     - 0.862
     - +5.0
   * - ff_cold_1v62
     - -58.5
     - -90.3
     - 0.445
     - 1.675
     - 0.868
     - +4.9
   * - ss_hot_rc_low
     - -52.9
     - -71.3
     - 0.435
     - 1.687
     - 0.862
     - +4.8
   * - ss_cold_rc_low
     - -55.2
     - -83.0
     - 0.452
     - 1.683
     - 0.864
     - +4.8
   * - ff_hot_rc_high
     - -56.0
     - -70.8
     - 0.424
     - 1.679
     - 0.863
     - +5.0
   * - ff_cold_rc_high
     - -58.5
     - -89.3
     - 0.447
     - 1.677
     - 0.869
     - +4.7
   * - tt_rc_high
     - -55.3
     - -79.3
     - 0.448
     - 1.864
     - 0.866
     - +4.8
   * - tt_rc_low
     - -55.4
     - -79.8
     - 0.444
     - 1.863
     - 0.865
     - +4.9

The forward bias row is missed at every crossing, by 0.12 to 0.15 V. The worst device is M3, the off TX shunt, with ANT open. The bench's figures for each device show that with ANT matched the worst forward bias is 0.245 to 0.252 V, and the sweep puts 0.3 V at +4.7 to +5.0 dBm of PA power. The kit's nfet_01v8 models hold only up to 0.3 V of forward body bias (SkyWater SKY130 PDK documentation, device details, "Operating Voltages where SPICE models are valid"), so the ANT-open figures above 0.3 V are extrapolations, and so are the other figures of that run.

The on gate row is missed at ss_cold_1v98 only, at 2.048 V. It is M1's gate to body with ANT open, and it follows the supply, 1.67 to 1.69 V at 1.62 V and 1.86 V at 1.8 V. At 1.98 V M1's gate to source is already past the 1.95 V to which the same models hold, so that figure is an extrapolation too. The off devices see 0.87 V at most, and both harmonics hold with 11.7 dB (H2, ss_hot_rc_low) and 29.6 dB (H3, ff_hot_rc_high) to spare. We did not run the stress bench at the locked corners here.

The crossings above were run while the stress bench still took 64 steps a period at ngspice's default reltol of 1e-3, and were not run again. Its decks now set reltol to 1e-5 (design failure note "Harmonics moved with the time step"), which at the locked corners lowered H3 by 0.7 to 2.1 dB and the worst forward bias with ANT open by up to 5 mV, and left the same stretch rows missed.

Benches not run
---------------

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossings left out
     - Reason
   * - p1db
     - ss_cold_1v98, ss_hot_rc_low, ss_cold_rc_low, tt_rc_high, tt_rc_low
     - The fast corners compress first (jalousie datasheet, Curves), and the fast crossings above read +14.1 to +14.3 dBm, 8 dB clear of the row. Each run costs about 1.5 minutes of CPU time.
   * - top
     - every crossing but ss_hot_rc_low
     - It is the longest deck bench, and at ss_hot_rc_low its loss figures are within 0.01 dB of sp_tx and sp_rx.
   * - model, merge_check
     - all
     - The model is characterised and compared with the transistors at the five locked corners only, and the merge check compares two netlists of one drawing at tt. Neither bench is in the configuration of the crossings.
   * - seq_rtl, logic_reset, logic_bench, flow
     - all
     - The sequencer's benches and its flow have no process corner of the switch.
   * - every bench
     - ss at 1.62 V and -40 C with high passives
     - This is the locked ss_cold corner, which CI runs.
