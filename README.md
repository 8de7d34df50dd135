# jalousie

jalousie is a single-pole double-throw transmit/receive switch for a 2.4 GHz BLE radio, built in sky130. It lets the power amplifier (up to +3 dBm) and the LNA share one antenna. Four nfet_01v8 arms do the switching. Each device sits in its own isolated p-well inside its own deep n-well, with its gate and body tied off through res_high_po resistors, so that gate and body float at RF (body floating), and its deep n-well tied to VDD. A CMOS gate driver sets the four gates, two off-chip inductors with Q 15 (L1 and L2) resonate the off shunt arms, and a SystemVerilog sequencer changes mode break-before-make at 32 MHz. The main figure is TX insertion loss at 2.44 GHz.

A second variant, jalousie_hp, serves a PA of up to +15 dBm. Its TX shunt arm M3 and RX series arm M2 are stacks of four devices, each in its own isolated p-well and deep n-well, with MIM capacitors that even out the swing across the members, and the deep n-wells of the stacks and of M1 float on their own resistors. It shares the gate driver (with wider output stages), the sequencer, the benches, the measurement and the layout functions with jalousie, and differs only in its own core and top level (circuits/jalousie_hp.spice) and the parameters of its decks.

```
  TX ---+---[ M1 tx series ]---+--- ANT ---+---[ M2 rx series ]---+--- RX
        |                          |                              |
   L1 || M3 tx shunt            Rbleed                   M4 rx shunt || L2
        |                          |                              |
       VSS                        VSS                            VSS

  mode, gap_in, gap_load --> jalousie_seq (32 MHz) --> en_tx, en_rx, ready
  en_tx --> gate driver --> M1 gate (en_tx), M3 gate (not en_tx)
  en_rx --> gate driver --> M2 gate (en_rx), M4 gate (not en_rx)
```

In TX mode M1 and M4 are on and M2 and M3 are off. L1 resonates the off capacitance of M3 and the TX node, so the TX shunt looks open, and M4 shorts the RX node, so the little that leaks through M2 never reaches the LNA. RX mode is the mirror image. During a mode change both series arms are off and both shunt arms are on for the programmed gap. The sequencer's own assertion that en_tx and en_rx are never high together is built into its d_cosim library (Verilator with --assert), so a fired assertion ends any analog run with an error.

For the radio's top-level simulation there is a real-number model of the whole switch, model/jalousie_model.sv, which runs in Icarus and Verilator and takes its parameters from simulations of the extracted core at each corner, with each arm driven at the level that the gate driver makes and the carrier set by the radio. doc/datasheet.rst is written for the radio's integrator: ports, modes, the handshake, the electrical table over the five corners, the curves, the external inductors, the noise figure that the switch adds, and the model and how to use it.

## Results

Eight configurations judge the two variants: `signoff/jalousie.toml` and `signoff/jalousie_hp.toml` (the whole switch of each, kind models, each with every locked row and rows of our own), `signoff/core.toml` and `signoff/core_hp.toml` (each drawn core, kind analog), `signoff/gate_driver.toml` and `signoff/gate_driver_hp.toml` (each drawn gate driver, kind analog, with one row of our own on its output edges), and `signoff/macro.toml` and `signoff/macro_hp.toml` (each analog macro, the core with its driver joined on metal, kind analog, with TX loss through the whole extracted macro). Every drawn block and macro has a LEF abstract written from its GDS (layout/lef.py), which its configuration's lef check judges. In the clean-clone CI runs of commits cbab39f and d4ab135, core, core_hp, both gate drivers, both macros and jalousie end `SIGNOFF PASS` (jalousie with all six of its planted faults caught), and jalousie_hp ends `SIGNOFF OPEN`: 31 of its 33 rows pass, every locked row among them, its planted fault is caught, and its two missed rows of our own stand in signoff/pending with their figures. Only `SIGNOFF PASS` is signed off, so jalousie_hp is not.

