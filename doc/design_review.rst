Design review
=============

The plan of jalousie was reviewed before any design work, and again later by reading the plan and the specification. Each finding below is a concrete case that broke the plan, with its fix and the bench or row that now covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The extracted core was simulated only in its own configuration, one row at three corners, so isolation, P1dB and switching were never shown after extraction at ss_cold, ff_hot and ff_cold.
     - high
     - Once drawn, the core gets its layout key in ``signoff/jalousie.toml`` and every bench at every corner runs the extracted core. A configuration of its own judges DRC and LVS.
     - Every bench of ``signoff/jalousie.toml`` at all five corners, on the extracted core. ``signoff/core.toml`` holds DRC, LVS and core_tx_insertion_loss at all five corners.
   * - 2
     - Extraction is capacitance only, so no row saw wiring resistance. An li1-strapped M1 adds about 7.5 ohm (0.6 dB).
     - medium
     - The layout script computes each RF path's resistance from its drawn squares and cuts, and the top level carries it at the core's pins (0.12 to 0.29 ohm). The fingers are strapped in met1 and the paths run on met2 to met4 plates.
     - sp_tx, sp_rx, p1db and top on the extracted core with the drawn path resistances, and the rebuilt check of ``signoff/core.toml``, which holds the committed resistances equal to the drawing.
   * - 3
     - Rg and Rb at ten times 1/(w C) load the signal with about 2 kohm, because an on device's gate and body follow the swing, which costs 0.17 to 0.3 dB that the budget left out.
     - high
     - Rb and the gate resistor of an on arm exceed 100/(w C) of their nodes at every corner, and every gate and body still settles within the 15 ns of finding 6 at ss_hot. An off gate floats about half the capacitance and sees half the swing, and its Rg stays at about 50 to 80 times 1/(w C), because a longer Rg would slow the off bodies past that bound. The model is to carry the real part of each arm's shunt admittance.
     - Our row arm_resistor_factor (arms bench, at least 100 at every corner), tx_insertion_loss and rx_insertion_loss. model_agreement, where the model bench reads each arm's pin changes from the extracted core in its on state, and its TX loss agrees with the transistors within 0.002 dB at every corner.
   * - 4
     - The arm had no well junctions, so an off body followed the wrong share of the drain swing and the idle current had no well leakage at all.
     - medium
     - Each arm has its own deep n-well. Body and deep n-well are ports of the core, and ``circuits/wells.spice`` adds the kit's pw2dn and ps2dn diodes with the drawn well areas and perimeters.
     - idd_tx, idd_rx (idd) and tx_p1db (p1db), with the well diodes on the extracted core, and the arms bench, which prints the capacitance at the body and deep n-well of M1.
   * - 5
     - The compression rule took the threshold at zero body bias. At the negative peak of +6 dBm the floating body is about 0.3 V forward, which leaves only 60 to 120 mV of margin at ff_hot.
     - medium
     - The decision rests on the p1db bench at ff_hot. Below +7 dBm there, M2 and M3 would become two-device stacks.
     - tx_p1db at every corner. The schematic gives +14.2 dBm at ff_hot, so the arms stay single devices.
   * - 6
     - At a gap of 1 with a 50 ns gate time constant both series gates stay above threshold for 15 to 30 ns after a mode change.
     - medium
     - Gate and body settling tails near 11 ns at tt, below 15 ns at ss_hot. A gap below 2 is taken as 2.
     - Our row arm_time_constant (arms bench, the slowest tail of a step into every body and of every gate from the driver's edge, at most 15 ns at every corner), and bbm at every corner with our rows bbm_overlap (0 ns) and bbm_minimum_gap (enables 60 to 65 ns apart with 1 in the gap register). sequencer_handshake checks gaps 0 and 1, and logic_bench checks every gap from 0 to 15 with the PA's wave into the model.
   * - 7
     - A 3 ns glitch on mode across a clock edge dropped the active arm for about 250 ns.
     - medium
     - The synchronised mode counts only once it has held for two cycles.
     - sequencer_handshake, with glitches at several clock phases. logic_bench, around the model, where no mode write drops the active arm before the sequencer acts on it.
   * - 8
     - ready stayed high for up to three clock periods after a mode edge with the old arm still on.
     - medium
     - ready falls within four clock periods of a mode edge and rises with the new enable.
     - sequencer_handshake, which measures the latency at every mode edge of the bench, and logic_bench, which checks ready four periods after every mode write.
   * - 9
     - At 85 C the lossy switch adds to the noise figure by F = 1 + (L - 1) T / 290 K, so 1.8 dB of RX loss gives a 6.13 dB front end.
     - medium
     - The worst-corner RX loss target is 1.6 dB. The 2.5 dB limit is unchanged.
     - rx_insertion_loss at ss_hot. The datasheet's noise table gives the noise figure that the RX loss adds at 27 C and 85 C.
   * - 10
     - The return-loss budget took the off capacitance at ANT as the main term, while the series on-resistance dominates in RX mode.
     - medium
     - The budget uses Ron/(100 + Ron) with the ANT capacitance and a typical target of -16 dB.
     - tx_antenna_return_loss, rx_antenna_return_loss.
   * - 11
     - The tanks were budgeted at 9 to 19 nH, but the shunt nodes hold only 30 to 110 fF, which needs 40 to 140 nH.
     - low
     - The shunt arms are 300 um wide, so their off capacitance lets L1 and L2 sit at 24 nH on the schematic. The extracted core adds about 90 fF of wiring to the TX and RX nodes, and L1 and L2 are now 15 nH.
     - sp_tx and sp_rx with L1 = L2 = 15 nH on the extracted core. The datasheet's inductor table gives the range of L, the tolerance and the lowest self-resonance that keep every row.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The radio reverses mode during the gap. Starting in TX with gap 4, RX is written at cycle 0 and TX at cycle 6. ready rises for RX at cycle 8, so a radio that tests levels starts the PA with the LNA on the antenna. With gap 15 the TX write restarts the count while ready is already low, so a radio that waits for a falling edge waits forever.
     - high
     - The handshake is defined by level. After every mode write the radio ignores ready for five clock periods, then waits until ready is high. ready falls within four periods of any mode edge and rises only with the enable of the latest mode.
     - sequencer_handshake, our row on the RTL bench, which reverses mode at every cycle of the gap and a few beyond for gaps 2, 4 and 15 in both directions.

Layout
------

These are the hazards met while drawing the core, each with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Magic writes the p-well to deep n-well and deep n-well to substrate junctions as linear capacitors (0.12 fF/um2), and ``circuits/wells.spice`` puts the kit's diodes with their own area capacitance on the same nodes, so the junction area was counted twice on every body and deep n-well.
     - medium
     - At first the diode cards set the area capacitance to zero and the extraction carried the area part. That left the junctions linear and too small (finding 1 of the power-handling table below), so now the cards keep the kit's area capacitance and the simulated netlist takes 0.12 fF/um2 at the drawn areas out of Magic's capacitors on the same pairs and keeps their wiring.
     - The arms bench prints m1_body_cap_ff beside M1's two junction capacitances, whose parts are added up in the layout document. Our rows arm_resistor_factor and arm_time_constant at every corner.
   * - 2
     - LVS compares the merged length of each resistor within 1 %, so a resistor drawn short is caught there, but it does not compare the source and drain junction areas. Fingers drawn at a 0.65 um pitch pass DRC and LVS and take the worst body to 17.2 ns at ss_hot.
     - medium
     - The fingers are drawn at the schematic's 0.46 um pitch, and the schematic's ad, as, pd and ps follow the drawn 0.31 um stripes.
     - arm_time_constant on the extraction. The planted fault finger_pitch_wide applies this slip and must fail that row.
   * - 3
     - On the extraction, the sizes of the schematic left the worst body at 17.2 ns at ss_hot, above the 15 ns bound of finding 6 of the first review, because the extraction adds wiring to every floating node.
     - medium
     - Rg and Rb are 0.8 times as long. The worst body reads 14.1 ns at ss_hot and the lowest w R C 112 at ff_cold.
     - arm_time_constant and arm_resistor_factor at every corner.
   * - 4
     - Each resistor row brings a contact head of its own, so the drawn Rg, Rb and Rw (since taken out) were 6 to 13 % above the schematic's single device.
     - low
     - None in the schematic. The arms rows are measured on the extraction, where the heads are.
     - arm_time_constant and arm_resistor_factor.
   * - 5
     - signoff renames a probe such as ``xdut.xcore.xm1.gate`` to the extracted net only where the deck places the extracted cell itself, so the bbm deck stopped on a missing vector.
     - low
     - The bbm deck names the extracted gate nets (``xcore.xm1_gate``), which are labelled in the layout.
     - bbm at every corner.

Model and sequencer bench
-------------------------

These are the hazards met while building the real-number model and the bench around it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The model bench drives the gates from sources, not through the gate driver, so the driver's output resistance is missing from each arm. It is negligible beside the drawn Rg of 14 kohm and more, but with Rg a tenth as long (the planted fault gate_resistor_tenth) the model read 0.43 dB of TX loss at tt against 0.37 dB on the transistors.
     - low
     - At first none in the model. Now each arm's target in each mode is the gate level that the driver makes in an operating point of the whole switch (finding 5 of the power-handling table below). The driver's output resistance in series with Rg is still left out, and stays negligible while Rg exceeds 100/(w C) of its gate.
     - model_agreement, our rows model_tx_insertion_loss and arm_resistor_factor at every corner.
   * - 2
     - The model moves each arm as a gate and a body pole in series and leaves out the gate driver's delay, so its switching time is not the transistors'.
     - low
     - None. The logic bench prints the model's worst settling time (282 ns at the typical parameters) beside the top bench's 290 ns on transistors, which includes its 25 ns measurement window.
     - The datasheet's switching curve, which draws both through the same mode changes.

Power handling, before the stacked variant
------------------------------------------

Before a variant for a stronger PA, the built design was read again against the extracted core of a clean-clone CI run, with constant tones at +3, +10 and +14 dBm at tt and ff_cold in the p1db deck and a timing of the per-finger against a merged netlist. These are the findings, each with what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The extracted bodies carried Magic's linear 0.12 fF/um2 for the p-well to deep n-well junction, and the diode cards had no area capacitance, while the kit's pw2dn card gives 0.38 fF/um2 at zero bias and about 0.24 at 1.8 V. M1's p-well junction was 46 fF against the kit's 110 fF, with no bias dependence in the compression runs, and a body about 7 % heavier would have put the 14.1 ns body time constant at ss_hot past 15 ns.
     - high
     - The diode cards keep the kit's area capacitance, and the simulated netlist takes 0.12 fF/um2 at the drawn areas out of Magic's capacitors between each body and its deep n-well and between each deep n-well and VSS, and keeps the 1.9 to 3.4 fF of wiring in each. With the deep n-well floating, the junction reached the body in series with it, and the body gained 5 fF. The deep n-wells are now tied to VDD (settling table below), so the junction loads the body in full.
     - The arms bench, which prints M1's two junction capacitances at their bias beside its body capacitance (doc/layout.rst adds them up), and our rows arm_time_constant and arm_resistor_factor at every corner. The merge script's own check and its tests hold the junction taken out of every well pair to 0.12 fF/um2 times the drawn area.
   * - 2
     - No bench measured the voltage across a device or the harmonics at ANT. At +14 dBm and ff_cold the on arm M1 sees 2.00 V gate to drain and 2.08 V gate to body, and H3 climbs with the bodies' forward bias. A gating row on the off arms at +3 dBm could never fail, because the PA's EMF is only 0.89 V.
     - high
     - The stress bench drives the rated power with ANT matched and open, and prints H2 and H3 at ANT and every device's peak voltages, body forward bias and well voltages, each stack member apart. The power is a parameter. Stretch rows hold the body forward bias to 0.3 V, the on arm's gate to 1.98 V and H2 and H3 to -41.2 dBm.
     - The stress bench at every corner, our stretch rows stress_body_forward, stress_on_gate_peak, stress_h2 and stress_h3, and ``tests/test_stress.py``. The datasheet's stress table.
   * - 3
     - Magic writes every finger as a device, 250 transistors, so a 200 ns p1db transient at tt took 48.8 s against 8.3 s with the fingers merged, and the whole CI run took 47 minutes on the machine that now runs it. A second variant would not fit.
     - medium
     - The benches simulate signoff's extraction with each group of identical devices merged into one instance with m, given to signoff through the core's extracted key and built by ``make layout``, so a changed drawing reaches it.
     - Every bench of ``signoff/jalousie.toml`` and ``signoff/core.toml``. The README gives the wall time of CI before and after.
   * - 4
     - signoff holds a project's own extracted netlist only to the schematic and to half of Magic's capacitance, so a merge that dropped the 92 fF across M1 would pass and every RF row would judge a netlist that is not the drawing.
     - medium
     - The merge script reads back what it wrote and refuses it unless every capacitance between two nets, every device count and every other line equals Magic's, and each well pair lost exactly its area junction.
     - ``tests/test_merge_fingers.py``, the script's own check in every build, and our row merge_difference, sp_tx and sp_rx at tt on the merged against the per-finger netlist (at most 0.01 dB).
   * - 5
     - The model's characterisation drove every gate from sources, so a slip in the gate driver never reached the model, and gate_resistor_tenth moved the model's TX loss only when it was run by hand.
     - medium
     - The fit keeps its source-driven states, and the arms' target in each state of the enables is the gate level that the driver makes in an operating point of the whole switch. The limiter is fitted to a transient through the driver in TX mode. A sweep with no step 1 dB down, as under a driver that turns M3 on, gets a limiter with its 1 dB point at the top of the sweep, and the bench still prints the model's figures.
     - Our row model_tx_insertion_loss at every corner, and the fault tx_shunt_gate_polarity_model, which must fail it (20.69 dB at tt in the model bench on a patched copy of commit 5f3248b, extracted core). ``tests/test_model.py`` holds the limiter of a sweep with no compression to known values.
   * - 6
     - The model solved its network at a FREQ_HZ parameter fixed at 2.44 GHz. Against the transistors at 2.402 and 2.48 GHz its antenna match was off by up to 0.64 dB, with no warning, and a BLE radio hops channels during a run.
     - low
     - The carrier is an input that the radio sets, and the model solves again at every change. A carrier that is not positive stops the run, and one more than 2 % from 2.44 GHz gives a warning.
     - ``tests/test_model_sv.py``, which compares the model with its Python twin at 2.402, 2.44 and 2.48 GHz with the carrier changed during a run, and the logic bench, whose radio stand-in hops channels.

Settling, records and tones
---------------------------

A later reading of the landed design measured three figures that were held less tightly than they claimed: the settling of the floating nodes, transient records that end early, and harmonics at a time step that had not converged. These are its findings with their repairs. The first of them changed the architecture: the deep n-wells are tied to VDD and no longer float behind Rw.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The arms bench took each time constant as DC resistance times the capacitance at 2.44 GHz, where the deep n-well floats. Over a mode change the deep n-well (Rw Cw 12.6 ns at tt) forms a second pole with the body through the p-well junction. A 1 uA step into M1's body at tt reached 1 % only in 66 ns, and the bodies' tails read 24.9 ns at ss_hot against the 15 ns bound.
     - medium
     - The arms bench reads every body from a 1 uA step in both modes and every gate from the driver's edge with its whole line, and takes the tail from 1 % to 0.1 % of the step. Shorter resistors (21.0 ns) and a capacitor from each deep n-well to VSS (17.6 ns) missed, so each deep n-well is a pin that the top level ties to VDD, Rg and Rb were sized again (14.64 ns at ss_hot, w R C 103.3 at ff_cold), and L1 and L2 went to 12 nH. The design failure notes give the three attempts. A tied deep n-well has no time constant of its own left to print, so the bench prints M1's two junction capacitances at bias beside the tails.
     - Our row arm_time_constant at every corner, on the tails, and arm_resistor_factor. ``tests/test_arms.py`` (tails of one and two poles, both edges, factor of 2, refusals, records cut short). The fault finger_pitch_wide, which reads 17.0 ns at ss_hot and must fail arm_time_constant.
   * - 2
     - ``python3 -m jalousie_meas top`` on a top.txt cut at a line boundary at 800 ns printed a TX loss of 40.8 dB and a settling of 25 ns with exit 0, and 25 ns passes its row. Cut at 1145 ns it printed 275 ns. Only a cut inside a line was caught.
     - high
     - One reader takes the stop time from the deck that ran (run.sp in the bench's folder, or the deck a command bench wrote), and top, p1db, bbm, idd and the model's compression transient refuse a record that ends before it or lacks an event they measure: both mode edges on the ramps of the deck's mode source, the gates crossing after each edge, every power step.
     - ``tests/test_decks.py``, and in ``tests/test_switching.py``, ``test_compression.py``, ``test_overlap.py``, ``test_supply.py``, ``test_model.py`` and ``test_cli.py`` a whole record that passes and the same record cut on a line before its stop time and before an event, which must fail. The arms bench's step records are held to their deck's stop time in ``tests/test_arms.py``.
   * - 3
     - At 64 steps a period the stress bench read H3 1.4 dB low at ff_hot and the body forward bias 10 mV low at ss_cold with ANT open, against 320 steps, and the failure note that claimed 0.05 dB from 64 to 128 steps did not match the runs.
     - medium
     - The cause was ngspice's default reltol of 1e-3, under which the forward bias and H3 moved with every halving down to 512 steps. The stress decks set reltol to 1e-5 and the tones take 128 steps a period (the sweep 64). Halving the step then moves the forward bias and every device figure by at most 0.44 mV and H3 by at most 0.08 dB at any corner, and a tenfold tighter reltol moves H3 by 0.2 dB more, so the harmonics stay in CI. The p1db deck and the model's compression transient had the same fault (0.04 to 0.06 dB of P1dB a halving) and now set reltol to 1e-4, which holds P1dB to 0.02 dB at 16 ps.
     - The stress bench at every corner, with its stretch rows, and the failure notes on the harmonics and on the compression point, which give the runs. ``tests/test_stress.py`` for the step floor.
   * - 4
     - The merge dropped the whole of Magic's capacitor on each body to deep n-well pair and each deep n-well to VSS pair, but only 0.12 fF/um2 of each is junction (42.47 of 45.86 fF on M1's body pair), so 21 fF of wiring was lost over the eight pairs.
     - low
     - The merge takes out only 0.12 fF/um2 at the drawn areas of ``circuits/wells.spice`` and keeps the rest, and its own check holds each part taken out to that product within a part in 10^9.
     - ``tests/test_merge_fingers.py`` with a hand-written case, and the merge's check in every ``make layout``.
   * - 5
     - The stress bench printed the well junctions' peak voltages as magnitudes, so a junction driven forward at the trough of the swing read as a large reverse peak.
     - medium
     - Each junction is printed as its least reverse bias over the window, deep n-well minus body (pw_dnw_reverse_min_v) and deep n-well minus VSS (dnw_sub_reverse_min_v), negative where it goes forward, for every device in both cases, with the lowest of all beside them. With the deep n-wells tied to VDD no junction goes forward at +3 dBm at any corner.
     - ``tests/test_stress.py``, with a junction that goes forward at the trough and must read negative, a swapped sign, and the worst taken in both orders. The stress bench at every corner and the datasheet's stress table.
   * - 6
     - The model's limiter was fitted with the gates on sources standing in for the gate driver, so that the driver fault would not stop the bench.
     - low
     - The limiter is fitted through the driver in TX mode. A sweep with no step 1 dB down gets a limiter with its 1 dB point at the top of the sweep, and the bench still prints the model's figures.
     - Our row model_tx_insertion_loss and the fault tx_shunt_gate_polarity_model, which reads 20.69 dB at tt on a patched copy. ``tests/test_model.py``.
   * - 7
     - An empty PDK_ROOT gave "No rule to make target .../models_diodes.spice", ``make top`` ran two silent minutes, the Python packages were not pinned, and the arm schematic's junction perimeters left out the gate edge, though the kit's nfet_01v8 cards set permod = 1.
     - low
     - The Makefile says which PDK file is missing, ``make top`` says what it runs and for how long, requirements.txt pins the versions that CI installs, and pd and ps include the gate edge, as Magic's do.
     - Run by hand: ``make models`` with PDK_ROOT empty and wrong, and ``signoff run signoff/core.toml --only drc,lvs`` after the perimeter change (LVS matches). CI installs the pinned packages.
   * - 8
     - Undecoupled supply inductance on VDD resonates with jalousie's deep n-wells near the band, failing TX loss, RX loss and antenna match.
     - medium
     - The ports tables require VDD decoupled to VSS at the macro.
     - None: every bench's VDD is ideal.

The stacked variant
-------------------

jalousie_hp was planned against the reviews of power handling and of its own plan. These are the findings that bore on it, each with what covers it now on the variant's extraction.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A stress row on the off arms could never fail at a matched antenna: at +15 dBm a matched node holds 1.78 V, under 1.95 V even if a stack collapsed onto one member.
     - high
     - jalousie_hp's stress bench also drives the open antenna (the PA's whole EMF), reports every stack member on its own, and rows hold the off members to 1.95 V with ANT matched and with ANT open, and their bodies to 0.3 V forward with ANT matched.
     - The stress bench of ``signoff/jalousie_hp.toml`` at every corner, with its rows hp_off_peak_matched, hp_off_peak_open and hp_body_forward_matched.
   * - 2
     - The p1db bench stepped only to +18 dBm and the model's fit to +20 dBm, a sweep that never compressed was an error, and the probes named the single arms' gates and pins, so an hp P1dB row could never pass.
     - high
     - The p1db deck's top follows its stop time, a parameter that the variant's deck sets, and the model's sweep rises until it runs 2 dB past P1dB, up to a ceiling that the variant gives. Probes follow the variant's top level and netlist. jalousie_hp does not compress before ngspice stops near +24 dBm, so its sweeps end at +22 dBm and a sweep that never falls 1 dB gives its top as a bound with p1db_within_sweep = 0 (design failure note "The compression point of the stack lies past the simulation"). The 2 dB past P1dB is not shown on jalousie_hp and stands in signoff/pending.
     - p1db and model benches of ``signoff/jalousie_hp.toml`` at every corner, our row hp_p1db, ``tests/test_compression.py``, ``tests/test_model.py`` and ``tests/test_variant.py``.
   * - 3
     - With N = 2 at +15 dBm each member holds about 0.92 V and its body goes about 0.52 V forward, past the 0.3 V where the kit's models hold, so the part would be rated near +10.5 dBm.
     - high
     - jalousie_hp is rated by the models' range at +15 dBm, and N follows: four members each twice as wide as jalousie's arm, each deep n-well floating on its own Rw, MIM capacitors across the upper members and from each upper body to its drain to even the stack (design failure note "The stack's top member took the swing").
     - Our rows hp_body_forward_matched, hp_off_peak_matched and hp_off_peak_open at every corner, and rated_dbm, the highest PA power within every limit, which the datasheet gives for both variants.
   * - 4
     - A stack puts many times one arm's gate capacitance on one driver output, and the shared driver's outputs add 1.4 to 2.7 kohm to the gate line, so the stack's gates would settle late.
     - medium
     - The driver's output stages take multipliers (series and shunt), eight on jalousie_hp, and every gate's settling is measured from the driver's edge with the whole line.
     - The arms bench of ``signoff/jalousie_hp.toml`` at every corner (the gate tails are printed member by member), and our row arm_time_constant, which jalousie_hp misses on its off inner bodies, not on its gates (signoff/pending).
   * - 5
     - At +15 dBm with ANT open the on arm M1's body swings about 3.5 V, so with its deep n-well tied to VDD the p-well junction goes forward at each peak, and a floating well's junction to the substrate can go forward at each trough.
     - medium
     - M1's deep n-well floats on its own Rw in jalousie_hp, so it follows the body, and rows hold every p-well and deep n-well junction of every device to at least 0 V of reverse bias. The on gate, which sits at the supply, stays a printed stretch row.
     - Our rows hp_pwell_junction and hp_dnwell_junction at every corner, both cases, and the stretch row stress_on_gate_peak.
   * - 6
     - With two variants and merged fingers CI might pass its 30 minutes.
     - medium
     - The p1db sweep of jalousie_hp ends at +22 dBm, the stress decks keep 128 steps a period for the tones and 64 for the sweep, and the README gives the wall and CPU times of the whole run.
     - The README's CI times, measured on a clean clone.
