jalousie datasheet
==================

jalousie is a single-pole double-throw transmit/receive switch for a 2.4 GHz BLE radio in sky130. It lets the PA (up to +3 dBm) and the LNA share one antenna. Four nfet_01v8 arms switch the RF. Each device sits in its own isolated p-well inside its own deep n-well. Its gate and body are tied off through res_high_po resistors, so they float at RF, and its deep n-well is tied to VDD. A CMOS gate driver sets the four gates from two enables, two off-chip inductors (L1 and L2) resonate the off shunt arms, and a SystemVerilog sequencer changes mode break-before-make from a 32 MHz clock.

.. code-block:: text

     TX o---+---[ M1 TX series ]---+---o ANT ---+---[ M2 RX series ]---+---o RX
            |                          |                                |
      L1 || M3 TX shunt             Rbleed                    M4 RX shunt || L2
            |                          |                                |
           VSS                        VSS                              VSS

     clk, rst_n, mode, gap_in, gap_load --> jalousie_seq --> en_tx, en_rx, ready
     en_tx, en_rx --> gate driver --> M1 (en_tx), M3 (not en_tx), M2 (en_rx), M4 (not en_rx)

M1 to M4 and Rbleed are the drawn core. L1 and L2 are off-chip.

Variants
--------

jalousie_hp is the same switch for a PA of up to +15 dBm. The two arms that are off in TX mode, M2 (RX series) and M3 (TX shunt), are each a stack of four devices, M2A to M2D from ANT and M3A to M3D from TX, so the PA's swing divides over four devices. The deep n-wells of M1 and of every stack member float behind resistors of their own from VDD, and the tanks are L1 10 nH and L2 8 nH. Ports, modes and the sequencer are those of jalousie. The table gives the figures that decide between the two. A figure that moves with the corner is the worst of the five, with the corner that gave it.

.. include:: datasheet/variants.rst

Ports
-----

============  =========  ===========================================================
Port          Direction  Description
============  =========  ===========================================================
TX            RF         From the PA, 50 ohm, DC at 0 V through L1
ANT           RF         To the antenna, 50 ohm, DC at 0 V through the bleed resistor
RX            RF         To the LNA, 50 ohm, DC at 0 V through L2
VDD           supply     1.62 to 1.98 V, gate driver and deep n-wells. On jalousie
                         VDD carries RF from the deep n-wells and must be decoupled
                         to VSS at the macro
VSS           ground     RF and driver ground, the only substrate tap
clk           in         32 MHz from the radio
rst_n         in         Asynchronous assertion, synchronous release
mode          in         1 selects TX, 0 selects RX, asynchronous
gap_in[3:0]   in         Gap in clock periods, loaded with gap_load (reset value 4)
gap_load      in         Loads gap_in on a rising clock edge
ready         out        Low within four clock periods of a mode edge, high with the new arm
============  =========  ===========================================================

Operating modes
---------------

=====  ======  ======  ==========  ==========  ==========  ==========  =====================
Mode   en_tx   en_rx   M1 TX ser.  M2 RX ser.  M3 TX sh.   M4 RX sh.   Path
=====  ======  ======  ==========  ==========  ==========  ==========  =====================
TX     1       0       on          off         off         on          TX to ANT, RX shorted
RX     0       1       off         on          on          off         ANT to RX, TX shorted
Gap    0       0       off         off         on          on          none, both ports shorted
=====  ======  ======  ==========  ==========  ==========  ==========  =====================

In TX mode L1 resonates the off capacitance of M3 and the TX node, so the TX shunt looks open, and M4 shorts the RX node. RX mode is the mirror image. After reset the sequencer applies the synchronised mode as if it were a change, so the switch starts in the gap state and then selects the mode on the mode pin.

Mode change and handshake
-------------------------

The radio writes mode at any time. The sequencer synchronises it, waits until the synchronised value has held for two cycles (so a glitch never drops the active arm), then drops the active enable and ready together, waits the programmed gap with both series arms off, and raises the new enable and ready. A gap below 2 is taken as 2. A mode write during the gap restarts the wait toward the latest mode.

.. code-block:: text

    clk     _-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_-_
    mode    ___----------------------------------------
    en_rx   --------_______________________________   (RX arm released)
    en_tx   ________________________---------------   (TX arm enabled)
    ready   --------________________---------------
               |<-- up to 4 -->|<-- gap, 4 -->|
                    periods        periods