Both cores are drawn by the same script (layout/jalousie_core.py, described in doc/layout.rst), clean in KLayout and Magic DRC and matched in netgen LVS, with npc 0.1 um around every poly contact in the kit's sky130A.lydrc deck (rule licon.15, which signoff's deck does not have; tests/test_poly_contacts.py), and every bench runs the extracted core: Magic's capacitance extraction of the arms, their resistors, MIM capacitors and wiring, with the drawn resistance of each RF path in series with its pin. The well junctions are the kit's pw2dn and ps2dn diodes at the drawn areas, with their bias-dependent capacitance, in place of the area part of Magic's linear capacitors on the same nets, whose wiring part stays. Magic writes every finger as a device, so `make layout` merges each group of identical parallel fingers into one instance with m (scripts/merge_fingers.py), which checks that every capacitance and device count equals Magic's and that each well capacitor lost exactly its area junction, and signoff simulates that netlist through the core's `extracted` key. The gate driver of each variant is drawn as a block of its own (layout/gate_driver.py, from circuits/gate_driver.spice, with jalousie_hp's wider output stages in the wrapper cell circuits/gate_driver_hp.spice), and the whole switch simulates Magic's extraction of it. The well diodes and the kit's buffer cell that stands for the sequencer's output stay schematic, so signoff's own row lines read "on the schematic".

The columns come from the clean-clone CI run of commit cbab39f, the runs that the datasheet names. Stretch rows gate nothing. tt is the typical corner (1.8 V, 27 C), and the worst corner is the worst of the five, with the corner that gave it. doc/datasheet.rst has the minimum, typical and maximum of every figure. The stress figures are at each variant's rated power, +3 dBm for jalousie and +15 dBm for jalousie_hp, and the limits marked jalousie_hp are rows of that variant only.

