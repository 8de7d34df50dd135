Design failures
===============

Each note gives a failure met while building jalousie, its cause and its fix.

Tank resistor did not evaluate
------------------------------

The first netlist of the top level stopped ngspice with ``Undefined parameter [pi]`` in the series resistor of L1 and L2. ngspice knows ``pi`` in a behavioural source but not in a subcircuit parameter expression. The resistors now use 6.2832 for 2 pi.

Ringing on the idle supply current
----------------------------------

The idd bench first gave 20 nA in RX mode against 1 nA in TX mode. The supply current in the RX window alternated by about 8 uA from one time point to the next, which is the undamped ringing that the trapezoidal rule can leave, so the average depended on where the window ended. The idd bench has no RF, so it now runs with Gear integration, and both modes read 1.07 nA at tt. The RF benches keep the trapezoidal rule, because Gear damps a 2.44 GHz tone and would read as loss.

Break-before-make bench missed the minimum gap
----------------------------------------------

The first bbm run wrote 1 into the gap register with a 25 ns gap_load pulse that fell between two rising clock edges, so the register kept its reset value of 4 and the enables were four periods apart. The overlap figure still read 0 ns and showed nothing wrong. The pulse now spans the clock edge at 218.75 ns, and the deck prints enable_gap_ns, which our row bbm_minimum_gap holds between 60 and 65 ns, so a bench that is not at the minimum gap fails.

Floating bodies held off by the well diodes
-------------------------------------------

In the first whole run the top bench took 2.6 times as long at ff_cold as at tt. With the internal nodes saved, the body of M1 fell to -0.37 V when M1 turned on and then held -0.32 V for the whole of the next RX phase, against an 18 kohm Rb to VSS and with no RF to pump it. The operating point of the same circuit has every body at 0 V, and one arm alone at ff_cold reproduced a body stuck at -84 mV after its gate edge, with 4.4 uA flowing in Rb and nowhere else. Taking the well diodes out, or setting their series resistance to zero, put the body back at 0 V.

The kit's pw2dn and ps2dn cards give ``rs = {900*1e-12}``, an ohm m2 figure, while ngspice takes the instance area in um2 and divides rs by it. Each junction then has about 3 picoohms in series, and the round-off current at the diode's internal node is large enough to hold a floating body at a false voltage after every gate edge. scripts/well_diodes.py now writes the two cards from the kit's file into build/models with ``rs = 900`` (ohm um2), which is 2.8 ohm for the M1 well, and circuits/wells.spice uses them. Every other parameter is the kit's.

Arm resistors short of 100/(w C) at the fast corners
----------------------------------------------------

The first cut sized Rw for 270 fF on the deep n-well of M1, a hand estimate of the pw2dn and ps2dn junctions. The arms bench measured 177 fF at tt and 136 fF at ff_cold, where res_high_po is also lowest, so w Rw C was only 72 there, and the off body of M1 read 99. Rw is now 1.5 times as long and Rb 1.1 times. The worst factor is 107 (deep n-well, ff_cold) and the longest time constant that break-before-make sees is 14.5 ns (body, ss_hot), both in the arms bench on the schematic. The first attempt at this measurement took the whole real part of the node admittance as the resistor, which at the gate is mostly the gate capacitance working into the channel and the 25 ohm port loads, and read a factor of 4. The bench now takes R from the DC input resistance of the node and C from its susceptance at 2.44 GHz.

Contact cuts lost to rounding in the first drawing
--------------------------------------------------

The first drawing of the core gave a TX path resistance of 0.39 ohm and an RX path of 3.7 ohm, for plates of the same build. The cut arrays were sized by comparing the room for them with the cut size in floating point, and a stripe whose room was exactly one cut wide (0.24 - 0.07 against 0.17 um) read as too narrow, so most source and drain stripes got no licon or mcon at all. The comparison now allows 1e-6 um, every stripe has its 14 licons and 13 mcons, and the paths read 0.12 to 0.29 ohm.

Resistor rows shortened for their heads
---------------------------------------