The radio ignores ready for five clock periods after it writes mode and then waits until ready is high. ready high then always belongs to the mode last written, even when the radio reverses mode during the gap. With the default gap the new path is within 0.1 dB of its final loss about 290 ns after the mode edge (top bench, tt), of which 250 ns are the synchroniser, the glitch filter and the gap.

The top bench also gives the switching time as switch datasheets give it, for both mode changes. It runs from 50 % of the mode edge until the path that turns on holds 90 % of its final RF amplitude, and until the path that turns off has fallen to 10 % of its amplitude before the edge. A path's amplitude is its own source's tone at the node it feeds, the PA tone at ANT for TX and the antenna tone at RX for RX. The other tone reaches both nodes too, so the amplitude comes from 25 ns windows that hold whole cycles of both tones (61 and 60), slid in 0.5 ns steps. Such a window averages the amplitude over its length, so an abrupt step reads up to 10 ns late. At tt (top bench of the clean-clone CI run of commit cbab39f, extracted core and driver) RX falls to 10 % 127 ns after the edge to TX and TX 139 ns after the edge to RX, and TX reaches 90 % after 254 ns and RX after 266 ns. The electrical table gives the worse edge of each at every corner.

Electrical characteristics
--------------------------

Min, Typ and Max are taken over the five locked corners: tt (1.8 V, 27 C), ss at 1.62 V with high resistors and capacitors at 85 C and -40 C, and ff at 1.98 V with low resistors and capacitors at 85 C and -40 C. Typ is tt. The From column says what was simulated. An "extracted core" figure comes from the capacitance extraction of the drawn core with its identical fingers merged, the drawn path resistances, the kit's well junctions at the drawn areas and Magic's extraction of the drawn gate driver, while the well diodes and the kit's buffer cell that stands for the sequencer's outputs stay schematic, because they are not drawn blocks. signoff still calls such a row "on the schematic" for that reason. "model" is the real-number model at each corner's characterised parameters, "drawn layout" is the core's boundary in the GDS that the core run checked, and "routed layout" is the sequencer after the stock OpenROAD flow. The Bench column names the bench of the runs below. The crossings between the locked corners were run once by hand, and doc/corners.rst lists them.

Each variant's columns come from its own runs, the whole switch and the drawn core, and a blank cell is a figure that the variant does not have. The lines marked "rated PA power" are at +3 dBm on jalousie and +15 dBm on jalousie_hp, and so is the top bench's PA tone. A figure written "> +22.0" is a lower bound. jalousie_hp's gain has not fallen 1 dB at +22 dBm, where its p1db sweep stops because ngspice stops near +24 dBm once the stacked core's wells go forward, so its P1dB is only known to lie above the top of the sweep. P0.1dB comes from the same sweep, the input power at which the gain has fallen 0.1 dB below that of the first step at -10 dBm, and it is a bound in the same way where the sweep ends first. The return loss lines give the worst |S11| of each port across the band, so they read negative.

The figures come from these runs:

.. include:: datasheet/run.rst

.. include:: datasheet/electrical.rst

Curves
------

The curves are drawn by ``make datasheet`` (``scripts/datasheet.py``) from the same runs, and each names its runs at the bottom.

.. image:: datasheet/sparams.png

Loss, isolation and antenna match across the band in each mode, at every corner. The worst corner for loss and match is ss_hot, where the slow devices at 85 C with 1.62 V of gate drive have the highest on-resistance.

.. image:: datasheet/compression.png

Gain of the TX path against the available PA power, stepped in a transient (p1db bench), with the model's limiter at the same corner. Compression sets in well above the PA's +3 dBm. The fast corners compress first, at +14.3 dBm (ff_cold) and +14.5 dBm (ff_hot), 8 dB above the +6 dBm limit. The right panel is jalousie_hp, whose gain stays within 1 dB of its small-signal value up to +22 dBm, the top of its sweep.

.. image:: datasheet/sparams_hp.png

The same for jalousie_hp.

.. image:: datasheet/switching.png

The whole circuit with its sequencer in d_cosim on transistors (top bench at tt, extracted core) against the sequencer RTL driving the model, through the same mode changes. During the gap both series arms are off, and the loss of both paths rises above 35 dB.

.. image:: datasheet/switching_hp.png