| Figure | Limit | jalousie, tt | jalousie, worst corner | jalousie_hp, tt | jalousie_hp, worst corner | Bench |
|---|---|---|---|---|---|---|
| TX insertion loss at 2.44 GHz | at most 2.0 dB | 0.34 dB | 0.42 dB (ss_hot) | 0.52 dB | 0.59 dB (ss_hot) | sp_tx |
| TX isolation into RX, 2.402 to 2.480 GHz | at least 25 dB | 46.0 dB | 42.9 dB (ss_hot) | 52.8 dB | 49.6 dB (ss_hot) | sp_tx |
| Antenna return loss, TX mode | at most -9 dB | -22.9 dB | -20.4 dB (ss_hot) | -21.6 dB | -19.1 dB (ss_hot) | sp_tx |
| RX insertion loss at 2.44 GHz | at most 2.5 dB | 0.46 dB | 0.58 dB (ss_hot) | 0.98 dB | 1.23 dB (ss_hot) | sp_rx |
| RX isolation into TX, 2.402 to 2.480 GHz | at least 25 dB | 41.8 dB | 38.6 dB (ss_hot) | 36.0 dB | 32.7 dB (ss_hot) | sp_rx |
| Antenna return loss, RX mode | at most -9 dB | -20.1 dB | -18.0 dB (ss_hot) | -16.6 dB | -14.4 dB (ss_hot) | sp_rx |
| TX input 1 dB compression point | at least +6 dBm | +15.4 dBm | +14.3 dBm (ff_cold) | above +22.0 dBm | above +22.0 dBm (every corner) | p1db |
| TX input 0.1 dB compression point |  | +11.2 dBm | +10.1 dBm (ff_hot) | above +22.0 dBm | above +22.0 dBm (every corner) | p1db |
| TX input IP3, two tones at 2.435 and 2.445 GHz (make iip3) |  | +32.8 dBm (IM3 slope 5.4) | tt only | +47.6 dBm (IM3 slope 3.0) | tt only | iip3 |
| Static supply current, TX and RX mode | at most 4 uA | 1.1 nA | tt only | 6.0 nA | tt only | idd |
| TX loss, whole circuit with sequencer | at most 2.0 dB | 0.34 dB | 0.42 dB (ss_hot) | 0.53 dB | 0.59 dB (ss_hot) | top |
| RX loss, whole circuit with sequencer | at most 2.5 dB | 0.45 dB | 0.57 dB (ss_hot) | 0.98 dB | 1.21 dB (ss_hot) | top |
| Settling to 0.1 dB after a mode edge | at most 500 ns | 285 ns | 285 ns (every corner) | 285 ns | 290 ns (ss_hot) | top |
| Switching on, 50 % of mode to 90 % of RF, worse edge |  | 266 ns | 266 ns (ss_hot) | 262 ns | 263 ns (ff_cold) | top |
| Switching off, 50 % of mode to 10 % of RF, worse edge |  | 139 ns | 141 ns (ss_hot) | 140 ns | 142 ns (ss_hot) | top |
| Series gate overlap at the minimum gap | 0 ns | 0 ns | 0 ns (every corner) | 0 ns | 0 ns (every corner) | bbm |
| Arm resistors, worst w R C at 2.44 GHz | at least 100 | 127 | 104 (ff_cold) | 57 | 43 (ff_cold) | arms |
| Slowest settling tail of any gate or body | at most 15 ns | 11.5 ns | 14.7 ns (ss_hot) | 13.0 ns | 16.9 ns (ss_hot) | arms |
| TX insertion loss, drawn core alone (core configurations) | at most 2.0 dB | 0.34 dB | 0.42 dB (ss_hot) | 0.52 dB | 0.59 dB (ss_hot) | sp_tx |
| TX insertion loss, whole extracted macro (macro configurations) | at most 2.0 dB | 0.34 dB | 0.42 dB (ss_hot) | 0.52 dB | 0.59 dB (ss_hot) | sp_tx |
| Slowest gate driver output edge, 10 to 90 % (driver configurations) | at most 12.5 ns | 4.85 ns | 6.68 ns (ss_cold) | 2.92 ns | 4.58 ns (ss_cold) | driver_edge |
| Model minus transistor TX loss, magnitude | at most 0.25 dB | 0.0029 dB | 0.0042 dB (ff_cold) | 0.0038 dB | 0.0044 dB (ff_hot) | model |
| Model TX loss at the driver's gate levels | at most 2.0 dB | 0.34 dB | 0.42 dB (ss_hot) | 0.52 dB | 0.59 dB (ss_hot) | model |
| Merged against per-finger core, largest difference | at most 0.01 dB | 1e-10 dB | tt only | 1e-10 dB | tt only | merge_check |
| Off device or member, largest Vds, Vgs or Vgd, ANT matched | at most 1.95 V (jalousie_hp) | 0.45 V | 0.45 V (every corner) | 0.52 V | 0.53 V (ss_hot) | stress |
| Off device or member, largest Vds, Vgs or Vgd, ANT open | at most 1.95 V (jalousie_hp) | 0.86 V | 0.87 V (ff_cold) | 1.00 V | 1.00 V (ff_hot) | stress |
| Off body forward bias, ANT matched | at most 0.3 V (jalousie_hp; stretch on jalousie) | 0.26 V | 0.27 V (ss_cold) | 0.27 V | 0.27 V (ff_cold) | stress |
| Least reverse bias of any p-well junction | at least 0 V (jalousie_hp) | 1.10 V | 0.93 V (ss_cold) | 0.54 V | 0.37 V (ss_cold) | stress |
| Least reverse bias of any deep n-well junction | at least 0 V (jalousie_hp) | 1.80 V | 1.62 V (ss_hot) | 0.21 V | 0.06 V (ss_cold) | stress |
| Highest PA power inside the models' range, every device |  | +4.2 dBm | +4.0 dBm (ss_cold) | +16.1 dBm | +15.8 dBm (ff_cold) | stress |
| H2 at ANT, rated power, ANT matched (stretch) | at most -41.2 dBm | -53.3 dBm | -50.9 dBm (ss_hot) | -49.3 dBm | -45.2 dBm (ss_hot) | stress |
| H3 at ANT, rated power, ANT matched (stretch) | at most -41.2 dBm | -83.8 dBm | -76.2 dBm (ff_hot) | -59.4 dBm | -56.2 dBm (ss_hot) | stress |
| Body forward bias, ANT matched or open (stretch on jalousie) | at most 0.3 V | 0.48 V | 0.49 V (ss_cold) | 0.48 V | 0.49 V (ff_cold) | stress |
| On arm gate to drain, source or body (stretch) | at most 1.98 V | 1.94 V | 2.10 V (ff_hot) | 2.07 V | 2.21 V (ff_hot) | stress |