The first drawing shortened every resistor of several rows by 0.98 um for each extra row, so that its extra contact heads (about 685 ohm each in the kit's model) would leave the total at the schematic's value. LVS merges series resistors and compares their length within 1 %, and it failed on the shortened resistors (XM1/XRG at 15.84 um against 17.8 um, for example). The rows now add up to the schematic's length, and the heads are left to the extraction, where the arms rows measure them.

First DRC of the core
---------------------

The first complete drawing had 23 kinds of DRC fault. li1 covered the stripe licons on two sides only, where both decks want 0.08 um on two adjacent sides (li.5). The buses overlapped the arms' plates, so two via3 arrays overlapped and merged (via3.1, via3.2). The bleed resistor sat on a centre that was off the 5 nm grid, the via1 arrays under the 0.5 um met2 verticals were two cuts wide with 15 nm of met2 beside them, and the p-tap strip under the VSS rail held two rows of licons with 0.06 um of tap around them (licon.7). The stripes' li1 is now 0.25 um wide and 4.8 um long, each bus fills only the gap between two arms' plates, every coordinate is snapped to the grid, and the rail cuts are single rows. Both decks are clean and LVS matches.

Floating bodies too slow on the extraction
------------------------------------------

With the schematic's resistor lengths, the extracted arms read a body time constant of 17.2 ns at ss_hot (M3 and M4, on), above the 15 ns bound, and an on gate of 15.7 ns. The worst w R C at ff_cold was 137, well above 100. The extraction adds the wiring and Magic's well capacitance to every floating node and drops the kit's larger area capacitance of the p-well junction, and the resistors have the extra heads of their rows. The window between the two rows was still wide enough, so Rg and Rb are 0.8 times as long: the worst body reads 14.1 ns at ss_hot and the worst factor 112 at ff_cold.

Gate probes lost in the extracted core
--------------------------------------

The bbm bench stopped at tt on the first extracted run with ``no such vector gate_tx``. signoff renames ``xdut.xcore.xm1.gate`` to the extracted ``xdut.xcore.xm1_gate`` only where the deck places the extracted cell itself, and our deck places ``jalousie``, which holds the core. The deck now names the extracted nets, which are labelled on the layout, and reads enable_gap_ns = 62.5 and overlap_ns = 0 at tt.

A fired assertion hung ngspice
------------------------------

With ``--assert`` in the Verilator build, a planted bug that raised both enables printed the sequencer's assertion message in the bbm run and then left ngspice asleep until it was killed after 10 minutes, with ``$error`` and with ``$fatal`` alike. The stack showed Verilator's stop routine waiting on a mutex of its context, and ngspice's vlnggen shim creates that context in a ``std::unique_ptr`` that is freed as soon as setup returns. ``rtl/cosim_stop.h`` now replaces Verilator's stop and fatal handlers (through ``VL_USER_STOP_MAYBE`` and ``VL_USER_FATAL``) with ones that print the message and end the process with status 1, so the same bug now fails the bench in seconds (``ngspice: exit code 1``). Note that the generated model still reads whether assertions are on from the freed context. It read them as on in that run, but the proper fix is in the shim, which is ngspice's and is not changed here.

Tanks detuned by the extraction
-------------------------------

The first whole run on the extracted core read an antenna match of -19.1 dB in TX mode and -16.9 dB in RX mode at tt, against -26.0 and -23.2 dB on the schematic. The extraction adds about 90 fF of wiring to the TX and RX nodes, most of it between the drain and source wiring of M3 and M4, so 24 nH no longer resonated the off shunt arm at 2.44 GHz. A sweep of L1 and L2 from 8 to 30 nH on the extracted sp_tx and sp_rx decks at tt put the TX loss at its lowest near 15 nH (0.321 dB against 0.326 dB at 24 nH) and the RX loss within 0.002 dB of its lowest there, with the match at -22.6 and -19.4 dB. L1 and L2 are now 15 nH. Below 12 nH the match improves further but the loss rises, because the tank's parallel resistance falls with L.

Compression steps stopped the transient
---------------------------------------

The first compression deck of the model bench stepped the PA's envelope with a PWL source, like the p1db bench but in 75 ns steps. At tt it stopped at 150 ns with ``Timestep too small ... trouble with node "vdd#branch"``, exactly on a breakpoint of the PWL, with the 16 ps maximum step. A 10 ns ramp stopped at the same breakpoint, and a 10 ps maximum step got through in 2.2 minutes. The envelope is now a ``pwl()`` of time inside the PA's B source, which sets no breakpoints, and the deck runs through at the 16 ps step in 1.4 minutes.

Well junctions counted by Magic's linear capacitance
----------------------------------------------------

The extracted core carried Magic's linear 0.12 fF/um2 for both well junctions, and the diode cards of ``circuits/wells.spice`` had ``cj = 0`` so that the area was counted once. The kit's pw2dn card gives 0.38 fF/um2 at zero bias and about 0.24 fF/um2 at 1.8 V, so M1's p-well junction was simulated as 46 fF where the kit gives 110 fF at tt, and no bench saw how the junctions move with the swing. The diode cards now keep the kit's area capacitance, and the netlist that the benches simulate drops Magic's capacitors between each body and its deep n-well and between each deep n-well and VSS. The junction reaches the body only in series with the deep n-well, which floats behind Rw, so M1's body gained 4 fF. The worst body time constant moved from 14.1 to 14.4 ns at ss_hot and the worst w R C from 112 to 111 at ff_cold (arms bench on the merged extraction), both inside our rows, so no resistor was resized.

Driver fault stopped the model bench
------------------------------------

Once the model took each arm's drive from the gate levels that the driver makes, the planted fault tx_shunt_gate_polarity was expected to fail our row model_tx_insertion_loss. At tt the model bench stopped instead, in the limiter fit, with "the gain falls only -0.852 dB by 20 dBm, too little to fit a limiter". The compression transient ran through the faulty driver, so M3 was on and the TX path gained 0.85 dB over the sweep in place of compressing, and a bench that stops is no catch. The compression transient then held the four gates on sources at the TX levels, which hid the driver from the limiter. It now runs through the driver again, and a sweep in which no step is 1 dB below the small-signal gain gets a limiter with p = 20 and its 1 dB point at the top of the sweep, with the switch's P1dB read as the top of the sweep. Under the fault the model bench at tt (commit 5f3248b, extracted core, on a patched copy) prints a model TX loss of 20.69 dB, which fails the row, and P1dB figures of +20 dBm. The clean bench at tt reads a switch P1dB of 15.02 dBm and a model P1dB of 15.28 dBm, against 15.00 and 15.25 dBm with the gates on sources.

Harmonics moved with the time step
----------------------------------

The first stress runs used 32 time steps per period of the 2.44 GHz tone, and halving the step at tt moved H3 at ANT by 2.3 dB and the body forward bias by 11 mV. The bench then took 64 steps a period, on the strength of a run at 128 steps that was said to move H3 by only 0.05 dB. Our own runs did not bear that out. With ngspice's default reltol of 1e-3, H3 and the forward bias kept moving with every halving of the step from 64 to 512 steps a period, at every corner: at tt H3 read -79.3, -78.8, -77.9 and -78.4 dBm, and the largest moves were 1.4 dB of H3 and 13.1 mV of forward bias (M3 with ANT matched), both at ss_hot from 64 to 128 steps. From 256 to 512 the forward bias with ANT open still moved by 7.7 mV (ff_hot).

The step was not the cause. The mean level of a floating body rose with the number of time points. M3's body with ANT open at ss_cold averaged 2.1 mV over the last periods of the run at 64 steps, 6.0 mV at 128, 13.8 mV at 256 and 15.0 mV at 512. ngspice accepts a time point once the Newton update is inside reltol, and a body that floats behind Rb keeps the charge error of every point. With reltol at 1e-5 the same mean is within 0.1 mV of zero at 64, 128 and 256 steps.

The three decks of the bench now set reltol to 1e-5. The tone runs take 128 steps a period and the sweep 64. At 1e-5 the forward bias needs no finer step than 64, but H3 still moved by up to 1.9 dB from 64 to 128 steps (ff_cold, at -90 dBm). The table gives the change of each figure when the step is halved, at the corner where it moved most. Every run is on the extracted core. The runs at 64 steps and 1e-3 are the bench as it was (signoff sim at commit bccfbdd), those at 128 steps and 1e-5 the bench as it is now (signoff sim at commit 08beccc), and the others are the bench's own decks with the step or reltol changed.

.. list-table::
   :header-rows: 1

   * - Steps a period
     - reltol
     - Corner
     - Figure
     - Change
   * - 64 to 128
     - 1e-3
     - ss_hot
     - H3
     - +1.43 dB
   * - 128 to 256
     - 1e-3
     - ff_cold
     - H3
     - +1.16 dB
   * - 256 to 512
     - 1e-3
     - ss_cold
     - H3
     - +0.64 dB
   * - 64 to 128
     - 1e-3
     - ss_hot
     - forward bias, M3, ANT matched
     - +13.1 mV
   * - 128 to 256
     - 1e-3
     - tt
     - forward bias, ANT open
     - +8.1 mV
   * - 256 to 512
     - 1e-3
     - ff_hot
     - forward bias, ANT open
     - +7.7 mV
   * - 64 to 128
     - 1e-5
     - ff_cold
     - H3
     - +1.92 dB
   * - 128 to 256
     - 1e-5
     - ff_hot (worst H3)
     - H3
     - +0.02 dB
   * - 128 to 256
     - 1e-5
     - ff_cold
     - H3
     - +0.08 dB
   * - 256 to 512
     - 1e-5
     - ff_hot
     - H3
     - +0.04 dB
   * - 128 to 256
     - 1e-5
     - ss_hot (worst H2)
     - H2
     - -0.001 dB
   * - 64 to 128
     - 1e-5
     - tt
     - forward bias, M3, ANT matched
     - +0.40 mV
   * - 128 to 256
     - 1e-5
     - ss_hot
     - forward bias, M3, ANT matched
     - +0.30 mV
   * - 128 to 256
     - 1e-5
     - ss_cold (worst forward bias)
     - forward bias, ANT open
     - -0.01 mV
   * - 128 to 256
     - 1e-5
     - ss_hot
     - any printed figure of any device, both cases
     - 0.33 mV
   * - 64 to 128, sweep
     - 1e-5
     - ff_hot
     - forward bias at any power step
     - 0.32 mV
   * - 64 to 128, sweep
     - 1e-5
     - ff_hot
     - power at 0.3 V forward
     - -0.01 dB

Tightening reltol further to 1e-6 at 128 steps moved H3 by another 0.20 dB at ff_hot and 0.19 dB at ss_hot, and at 1e-6 halving the step from 128 to 256 moved it by 0.15 and 0.16 dB, so H3 holds to about 0.2 dB. The forward bias moved by less than 0.3 mV in both. The bench at 64 steps and 1e-3 had read H3 2.1 dB high at tt (-79.3 against -81.5 dBm) and M3's matched forward bias 10 mV high (0.251 against 0.241 V).

At ss_hot, the slowest corner, the two tone runs took 19 s of CPU time at 64 steps, 47 s at 128, 75 s at 256 and 127 s at 512 with reltol at 1e-5 (58 s at 128 steps and 1e-6), against 23 s at 64 steps and 1e-3, and the sweep 83 s against 65 s. The whole bench went from 88 to 130 s there, each run alone on the machine that ran this work.

Well wiring dropped with the junctions
--------------------------------------

When the netlist that the benches simulate began to leave the well junctions to the kit's diodes, it dropped Magic's whole capacitor between each body and its deep n-well and between each deep n-well and VSS. Only 0.12 fF/um2 of each is junction. The rest is wiring between the same nets, for example 3.4 fF of M1's 45.9 fF between body and deep n-well, and 21 fF over the eight pairs was lost. The merge now takes only the area junction at the drawn areas out and keeps the rest, and its own check holds each part taken out to 0.12 fF/um2 times the area. On the merged extraction at commit 4ab8677 the arms bench reads M1's deep n-well 5 fF heavier at tt (200 fF) and the worst body time constant at ss_hot 14.42 ns against 14.39 ns, and sp_tx at tt reads a TX loss of 0.3227 dB against 0.3224 dB, an isolation of 44.99 dB against 44.97 dB and an antenna match of -22.48 dB against -22.55 dB.

Bodies settled on two poles
---------------------------

The arms bench used to take each time constant as the DC resistance of a floating node times its capacitance at 2.44 GHz, where the deep n-well floated behind Rw. Over a mode change the deep n-well does not float. Its own R C was 12.6 ns at tt and 19.5 ns at ss_hot, and the kit's p-well junction (110 fF on M1 at tt) couples it to the body, so each body settled on two poles. A 1 uA step into M1's body at tt reached 63 % in 12 ns but 1 % only in 66 ns. The bench now reads every body from a step and every gate from the driver's edge, and takes the time constant of the tail from 1 % to 0.1 % of the step. On the drawing of commit bccfbdd that read 18.1 ns at tt, 24.9 ns at ss_hot and 22.5 ns at ss_cold, against the 15 ns of our row arm_time_constant, while w R C at ff_cold was 110.7 for the bodies and 127.5 for the deep n-wells against its floor of 100.

Three arrangements were tried on copies of that drawing, each over the five corners with the step bench (``signoff sim signoff/jalousie.toml arms``, merged extraction):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Slowest tail at ss_hot
     - Worst w R C at ff_cold
   * - Rb and Rw shortened to 0.90 and 0.78 of their lengths, the most that w R C allowed
     - 21.0 ns
     - 100.7
   * - 12.5 fF per finger from each deep n-well to VSS (0.6 to 1 pF an arm, an ideal capacitor at the top level), Rw at 0.21 and Rb at 0.82 of their lengths
     - 17.6 ns
     - 92.4
   * - Each deep n-well tied to VDD (a 0 V source across the drawn Rw), Rg at 0.67 and Rb at 0.82 of their lengths
     - 14.9 ns
     - 101.2

Shortening the resistors leaves the two poles close together, and they split apart through the junction. The capacitor to VSS weakens the coupling, but it loads the body at RF about as much as a tied well, needs a larger w R C floor for the deep n-well, and still missed both rows. Tying the deep n-well removes the second pole and leaves each body a single pole of Rb and its whole capacitance, p-well junction included. So Rw is gone, each deep n-well is a pin of the core that the top level ties to VDD, and Rg and Rb were sized again on the extraction. An off body settles about 2.15 times slower at ss_hot than its w R C allows at ff_cold, against the 2.3 that the two rows leave, so the window is about 7 % wide. With rows of at most 14 um, M1's Rb jumped from one row to three at the length that the window asked for, and three rows' extra heads put it at 14.9 ns, so the rows may now be 16 um long and M1's Rb is one row of 15.4 um. On the merged extraction of commit f7a2c20 the slowest tail is 14.64 ns at ss_hot (M2's body, off) and the worst w R C 103.3 at ff_cold. Halving the step bench's largest time step moved no body tail by more than 0.002 ns and no gate tail by more than 0.05 ns at ss_hot, and tightening reltol tenfold moved none by more than 0.05 ns.