The same for jalousie_hp, whose top bench drives TX at its rated +15 dBm.

The PA stays on through both mode changes of the top bench, whose record also holds M1's pins and body, TX and RX. M1 is the device that turns off while the PA drives TX, and the stacks see the swing of TX and ANT. The table gives the peaks from the first mode edge to the end of the run, worst over the five corners, from the top bench of the clean-clone CI runs of commits e3e8568 and 89029cc, which read the same (extracted core; ``python3 -m jalousie_meas mode_stress``, printed after the top bench's figures).

================================================  ==================  ==================
Peak through the mode changes, PA on              jalousie, +3 dBm    jalousie_hp, +15 dBm
================================================  ==================  ==================
M1 drain to source                                0.15 V (ss_hot)     0.69 V (ss_hot)
M1 body forward bias                              0.17 V (ss_cold)    0.33 V (ss_hot)
TX to VSS, across M3                              0.49 V (ss_hot)     1.80 V (ss_hot)
ANT to RX, across M2                              0.46 V (ff_cold)    1.71 V (ff_cold)
================================================  ==================  ==================

jalousie's PA may keep transmitting through a mode change: every device stays well inside the range of the kit's models. On jalousie_hp M1's body goes 0.33 V forward at ss_hot and 0.31 V at ss_cold (0.29 V at tt) while M1 turns off, past the 0.3 V where the models hold, so its PA must not transmit at its full +15 dBm through a mode change. It should be idle or backed off while ready is low. How far it must back off was not simulated. The stacks peak about 2 % above their steady TX-mode swing with ANT matched (1.77 V across M3 and 1.68 V across M2 in the stress bench, worst corner), which each shares among four members.

.. image:: jalousie_core.png

The drawn core of jalousie (``make picture``). The electrical table gives its outline, and doc/layout.rst describes it.

.. image:: jalousie_hp_core.png

The drawn core of jalousie_hp, described at the end of doc/layout.rst.

Harmonics and device stress
---------------------------

The stress bench drives TX with a constant 2.44 GHz tone at the rated +3 dBm of available power, in TX mode, for 100 ns, long enough for every floating gate and body to settle, once with ANT matched and once with ANT open. An open antenna puts the PA's whole EMF (0.89 V peak) on the TX node, the worst standing wave that the switch can see. The bench reads the harmonics at ANT from the matched run, and the peak voltages of every device from the last 40 periods of both runs. A third run steps the tone in 1 dB steps from -3 to +9 dBm with ANT matched and finds the PA power at which the first body reaches 0.3 V of forward bias. The same sweep gives the highest PA power at which every off device keeps its Vds, Vgs and Vgd within 1.95 V and its body within 0.3 V of forward bias, with no well junction forward, which the electrical table gives as the highest PA power inside the models' range. The two tone runs take 128 time steps a period and the sweep 64, and all three set ngspice's reltol to 1e-5 in place of its default 1e-3, at which the forward bias and H3 drifted with the time step (design failure note "Harmonics moved with the time step").

The kit's nfet_01v8 models hold for Vds and Vgs from 0 to 1.95 V and Vbs from +0.3 to -1.95 V (SkyWater SKY130 PDK documentation, device details, "Operating Voltages where SPICE models are valid"). A figure beyond that range is an extrapolation of the models, not a prediction. Our stretch rows hold the body forward bias to 0.3 V, the on arm's gate to drain, source or body to 1.98 V and H2 and H3 at ANT to -41.2 dBm, the radiated limit in the restricted bands around 4.9 and 7.3 GHz taken at ANT with a 0 dBi antenna and no board filter. They are printed and gate nothing.

Each variant's table gives each device's worst figure over the five corners, in volts, with the corner that gave it. It comes from the stress bench of the run that the electrical table names, and so do the figures in the text of this section. The peaks are the largest voltage between two terminals. The two junction columns give the least reverse bias over the last 40 periods, of the deep n-well above the body for the p-well junction, and of the deep n-well above VSS for the deep n-well junction. A junction driven forward at the trough of the swing reads negative.

.. include:: datasheet/stress.rst

jalousie_hp's stress bench runs in the same way at its rated +15 dBm, and its sweep steps from +9 to +21 dBm. Its table lists the members of each stack from the one at the RF node to the one at the far end. The last table gives each member's share of the sum of its stack's Vds peaks with ANT matched, 25 % for an even division.