jalousie is the part for a PA of up to +3 dBm: it has the lower loss (0.34 against 0.52 dB to the antenna and 0.46 against 0.99 dB to the LNA at tt) on a core of 7,961 um2. jalousie_hp is the part for a PA of up to +15 dBm, on a core of 42,663 um2 (822 by 52 um): every device stays inside the range of the kit's models up to +15.8 dBm of PA power at its worst corner, where jalousie's leave it at +4.0 dBm. The highest PA power in the table counts the off devices' peaks and body forward bias and every well junction of every device, the on arm included. The on arm's gate sits at the supply, which at ff is already the models' 1.95 V, so it is a stretch row of its own.

In jalousie_hp, M2 and M3 are stacks of four members, each twice as wide as jalousie's arm and in its own p-well and deep n-well. Each inner node of a stack loads to ground through its members' junctions and wells, so the member at the RF node would take most of the swing (1.17 V of 1.78 V with ANT matched at +15 dBm) and its body would go 0.64 V forward. MIM capacitors across the upper members and from each upper body to its drain even the stacks out, and the deep n-wells of the members and of M1 float on their own resistors, so at +15 dBm each member holds 22 to 30 % of its stack's swing and no body goes more than 0.27 V forward with ANT matched at any corner (doc/design_failures.rst, "The stack's top member took the swing"). Rds of 3.9 kohm across every member holds the inner nodes at 0 V between modes. Two rows of our own are missed on jalousie_hp after three recorded attempts: the bodies of the off inner members settle with a 16.9 ns tail at ss_hot and their w R C reads 43 at ff_cold, because the inner nodes float with them (signoff/pending). jalousie_hp does not compress before ngspice stops near +24 dBm, where M1's floating deep n-well goes forward, so its p1db sweep and its model's compression sweep end at +22 dBm, where its gain has fallen less than 0.04 dB, and its P1dB is given as a bound.

The top bench keeps the PA on at the variant's rated power through both mode changes, and its record holds M1's pins and body, TX and RX, so it also reads the peaks that the mode changes bring (the clean-clone CI run of commit 89029cc below). M1 is the device that turns off while the PA drives TX. On jalousie at +3 dBm M1 held at most 0.15 V from drain to source and its body went at most 0.17 V forward at any corner, so its PA may keep transmitting through a mode change. On jalousie_hp at +15 dBm M1 held at most 0.69 V, but its body went 0.33 V forward at ss_hot and 0.31 V at ss_cold (0.29 V at tt), past the 0.3 V where the kit's models hold, while the stacks peaked about 2 % above their steady TX-mode swing with ANT matched (1.80 V across M3 and 1.71 V across M2 against 1.77 and 1.68 V, each shared among four members). So jalousie_hp's PA must not transmit at its full +15 dBm through a mode change. It should be idle or backed off while ready is low. How far it must back off was not simulated.