The tie costs the floating body some of its isolation from ground. Each shunt arm's node gains its off body's p-well junction, so L1 and L2 went from 15 to 12 nH, where the TX and RX loss at tt sit within 0.001 dB of their lowest. At tt the TX loss rose from 0.322 to 0.341 dB and the antenna match moved from -22.6 to -22.5 dB in TX mode and from -19.3 to -19.7 dB in RX mode (sp_tx and sp_rx), and P1dB moved from +15.1 to +15.3 dBm (p1db). An off body now holds a little less of the middle of its device's swing. At +3 dBm and tt the worst body forward bias rose from 0.242 to 0.263 V with ANT matched and from 0.442 to 0.479 V with ANT open, the PA power at which a matched body first reaches 0.3 V fell from +5.0 to +4.2 dBm, H2 at ANT rose from -55.5 to -53.3 dBm, and the on arm's gate to body peak rose from 1.86 to 1.94 V (stress bench, 128 steps a period). The planted fault finger_pitch_wide now reads 17.0 ns at ss_hot against the clean drawing's 14.6 ns, so it still fails arm_time_constant, which the clean design meets.

Compression point moved with the time step
------------------------------------------

The p1db bench and the model's compression transient both take a largest time step of 16 ps, about 25 points a period of 2.44 GHz. Halving it did not leave P1dB in place. The p1db bench at ff_cold (commit f7a2c20, on a copy with only the deck changed) read +14.229, +14.279 and +14.316 dBm at 16, 8 and 4 ps, and the model bench's transient at tt read +15.018, +15.064 and +15.122 dBm (commit 5f3248b), while the small-signal gain moved by less than 0.001 dB. As in the stress bench, the cause was ngspice's default reltol of 1e-3, not the step. At reltol 1e-5 the p1db bench read +14.323 dBm at both 16 and 8 ps, but took three times as long. At 1e-4 it read +14.322 dBm at 16 ps and +14.304 dBm at 8 ps in the same time as before, and the model's transient at tt +15.322 and +15.298 dBm. Both decks now set reltol to 1e-4 and keep 16 ps, so their P1dB holds to about 0.02 dB. The top bench's losses moved by 0.0002 dB at tt when its reltol went to 1e-4, so it keeps the default.