With ANT matched the off arms M2 and M3 carry about 0.45 V from drain to source and their bodies swing up to about 0.27 V forward. With ANT open the off arms see the whole EMF and their bodies pass 0.3 V, so the open-antenna figures of M2 and M3 lie outside the models' range. The gate of the on arm M1 sits at the supply, so at the ff corners (1.98 V) its gate to body voltage passes the 1.98 V of the stretch row, by 0.06 V with ANT matched and by 0.12 V with ANT open. With ANT matched a body first passes 0.3 V at +4.0 dBm (ss_cold) to +4.4 dBm (ff_hot) of PA power. Above that the compression point and the harmonics are extrapolations too. The deep n-wells sit at VDD, so no well junction of any device goes forward at any corner. The least reverse bias is M1's p-well junction with ANT open, 0.93 V at ss_cold.

External parts
--------------

L1 and L2 are lumped inductors outside the core, from TX and from RX to VSS. They hold the TX and RX nodes at 0 V and resonate the off shunt arm of their side. Every bench and the model take them as 12 nH with a Q of 15 at 2.44 GHz, a series resistance of w L / 15. We swept both together from 1 to 100 nH in the model's equations at each corner's parameters, because the model's L1 and L2 are the same lumped parts with the same loss as in the benches. A sweep of the extracted sp_tx and sp_rx decks at tt, made when the deep n-wells were tied to VDD (doc/design_failures.rst, section "Bodies settled on two poles"), gave a TX loss of 0.3405 dB at 12 nH and 0.3421 dB at 15 nH, against which the last row below can be checked. jalousie_hp takes L1 10 nH and L2 8 nH. Its sweep scales both together, so L2 stays at 0.8 L1, and the table gives the ranges of both parts. The rest of this section is about jalousie.

.. include:: datasheet/inductors.rst

.. image:: datasheet/inductors.png

The rows themselves leave a wide range, because the tank mainly has to keep the off shunt arm from loading its node. Below about 3 nH the tank loads the port so heavily that the antenna match fails. With more L than resonates the node, the node is left capacitive, which costs match but little loss, and the match is best near 8 nH. 12 nH sits on the flat bottom of the loss curve, so a part of 5 % tolerance moves the loss by less than 0.01 dB.

A part's self-resonance makes it look larger near the band, by 1 / (1 - (f / SRF)^2). The lowest self-resonant frequency in the table keeps a part at +5 % and 2.48 GHz inside the swept range that holds every row. The sweep keeps Q at 15 throughout, while a real part loses Q near its self-resonance, which was not simulated, so a part that resonates well above the band (5 GHz or more) is the safe choice.

Noise figure added in receive
-----------------------------

Our receiver needs a 6 dB noise figure, and the switch's loss comes straight off that budget. A passive network at a physical temperature T, driven from 50 ohm, adds a noise temperature of (1/Ga - 1) T, where Ga is its available gain, so its noise figure is 1 + (1/Ga - 1) T / 290 K. Ga comes from the sp_rx S-parameters at 2.44 GHz (ANT to RX with TX terminated, ``Ga = |S21|^2 / (1 - |S22|^2)``). The figure is computed from the loss, not from a noise simulation.

.. include:: datasheet/noise.rst

The real-number model
---------------------

``model/jalousie_model.sv`` stands for the whole switch in the radio's top-level simulation. It runs in Icarus and in Verilator. Every RF signal is the complex envelope, in volts peak, of a 50 ohm wave at the carrier: ``tx`` and ``ant_in`` are the waves that the PA and the antenna send into the switch, and ``ant`` and ``rx`` are the waves that it sends out. Each is a pair of reals (I and Q), so waves from the two sources add with their phases.

==================  ==========  ===================================================
Port                Direction   Description
==================  ==========  ===================================================
en_tx, en_rx        in          The sequencer's enables, an unknown counts as low
tx_i, tx_q          in, real    Wave from the PA into TX
ant_in_i, ant_in_q  in, real    Wave from the antenna into ANT
ant_i, ant_q        out, real   Wave out of ANT toward the antenna
rx_i, rx_q          out, real   Wave out of RX into the LNA
carrier_hz          in, real    Carrier in Hz, set by the radio, warned beyond 2 % of 2.44 GHz
STEP_NS             parameter   Time step while the arms move, 1 ns by default
==================  ==========  ===================================================