On both variants the model's TX loss agrees with the whole switch on transistors within 0.005 dB at every corner (model bench). The logic bench (the sequencer RTL around two copies of the model, with a seeded radio stand-in through every gap from 0 to 15) reports no failed check, and the Icarus reset test no unknown output. The sequencer goes through the stock OpenROAD flow for sky130hd at 32 MHz (`make flow`, described in doc/flow.rst). The routed block has no routing or DRC violation, and its worst slack with a 5% derate is 0.52 ns at ss_n40C_1v60 and 0.13 ns at ff_n40C_1v95, both on hold.

The stress bench drives a constant tone at the variant's rated power into TX with ANT matched and with ANT open, and prints every device's and every stack member's peak voltages, the least reverse bias of its two well junctions and the harmonics at ANT, and a sweep around the rated power gives the highest power inside the models' range. Its decks set ngspice's reltol to 1e-5, because at the default the forward bias and H3 moved with every halving of the time step (design failure note "Harmonics moved with the time step"). On jalousie at +3 dBm with ANT matched the bodies of the off arms swing 0.26 to 0.27 V forward, and a body first reaches 0.3 V, the edge of the range where the kit's nfet_01v8 models hold, at +4.0 to +4.4 dBm. With ANT open they reach 0.45 to 0.49 V, so the open-antenna figures are extrapolations, and at the ff corners the on arm's gate, which sits at the 1.98 V supply, peaks at 2.04 V to its body with ANT matched and 2.10 V with ANT open. Both stretch rows are missed and stand in signoff/pending. The deep n-wells sit at VDD, so no well junction goes forward at any corner, and the least reverse bias is 0.93 V, across M1's p-well junction with ANT open at ss_cold.

On jalousie every floating gate and body settles with a tail under 15 ns (our row arm_time_constant). The arms bench reads each body from a 1 uA step in both modes and each gate from the driver's edge, with its whole line, and takes the time constant of the tail from 1 % to 0.1 % of the step. The deep n-wells used to float behind resistors, and each then formed a second pole with its body through the p-well junction, so the bodies settled with tails of up to 24.9 ns at ss_hot. Shorter resistors and a capacitor from each deep n-well to VSS did not close the gap, so the deep n-wells are now pins of the core that the top level ties to VDD, Rg and Rb sit in the window between the 15 ns tail at ss_hot and w R C of 100 at ff_cold, and L1 and L2 moved to 12 nH. The tie costs about 0.02 dB of TX loss and some of the off bodies' swing: the body forward bias at +3 dBm rose by about 0.02 V with ANT matched (doc/design_failures.rst, "Bodies settled on two poles").

The extraction costs isolation and antenna match more than loss. Magic first found 92 fF between the drain and source wiring of M1 and 58 fF across M2, which add to the off capacitance of the series arms. Most of it lies between the drain and source stripes along the fingers, and with the series arms' stripes narrowed and shortened and their plates split wider it is 79 fF and 49 fF, which lifts RX-mode isolation by about 0.5 dB at every corner, to 38.6 dB at ss_hot, still short of the 40 dB that we aim at (signoff/pending). The drawn paths have less resistance (0.12 to 0.27 ohm) than the schematic's estimate. Two changes followed from the extraction (doc/design_failures.rst). The arm resistors were shortened to keep the floating nodes settling in time, and L1 and L2 went from 24 to 15 nH, because the extraction adds about 90 fF at the TX and RX nodes, and later to 12 nH with the deep n-wells tied.

Most of the 285 ns of settling is the sequencer itself: up to four clock periods through the synchroniser and glitch filter, then the default gap of four periods. The last 40 ns hold the gate and body settling and the 25 ns measurement window.