Gate tails stopped the model bench under the driver fault
---------------------------------------------------------

The first clean-clone CI run with the step benches failed one planted fault. Under tx_shunt_gate_polarity the model bench stopped with "m3 gate moved 1.8 V at the edge where it should fall", because the gate step reader refused a gate that moved against the driver's intended polarity, and the model takes its time constants from that reader. A bench that stops is no catch, so the fault did not fail model_tx_insertion_loss. The reader now names each gate's tail by the way the gate moved at the two edges of its enable and refuses only a gate that moves the same way at both, leaving the polarity to the rows that judge the levels. On a patched copy the model bench at tt then printed a model TX loss of 20.69 dB, which fails the row, and the next clean-clone run caught all six faults.

The stack's top member took the swing
-------------------------------------

The first jalousie_hp schematic made M2 and M3 stacks of four equal members, each twice as wide as jalousie's arm, with every deep n-well tied to VDD as on jalousie. A constant +15 dBm tone into a matched antenna at tt (a deck written for this study, on the schematic core, not kept in the project) put 1.17 V across M3's member at the TX node and 0.30 to 0.53 V across the other three, and the top member's body went 0.64 V forward. Each inner node loads to ground through its members' source and drain junctions, the floating bodies and their p-well junctions, so less current reaches the lower members. The attempts, all at tt with ANT matched:

.. list-table::
   :header-rows: 1
   :widths: 52 16 16

   * - Arrangement
     - Largest member Vds
     - Worst body forward bias
   * - Equal members, deep n-wells tied to VDD
     - 1.17 V
     - 0.64 V
   * - Each deep n-well floating on its own Rw
     - 0.90 V
     - 0.50 V
   * - MIM capacitors across the upper three members, 6, 3 and 1 times an inner node's ground capacitance
     - 0.57 V
     - 0.32 V
   * - Five members with the same kind of capacitors
     - 0.47 V
     - 0.29 V
   * - Four members, capacitors from each upper body to its drain, smaller capacitors across the members
     - 0.47 V
     - 0.24 V

With the members even, the member at the antenna still went 0.32 V forward while it held only 0.34 V. Its body followed its source, the lower of its two nodes, and sat 0.32 V below its drain at the negative peak, so its forward bias was nearly its whole Vds. A fifth member moved that by only 0.03 V. A capacitor from each upper body to its drain pulls the body back toward the middle of its member, and then the capacitors across the members can be smaller. The stacks now have four members with both kinds of MIM capacitor, and the worst body reads 0.243 to 0.258 V over the five corners on the schematic core, with every member between 0.39 and 0.49 V.

The stack's bodies settled behind Rds
-------------------------------------