Equations
~~~~~~~~~

With every arm off, each of the core's five RF pins (TX, ANT, RX and the two shunt returns) has an admittance G + jwC to VSS, and each arm a branch G_off + jwC_off between its drain and source. An arm that is on has the branch G_on + jwC_on (G_on is 1/Ron) and adds G + jwC at its drain and at its source, which is where the real part of its floating gate, body and well loads enters. The drawn path resistances join the TX, ANT and RX pins to the ports and the shunt returns to VSS. L1 and L2 are a lumped L with the series resistance w0 L / Q. With 50 ohm at each port, the model solves the nodal equations Y V = I for a 1 V wave into TX and one into ANT. For a wave into port k, S_jk = V_j at every other port and S_kk = V_k - 1. The outputs are then

.. code-block:: text

    ant = k(|tx|) S_ant,tx tx + S_ant,ant ant_in
    rx  = k(|tx|) S_rx,tx tx  + S_rx,ant ant_in
    k(a) = (1 + (a / a_sat)^(2p))^(-1/(2p))

where k is the Rapp limiter on the PA's wave.

After an enable edge each arm's gate g moves toward its target T with the gate time constant, dg/dt = (T - g) / tau_gate, and its drive d follows the gate with the body time constant, dd/dt = (g - d) / tau_body. Both time constants are those of the state the arm moves to. The target of each arm in each state of the enables is the level that the gate driver makes on its gate, over VDD, so it is 1 or 0 within a few microvolts in a sound driver, and a driver slip moves it. The arm's admittance lies between its off and on values by the conduction share at drive d, f_G(d) for the conductances and f_C(d) for the capacitances, taken from the characterised points at 0, 0.1, ... 1 of VDD on the gates. The model solves the equations at the carrier that the radio sets, again at every step while an arm moves and whenever the carrier changes, and holds them once the arms have settled, so a settled model costs nothing but the output arithmetic.

Parameters
~~~~~~~~~~

The parameters of one corner are a task ``load_parameters`` in ``jalousie_model_params.svh``, which the model includes from the include path. The model bench writes one at every corner (``python3 -m jalousie_meas model``, run by signoff as the command bench ``model``) from simulations at that corner:

* The core's five-port admittance at 2.44 GHz from an .sp analysis of the extracted core with its well diodes, its gates on sources, in 15 states: all off, each arm alone on, and all gates together at 0.1 to 0.9 of VDD. An arm alone on changes almost only its own 2x2 block of the admittance, so the states give each arm's branch, its pin changes and its conduction share. The couplings between pins with no arm between them are well under 0.01 fF at tt and go into the pin shunts.
* The gate and body time constants of each arm, on and off, from the step decks of the arms bench: the tail of each body's response to a 1 uA step in each mode, and of each gate's response to the driver's edge as its arm turns on and off.
* The four gate levels that the gate driver makes in each state of the enables (TX, RX, both low and both high), from an operating point of the whole switch through its driver, over VDD, as the arms' targets.
* a_sat and p from a transient of the whole switch in TX mode with the PA stepped through -10, +5, +9, +12, +14, +16, +18 and +20 dBm, fitted in dB. This run goes through the gate driver with the enables in TX mode. When no step is 1 dB below the small-signal gain, the sweep shows no compression, and the limiter gets p = 20 and its 1 dB point at the top of the sweep (+20 dBm), so the model stays linear through the sweep. The switch itself compresses 1 dB between +14.3 and +16.2 dBm over the five corners (electrical table), well inside the sweep.
* L1, L2, their Q and the drawn path resistances from the netlists (circuits/jalousie.spice and circuits/core_wiring.spice).

The same bench then runs the model on a small 2.44 GHz wave in TX mode and compares its loss with an .sp analysis of the whole switch on transistors, with the gate driver, at the same corner. None of the parameters comes from that comparison. Our row model_tx_insertion_loss holds the model's own TX loss to the specification's 2.0 dB at every corner, so a driver that turns the wrong arm on fails the model as it fails the transistors. ``model/typical/jalousie_model_params.svh`` is the file of the tt corner, made by ``make model-params``, and the logic bench uses it.

.. include:: datasheet/model.rst

The model's P1dB differs from the transistors' by a few tenths of a dB, because a Rapp limiter has one shape parameter and the fit weighs the whole sweep. It compresses a little early, by 0.005 to 0.02 dB more than the transistors at +3 dBm over the five corners.