Five planted faults, each a patch under tests/faults whose first lines say it is a deliberate test bug, must each fail a row: a swapped TX shunt gate in the driver, which the fault's build step redraws into the extracted driver (tx_insertion_loss on the transistors, and model_tx_insertion_loss, because the model takes each arm's drive from the gate levels that the driver makes), the gate resistors typed a tenth too short (arm_resistor_factor), the fingers drawn at a wide pitch, which reaches the merged netlist through `make layout` (arm_time_constant), the sequencer without its gap clamp (sequencer_handshake and logic_bench), and on jalousie_hp a stack member's body and deep n-well pins swapped in the top level's port list (idd_tx, 46.8 uA on the schematic core at tt). The crossings between the locked corners were run by hand on jalousie's merged extraction with the deep n-wells tied, every bench but the model, merge and sequencer benches at all nine crossings (doc/corners.rst). No row that gates is missed there. As at the locked corners, the stretch row on body forward bias is missed at every crossing with ANT open, and the one on the on arm's gate at ss_cold_1v98. jalousie_hp has not been run at the crossings, which stands in signoff/pending.

The last whole `.ci/run` on a clean clone with an empty HOME took 39.8 minutes of wall time and 255 minutes of CPU time on the 8 cores of the machine that ran this work (commit 3db413a, 2386 s wall, 15004 s user and 291 s system, 740 tests), over the 30 minutes that CI aims at, which stands in signoff/pending. All eight configurations end as the Results section gives them. Earlier clean-clone runs took 31.4 minutes and 213 CPU minutes (commit d4ab135) and, with the tests ahead of the sign-off runs, 31.6 minutes and 192 CPU minutes (commit cbab39f); what made the last run slower was not measured. Running the tests beside the sign-off runs and giving the drawn blocks' runs a lower priority did not shorten the run, and the lower priority was taken out again because it starved the drawn jalousie_hp driver's runs past signoff's 30-minute time-out in the clean-clone run of commit c7aa3ac (design failure note "A lower priority starved the driver's runs past the time-out"). The eight cores are busy throughout: the last run's 255 CPU minutes are about 32 minutes of the whole machine, and jalousie_hp's whole-switch run is the last to end. The gate drivers' and macros' configurations, the extracted driver in every bench and the driver faults that redraw it added about 40 CPU minutes to the 150 of commit 89029cc, whose run took 27.2 minutes. On the same machine the last clean-clone run before jalousie_hp (commit 41c314a, jalousie alone) took 13.3 minutes of wall time and 52 minutes of CPU time. Times are only comparable on one machine.

## Ports

| Port | Direction | Description |
|---|---|---|
| TX | RF | From the PA, 50 ohm |
| ANT | RF | To the antenna, 50 ohm |
| RX | RF | To the LNA, 50 ohm |
| VDD | supply | 1.62 to 1.98 V, gate driver and deep n-wells. On jalousie VDD carries RF from the deep n-wells and must be decoupled to VSS at the macro |
| VSS | ground | RF and driver ground, substrate |
| clk | in | 32 MHz from the radio |
| rst_n | in | Asynchronous assertion, synchronous release |
| mode | in | 1 selects TX, 0 selects RX, asynchronous |
| gap_in[3:0], gap_load | in | Writes the gap register (reset value 4) on a clock edge |
| ready | out | Low within four clock periods of a mode edge, high with the new arm |