The first cut put 40 kohm across each member (Rds) to hold the inner nodes at 0 V between modes. A 1 uA step into a body of the off stack at ss_hot then settled with tails of 28 to 33 ns, against the 15 ns of our row arm_time_constant, because the step also charges the inner nodes, which carry the compensation and body capacitors and discharge only through Rds. At 11 kohm the tails were 17 to 22 ns, and the deep n-well resistors made no difference. Rds is now 3 um of res_high_po (3.9 kohm, 24 times a member's off impedance at 2.44 GHz), and each upper body's Rb is shorter for its body capacitor.

The variant could not be chosen with .if
----------------------------------------

The first top level chose the core of either variant with ngspice's ``.if`` on a global parameter. On its own that works, but in a deck with the kit's models ngspice stopped with ``Undefined parameter [crdlm5]``, because the kit's capacitor cards name parameters that no file defines and ``.if`` makes ngspice evaluate every global parameter first. A variant file holding the top level, included through the configuration, does not work either: signoff supplies a listed cell only if the deck itself places it. Each variant now has its own top level (circuits/jalousie.spice and circuits/jalousie_hp.spice), which place the same blocks with their own parameters, and ``make decks`` writes jalousie_hp's copy of every bench deck with scripts/variant_decks.py, which changes only the include of the top level, the switch it places and the deck's own ``.param`` values.

The compression point of the stack lies past the simulation
-----------------------------------------------------------

jalousie_hp's p1db sweep was to run to +31 dBm, two decibels past where a stack of four would compress. At tt it stopped at the start of the +24 dBm step with ``Timestep too small``, and a constant +25 dBm tone stopped within its 2 ns ramp at the same instant, at first with trouble at M1's deep n-well to substrate diode and, at finer steps, in the gate driver. At +23 dBm a well junction is already 0.15 V forward at its trough, and at the failing instant M1's deep n-well, which floats so that it can follow its body, was 0.17 V below the substrate. Gear integration, gmin of 1e-9 with more iterations, tighter abstol and vntol, and 256 and 1024 time steps a period all stopped at the same instant (a deck written for this study on the schematic core). The gain had fallen only 0.12 dB by +23 dBm. The p1db bench of jalousie_hp now sweeps to +22 dBm, where every corner runs through, and a sweep whose gain never falls 1 dB gives its top as a bound on P1dB with p1db_within_sweep = 0, as the model's limiter already did.

The stack's inner bodies could not meet both arm rows
-----------------------------------------------------

Our rows arm_resistor_factor (w R C of every Rb and on Rg at least 100) and arm_time_constant (every tail at most 15 ns) judge jalousie_hp as they judge jalousie. On jalousie the window between them is about 7 % wide. On jalousie_hp it closed for the bodies of the off inner members (M2B, M2C, M3B, M3C). Their susceptance at 2.44 GHz is small, because the inner nodes on both sides float with them, so Rb loads them more for its length, while a 1 uA step into one of them also charges the inner nodes, which discharge only through Rds, so its tail is slow. The attempts, each with the arms bench on the merged extraction (``signoff sim signoff/jalousie_hp.toml arms``):

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Rds and Rb (rb_l of members A, B, C, D)
     - Slowest tail, ss_hot
     - Worst factor, ss_hot
     - Worst factor, ff_cold
   * - 40 kohm, jalousie's Rb (on the first schematic)
     - 63 ns
     - 61
     -
   * - 3.9 kohm, 701, 720, 820, 960
     - 16.9 ns (M3B off)
     - 74 (M2C off)
     - 43
   * - 1.95 kohm, 701, 1080, 1320, 1100
     - 19.8 ns (M3C off)
     - 114
     - 67

Lengthening an inner Rb raises its factor and slows its tail, and shortening Rds did not speed the tails enough to pay for it. The second set is kept, because its tails are the shortest and the settling row of the specification (500 ns) holds with a wide margin. Both rows stand unmet on jalousie_hp in signoff/pending with their figures from the whole run. Every gate tail stays under 11 ns at ss_hot, but the on gates' factor reads 90 at ff_cold with the kept set, also under the row's 100. jalousie is not affected.

Planted faults broke on the second variant
------------------------------------------

The first whole run of jalousie's configuration after jalousie_hp was added caught three of its six planted faults and stopped on the other three (``signoff run signoff/jalousie.toml`` at commit d524e47). The driver fault no longer applied, because the driver's output stages had taken their multipliers, and the fault gate_resistor_tenth stopped in its build, because ``make layout`` now draws both cores and the layout script refused a gate resistor of 0.83 um on a stack member of 100 fingers. A fault whose patch or build fails is no catch. The driver patch is cut again against the driver as it is, and the two layout faults of jalousie rebuild jalousie's core alone (``make -s build/merged/jalousie_core.spice``).

The next clean-clone CI run (commit e3e8568) still missed tx_shunt_gate_polarity_model. Under the fault the switch never compresses, and the model's compression sweep now rises to +32 dBm before it places the limiter at its top, but the model's tone testbench swept only to +30 dBm, so it found no model P1dB and the bench stopped. The tone testbench now sweeps to +40 dBm. On a patched copy the model bench at tt then printed a model TX loss of 20.69 dB, which fails the row, and the clean-clone CI run of commit 89029cc caught all six of jalousie's faults.

First DRC of the gate driver
----------------------------

The first drawing of the driver failed li.5 in both decks, at 12 places in ``gate_driver`` and 40 in ``gate_driver_hp``. The licon window of each source and drain stripe stopped 0.06 um inside the diffusion, which fits two cuts in a 0.65 um nfet, and the drain's li1 stopped 0.05 um inside, so the outer cuts had 0.02 um of li1 beyond them. The window now stops 0.1 um inside, which leaves one cut in the nfet and three in the pfet, and the drain's li1 covers the whole stripe. Both decks are clean and LVS matches.

Driver edges moved with the time step
-------------------------------------

The first driver_edge deck took a 10 ps maximum step. Halving it at ss_hot moved the worst edge from 6.27 to 6.21 ns, 1 %, because the 90 % crossing of a rising output lies on the slow RC tail of its line, where a small error in voltage is a large one in time. From 5 to 2.5 ps the same edge moved by 0.02 % (6.2101 to 6.2114 ns), so the deck now takes 5 ps.

RX isolation short of 40 dB at ss_hot on the extraction
--------------------------------------------------------

On the schematic RX-mode isolation was 43.1 dB at ss_hot, and on the extraction of commit 2658af3 it fell to 38.1 dB, because Magic finds 91.9 fF between the drain and source wiring of M1 on top of the device's own off capacitance. We aimed at 40 dB at every corner with no more TX loss. Zeroing that one capacitor in the merged netlist gives 42.6 dB at ss_hot, and from the slope of the attempts below 40 dB needs no more than about 48 fF across M1.

Almost all of the 91.9 fF lies over the fingers. The met1 stripes of each drain and its neighbouring sources face each other 0.2 um apart over the whole 4.7 um finger (about 9 fF for each um of facing length on M1's 80 fingers), the li1 stripes do the same, and each plate lies over the other terminal's stripes in its half. Cutting the facing length means leaving li1 alone to carry the end of each finger, and that loss grows with the cube of the bare length. The series arms now have plates 0.7 um apart, li1 of 0.17 um and met1 cut by 0.3 um (doc/layout.rst, "Series arms"), which gives 38.6 dB at ss_hot and 40.4 to 46.0 dB at the other corners, with the TX loss a little lower than before at every corner.

Each attempt was drawn with the layout script, with its constants changed or its GDS edited in a scratch script, extracted through ``signoff extract`` and ``scripts/merge_fingers.py`` as ``make layout`` does, and simulated with ``signoff sim signoff/jalousie.toml sp_rx --corner ss_hot`` and the same for sp_tx, with the path resistances of the drawing in core_wiring. The capacitance is Magic's between TX and ANT.

.. list-table::
   :header-rows: 1

   * - Drawing of the series arms
     - Across M1, fF
     - RX isolation at ss_hot, dB
     - TX loss at ss_hot, dB
   * - Commit 2658af3, plates 0.4 um apart
     - 91.9
     - 38.15
     - 0.4201
   * - Plates 0.7 um apart, met3 and met4 1 um further back
     - 86.3
     - 38.36
     - 0.4200
   * - The same with li1 of 0.17 um
     - 81.7
     - 38.52
     - 0.4190
   * - Plates 0.7 um apart, li1 of 0.17 um, met1 cut by 0.3 um (this drawing)
     - 78.9
     - 38.63
     - 0.4183
   * - The same with met1 cut by 0.6 um
     - 73.3
     - 38.86
     - 0.4200
   * - met1 cut by 1.0 um, met3 and met4 1 um back, li1 of 0.17 um
     - 63.2
     - 39.29
     - 0.4272
   * - met1 cut by 1.6 um, met3 and met4 1 um back, li1 of 0.25 um
     - 57.6
     - 39.56
     - 0.4407
   * - met1 cut by 0.8 um, with li1 widened to 0.41 um where it is bare
     - 74.6
     - 38.81
     - 0.4201
   * - met1 of M1 cut by 0.5 um and of M2 by 1.6 um, met3 and met4 1 um back, li1 of 0.17 um
     - 72.4
     - 38.90
     - 0.4365
   * - met2 as a strip over each stripe of its own terminal, met3 and met4 only beyond the fingers, li1 of 0.17 um
     - 74.7
     - 38.77
     - not estimated
   * - No met1 side by side at all, met3 and met4 2 um back, li1 of 0.17 um
     - 38.6
     - 40.40
     - not estimated

The cut met1 was the strongest measure, but at 0.6 um the TX loss at tt was already 0.001 dB above that of commit 2658af3, and at 1.0 um, with met3 and met4 set back, the loss at ss_hot was 0.007 dB above it for 39.3 dB of isolation. Widening the bare li1 to 0.41 um lowered its resistance but brought it within 0.17 um of the neighbouring li1, which gave back more capacitance than it saved. A longer cut on M2 alone should have unloaded ANT in TX mode, but the ANT path is counted to the farther series arm, so M2's bare li1 added to the TX loss. The plates as met2 strips removed 7 fF at no cut, but their stacked part would be 2 um shorter, and by our path estimate that costs 0.03 to 0.04 ohm on each side, more than a small cut costs for the same capacitance. The last row shows the limit of this kind of drawing. With no facing met1 at all, M1 holds 38.6 fF and the capacitance alone would give 40.4 dB, but li1 would then carry nearly half of every finger, about 0.6 ohm more on each side of M1 by the li1 estimate, or some 0.1 dB of TX loss. A further 1.4 dB at ss_hot without loss needs another finger arrangement, for example drains and sources collected in more than two bands along the finger, which the present plates cannot route.

IM3 floor of the device models
------------------------------

The first iip3 runs of jalousie drove the two tones at -16, -12, -8 and -4 dBm each and took the record's content at 2.44 GHz, where no product of the two tones falls, as the simulator's floor. That bin read -150 to -190 dBm, yet IM3 at ANT read -98.7, -98.0 and -99.1 dBm at the three lowest levels, an IM3 slope of 0.7 where a cubic gives 3. Halving the time step at -12 dBm, running to 600 ns in place of 300 ns, and tightening vntol to 1 nV and abstol to 1 fA each left it within 0.2 dB. The same deck with a resistor and a capacitor in place of the switch read its products below -200 dBm, so neither the integration nor the measurement makes the floor, and it comes from the circuit's device models. At -16 dBm every odd product stands out of the record, IM5 at -106, IM7 at -112 and IM9 at -116 dBm, falling slowly with the order as a kink in a device characteristic would give, and since it is locked to the tones the empty bin cannot see it. The bench now runs one level well below the measured ones and refuses any measured IM3 that is less than 20 dB above the IM3 there. On jalousie that leaves the levels from 0 dBm a tone upwards, where the products already rise faster than 3:1, so the figure is printed with its slope.

The driver fault stopped the model bench
----------------------------------------

With the series arms redrawn, the planted fault tx_shunt_gate_polarity_model was no longer caught: the model bench ended with an error in place of a failing row. Under that fault M3 is on in TX mode, so the gain of the TX path never falls 1 dB, and the model bench's compression sweep rose round by round to its default ceiling of +32 dBm. At the step to +32 dBm ngspice stopped with "Timestep too small" on M1's p-well diode, driven hard forward (975.9 ns into the sweep at tt). With the drawing before the redraw the same sweep had just held. jalousie's compression point lies between +14.3 and +16.2 dBm at the five corners, so its model bench now ends the sweep at +24 dBm (``--ceiling 24``, as jalousie_hp's ends at +22 dBm). The fault then reads a model TX loss of 20.69 dB at tt on a patched copy, and the fault-free bench is unchanged, because its first round of steps up to +20 dBm already runs 2 dB past P1dB.

The first abstract was shifted off its drawing
----------------------------------------------

The first LEF of the core moved every shape so that the outline's lower left corner sat at 0, 0, and wrote ORIGIN as well. signoff's lef check then found every pin off its net's metal (PIN tx off its net's met4 at 67.525, 20.5) and 620 pieces of metal under no PIN or OBS, because it reads the shapes in the cell's own coordinates, as the LEF definition of ORIGIN has it: the macro is shifted by ORIGIN before it is placed. ``layout/lef.py`` now keeps the shapes in the cell's coordinates and lets ORIGIN do the shift, and the check passes on both cores, both drivers and both macros.