jalousie_hp's model bench raises its sweep to +22 dBm, the ceiling that its configuration sets, without the gain falling 1 dB. Its limiter therefore gets p = 20 with its 1 dB point at +22 dBm, and the table marks the bench's sweep as a bound.

Using the model
~~~~~~~~~~~~~~~

Put the corner's parameter folder on the include path, for example ``model/typical`` or the model bench's folder of another corner:

.. code-block:: systemverilog

    // iverilog -g2012 -I model/typical model/jalousie_model.sv radio_top_tb.sv ...
    jalousie_model switch_model (
      .en_tx    (seq_en_tx),     .en_rx    (seq_en_rx),
      .carrier_hz (channel_hz),
      .tx_i     (pa_i),          .tx_q     (pa_q),
      .ant_in_i (antenna_i),     .ant_in_q (antenna_q),
      .ant_i    (to_antenna_i),  .ant_q    (to_antenna_q),
      .rx_i     (to_lna_i),      .rx_q     (to_lna_q)
    );

The radio drives ``carrier_hz`` with the frequency of its channel, for example 2.402e9 + k x 2e6 for BLE RF channel k (0 to 39), and the model solves its network again at every change, so it can hop channels during a run. The carrier must be set at time 0, before any delay, and stay positive, because an undriven real reads 0, and the model stops with a fatal error on a carrier that is not positive. A carrier more than 2 % from the 2.44 GHz of the characterisation gives a warning each time it is set.

A PA at +3 dBm of available power sends a wave of sqrt(2 x 50 ohm x 2 mW) = 0.447 V peak. The delivered power at ANT is then (ant_i^2 + ant_q^2) / (2 x 50 ohm). ``tb/jalousie_switch_paths.sv`` holds two copies of the model under the same enables, one fed by the PA and one by the antenna, so that the logic bench reads the PA's leak into RX apart from the antenna's signal.

Sequencer
---------

``rtl/jalousie_seq.sv`` is checked by three benches: its own self-checking RTL bench in Icarus (seq_rtl), the Icarus reset test that fails on any unknown output (logic_reset), and the logic bench, which runs it around two copies of the model. In the logic bench a seeded radio stand-in writes every gap from 0 to 15 and then random gaps, writes mode at random times off the clock edges, reverses mode during the gap in about half the rounds, and follows the handshake. It checks that en_tx and en_rx are never high together, that the PA's wave never reaches RX less than 25 dB down, that both enables stay low for the gap before an arm is enabled, that ready falls within four clock periods of every mode write, that ready rises for the mode last written, and that the loss of that mode is within 0.1 dB of its final value 500 ns after every write at the default gap. The flow's settings and its timing are in doc/flow.rst.

Intermodulation
---------------

The iip3 bench drives TX with two tones of equal available power at 2.435 and 2.445 GHz, in TX mode with ANT and RX into 50 ohm, and reads the tones and the third-order products at 2.425 and 2.455 GHz at ANT. All four are whole multiples of 5 MHz, so one 200 ns window after 100 ns of settling holds whole cycles of each, and a second window 50 ns earlier must agree within 0.1 dB. Each product is taken against the tone beside it, IIP3 = P_in + (P_tone - P_IM3) / 2 with P_in the available power of one tone, and the bench prints the lowest over the two products and its input levels. It also prints the IM3 slope fitted over the levels, so a run off the 3:1 slope shows. The bench runs at tt only, as switch datasheets give IIP3, and the p1db bench and the stress bench's harmonics cover the corners. It sets reltol to 1e-5 and takes 64 steps a period of 2.44 GHz. Run once at tt with ``--steps-per-period 128``, jalousie's IIP3 moved by 0.014 dB.

At low levels the kit's device models put IM3 near -98 dBm at ANT (-95 dBm on jalousie_hp) whatever the input (design failure note "IM3 floor of the device models"). The bench therefore also runs one level well below the others and requires every measured product to stand at least 20 dB above the product there, which keeps the floor's share of the intercept within about 0.4 dB. jalousie runs at 0, +2 and +4 dBm a tone with the floor at -12 dBm, and jalousie_hp at +8, +11 and +14 dBm with the floor at -8 dBm. jalousie's products clear the floor only from 0 dBm, and there they already rise faster than 3:1 (a slope of 5.4 from 0 to +4 dBm), so its IIP3 depends on the level, 37.5, 36.5 and 32.8 dBm at the three levels, and the record gives the lowest. jalousie_hp stays on the 3:1 slope (2.96), with 47.6 to 47.9 dBm at its three levels. These figures come from the run of the record below, whose bench folders (build/iip3) keep every level's figures.