After every write of mode the radio ignores ready for five clock periods and then waits until ready is high. ready high then always belongs to the mode last written, even when the radio reverses mode during the gap.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | Hand-written SPICE, one block a file: switch_arm, the cores jalousie_core and jalousie_hp_core, gate_driver and its jalousie_hp wrapper gate_driver_hp, the tank inductors, the top levels jalousie and jalousie_hp, and the wiring and wells of each core, which the layout script writes from the drawing |
| layout | jalousie_core.py, the klayout.db script that draws either core from its schematic (make layout), gate_driver.py, which draws either variant's gate driver from the driver's schematic (make layout), and plot_core.py, which draws doc/jalousie_core.png and doc/jalousie_hp_core.png from the built GDS (make picture) |
| rtl | The sequencer jalousie_seq, its one-vector wrapper for ngspice's d_cosim, and cosim_stop.h, which makes a fired assertion end the d_cosim run |
| model | jalousie_model.sv, the real-number model, whose carrier is an input that the radio sets, and its parameters at tt, typical/ for jalousie and typical_hp/ for jalousie_hp (make model-params, with VARIANT=jalousie_hp for the second) |
| tb | Testbenches of the sequencer (RTL bench, reset test and the logic bench around the model) and of the model (its tone bench for the model bench, and the switching bench that the datasheet draws), and jalousie_switch_paths, two copies of the model that read the PA's and the antenna's paths apart |
| flow | The sequencer's OpenROAD flow settings, constraints and timing scripts, run by flow/run.sh (make flow) |
| benches | ngspice decks: sp_tx, sp_rx, p1db, idd, top, bbm. `make decks` writes jalousie_hp's copies into build/benches/jalousie_hp with its top level and its own .param values |
| jalousie_meas | Python measurement (numpy, scikit-rf) that turns what the decks write into figures, and the command benches arms, model, stress (device voltages and harmonics at a rated PA power) and merge_check (the merged against the per-finger core) |
| tests | pytest tests of the measurement, their inputs in tests/cases, planted faults in tests/faults |
| signoff | The sign-off configurations (jalousie and jalousie_hp for the whole switch, core and core_hp for the drawn cores), their locked limits and the pending list |
| scripts | variant_decks.py, which writes a variant's copy of a bench deck (make decks), well_diodes.py, which writes the PDK's well junction cards with their series resistance in ngspice's units (make models), merge_fingers.py, which merges the identical fingers of Magic's extraction and takes the area junction out of its well capacitors (make layout), datasheet.py, which draws the datasheet's curves and tables from a whole run (make datasheet), touchstone.py, which writes the sp benches of whole runs as .s3p files (make touchstone), iip3.py, which runs the iip3 bench of both variants at tt and records it in doc/datasheet/iip3.rst (make iip3), and crossed_corners.toml, the corners between the locked ones, which is run by hand and not by CI |
| doc | The datasheet with its generated tables and curves in doc/datasheet, the design review table, design failure notes, the layout, flow and crossed-corner notes and the picture of the drawn core |

## Tools

The project needs ngspice 45 with d_cosim and vlnggen, Verilator, Icarus Verilog, Magic, netgen, KLayout, OpenROAD and Yosys with OpenROAD-flow-scripts under `FLOW_HOME`, GNU make, Python 3 with pip (numpy, scipy, scikit-rf, matplotlib, pytest and the klayout module come from requirements.txt), and the sky130A PDK under `PDK_ROOT`. It also needs `signoff`, the sign-off command installed on the design machines, which runs every bench at every corner and judges each row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off.

## Getting started

On a fresh machine with the tools above, these two commands do the whole set-up. The first runs the whole circuit with its sequencer at the typical corner and prints its figures. The second runs the tests.

```
make top
make test
```

A single bench runs at one corner with `signoff sim signoff/jalousie.toml BENCH --corner tt` (or `signoff/jalousie_hp.toml` for the stacked variant), after `make cosim models layout decks` has built the sequencer's d_cosim library, the well junction cards, both drawn cores, gate drivers and macros with their merged extractions and LEF abstracts, and jalousie_hp's decks. `make logic-bench` runs the sequencer around the model in Icarus. After a change to the circuits, `make model-params` (with `VARIANT=jalousie_hp` for the stacked variant) makes the model's typical parameters again from the model bench at tt, and after whole runs of jalousie, jalousie_hp and their cores `make datasheet RUN_NAME="..." HP_RUN_NAME="..."` draws the datasheet's curves and tables of both variants from them. `make touchstone` writes the S-parameters of the same runs as Touchstone files into build/touchstone. `make iip3` runs the two-tone bench of both variants at tt and records the figures that `make datasheet` reads. No row uses the iip3 bench, so a whole `signoff run` skips it. `signoff run signoff/core.toml --only drc,lvs` (or `signoff/core_hp.toml`) judges a drawing alone in seconds. The whole sign-off, as CI runs it, is `bash .ci/run`.