A lower priority starved the driver's runs past the time-out
------------------------------------------------------------

The clean-clone CI run of commit c7aa3ac ended in SIGNOFF FAIL for gate_driver_hp: its driver_edge bench gave no value at any of the five corners, because ngspice had not finished after signoff's 30-minute time-out. The same bench at tt, run alone with ``signoff sim signoff/gate_driver_hp.toml driver_edge --corner tt`` on that clone, passed in 1.7 minutes of wall time (2.92 ns against 12.5 ns). .ci/run started the drawn blocks' configurations at niceness 10 beside the two whole-switch runs at 0, so while the whole-switch runs kept every core busy the driver's five ngspice runs got only a small share of the processors, and the time-out counts wall time. The earlier clean-clone runs at the same priorities had passed. The lower priority had not shortened CI, so .ci/run now starts every configuration at one priority.

npc short of the far heads' contacts
------------------------------------

On the drawing of commit f3ca103 the kit's sky130A.lydrc deck, with its front-end rules on, marked 11 poly contacts in ``jalousie_core`` and 15 in ``jalousie_hp_core`` under rule licon.15, which wants npc 0.1 um around each poly contact. Each was the far head's contact of the widest resistor in a bank or of the antenna bleed. The contact in a far head ends at its poly's end, and the npc window over a bank reached only 0.095 um past the poly. signoff's deck, sky130A_mr.drc, has no licon.15, so its DRC had passed. The window now reaches 0.1 um past the poly on every side. Magic's extraction of both cores and both macros from ``make layout`` is the same byte for byte before and after the change, so no figure moves. ``tests/test_poly_contacts.py`` runs that deck on both cores, both gate drivers and both macros and reads their licon.15 markers, and the planted fault ``tests/faults/npc_short_of_far_heads.patch`` draws the window 0.095 um past the poly again.