``make iip3`` runs the bench of both variants at tt on the extracted core and writes the record below with the commit and the commands that made it. A run that fails is recorded as failed, with its last error line, and the target then fails. The electrical table takes its IIP3 from this record. No row uses the bench, so a whole ``signoff run`` skips it and only ``make iip3`` runs it.

.. include:: datasheet/iip3.rst

S-parameter files
-----------------

``make touchstone`` writes a three-port Touchstone file for every corner and mode of both variants into build/touchstone, from the sp_tx and sp_rx benches of the same whole runs as ``make datasheet`` (build/signoff/jalousie and build/signoff/jalousie-hp). The ports are TX 1, ANT 2 and RX 3, all 50 ohm, and the sweep is that of the benches, 2.402 to 2.480 GHz in 2 MHz steps. A file is named after its variant, mode and corner, for example jalousie_hp_tx_ss_hot.s3p, and its comment lines name the run. A corner or mode missing from a run, or a garbled record, fails the target before any file is written. The files are not committed.

Integration
-----------

The block to place is the analog macro, ``jalousie_macro`` or ``jalousie_hp_macro``: the drawn core with its gate driver 12 um above it, joined on metal. ``make layout`` writes its GDS into build/gds and its LEF abstract into build/lef, beside those of each core and each driver. The abstract's outline is the macro's boundary, every port is the metal under its label, and all other metal on li1 to met4 is obstruction. The GDS files and abstracts are built, not committed. The sequencer is a separate digital block, routed with the stock OpenROAD flow, whose en_tx and en_rx reach the macro through the buffer cells of the radio.

=================  =======  =========  ======================================================================
Macro pin          Layer    Direction  Use
=================  =======  =========  ======================================================================
tx, ant, rx        met4     inout      RF ports, through L1 and L2 to VSS off chip
tx_return          met4     inout      TX shunt arm's return, joined to VSS beside the macro
rx_return          met4     inout      RX shunt arm's return, joined to VSS beside the macro
en_tx, en_rx       met2     input      Enables from the sequencer's output cells
vdd, vss           met1     supply     VDD and VSS rails, VSS the only substrate tap
body_m*            met1     inout      Each arm's body, for the well diode model in simulation only, left open
dnw_m*             met1     inout      Each arm's deep n-well: tied to VDD, or on jalousie_hp left open where it floats
=================  =======  =========  ======================================================================

The macro's own configurations (signoff/macro.toml and signoff/macro_hp.toml) judge its DRC, LVS and abstract, and hold the TX loss through the whole extracted macro to the core's 2.0 dB at every corner. doc/layout.rst gives the outlines and the figures of their runs.

Not simulated
-------------

* No pads, ESD protection, bond wires, package or board. The 50 ohm ports sit on the core's RF pins through the drawn wiring.
* No noise from a transient, and no noise simulation at all. The noise figure above comes from the loss of a passive network.
* No parasitics of L1 and L2 other than their Q, and no self-resonance in the benches. The inductor table covers them through the model's sweep.
* Intermodulation only at tt, and only in TX mode with ANT matched. The harmonics come from the stress bench at each variant's rated power only, and the compression rows measure the fundamental.
* No layout of the sequencer's output cell, and the well diodes are the kit's cards sized from the drawn wells. The sequencer's routed netlist is timed but not simulated.
* Every bench takes VDD as an ideal source, which is a short at RF. jalousie's figures hold only with VDD decoupled to VSS at the macro, because each body's p-well junction couples its RF swing into its deep n-well, which is tied to VDD. Fed through a supply inductance with no decoupling, such as a routed supply or a bond wire and package, the deep n-wells resonate with it near the band, and the TX loss, RX loss and antenna match rows fail. jalousie_hp's deep n-wells float behind resistors of their own, which makes it less sensitive to the supply's impedance.
* No mismatch, which does not bear on these figures. The antenna is a 50 ohm port in every bench but the stress bench, which also leaves it open.
