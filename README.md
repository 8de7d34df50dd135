# jalousie

jalousie is a single-pole double-throw transmit/receive switch for a 2.4 GHz BLE radio, built in sky130. It lets the power amplifier (up to +3 dBm) and the LNA share one antenna. Four nfet_01v8 arms do the switching. Each device sits in its own isolated p-well inside its own deep n-well, with its gate, body and deep n-well tied off through res_high_po resistors, so that gate and body float at RF (body floating). A CMOS gate driver sets the four gates, two off-chip inductors with Q 15 (L1 and L2) resonate the off shunt arms, and a SystemVerilog sequencer changes mode break-before-make at 32 MHz. The main figure is TX insertion loss at 2.44 GHz.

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

In TX mode M1 and M4 are on and M2 and M3 are off. L1 resonates the off capacitance of M3 and the TX node, so the TX shunt looks open, and M4 shorts the RX node, so the little that leaks through M2 never reaches the LNA. RX mode is the mirror image. During a mode change both series arms are off and both shunt arms are on for the programmed gap.

## Results

All figures below come from the schematic (transistors with junction areas and estimated wire loads, the core not yet drawn), in the whole run `signoff run signoff/jalousie.toml` as `.ci/run` makes it on a clean clone. The tt column is the typical corner (1.8 V, 27 C), and the last column is the worst of the five corners with the corner that gave it. Nothing here is from an extracted layout yet, and what is still open stands in `signoff/pending`.

| Figure | Limit | tt, schematic | Worst corner, schematic | Bench |
|---|---|---|---|---|
| TX insertion loss at 2.44 GHz | at most 2.0 dB | 0.35 dB | 0.42 dB (ss_hot) | sp_tx |
| TX isolation into RX, 2.402 to 2.480 GHz | at least 25 dB | 51.1 dB | 47.4 dB (ss_hot) | sp_tx |
| Antenna return loss, TX mode | at most -9 dB | -26.0 dB | -23.6 dB (ss_hot) | sp_tx |
| RX insertion loss at 2.44 GHz | at most 2.5 dB | 0.46 dB | 0.58 dB (ss_hot) | sp_rx |
| RX isolation into TX, 2.402 to 2.480 GHz | at least 25 dB | 46.8 dB | 43.1 dB (ss_hot) | sp_rx |
| Antenna return loss, RX mode | at most -9 dB | -23.2 dB | -21.0 dB (ss_hot) | sp_rx |
| TX input 1 dB compression point | at least +6 dBm | +15.0 dBm | +14.2 dBm (ff_hot) | p1db |
| Static supply current, TX and RX mode | at most 4 uA | 1.1 nA | tt only | idd |
| TX loss, whole circuit with sequencer | at most 2.0 dB | 0.35 dB | 0.43 dB (ss_hot) | top |
| RX loss, whole circuit with sequencer | at most 2.5 dB | 0.46 dB | 0.58 dB (ss_hot) | top |
| Settling to 0.1 dB after a mode edge | at most 500 ns | 290 ns | 290 ns (tt) | top |
| Series gate overlap at the minimum gap | 0 ns | 0 ns | 0 ns | bbm |
| Arm resistors, worst w R C at 2.44 GHz | at least 100 | 152 | 107.5 (ff_cold) | arms |
| Arm gate and body time constant, worst | at most 15 ns | 12.4 ns | 14.5 ns (ss_hot) | arms |

Most of the 290 ns of settling is the sequencer itself: up to four clock periods through the synchroniser and glitch filter, then the default gap of four periods. The last 40 ns hold the gate and body settling and the 25 ns measurement window.

## Ports

| Port | Direction | Description |
|---|---|---|
| TX | RF | From the PA, 50 ohm |
| ANT | RF | To the antenna, 50 ohm |
| RX | RF | To the LNA, 50 ohm |
| VDD | supply | 1.62 to 1.98 V, gate driver and deep n-wells |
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
| circuits | Hand-written SPICE, one block a file: switch_arm, jalousie_core, wells, gate_driver and the top level jalousie |
| rtl | The sequencer jalousie_seq and its one-vector wrapper for ngspice's d_cosim |
| tb | Icarus testbenches of the sequencer |
| benches | ngspice decks: sp_tx, sp_rx, p1db, idd, top, bbm |
| jalousie_meas | Python measurement (numpy, scikit-rf) that turns what the decks write into figures |
| tests | pytest tests of the measurement, their inputs in tests/cases, planted faults in tests/faults |
| signoff | The sign-off configuration, the locked limits and the pending list |
| scripts | well_diodes.py, which writes the PDK's well junction cards with their series resistance in ngspice's units (make models) |
| doc | Design review table and design failure notes |

## Tools

The project needs ngspice 45 with d_cosim and vlnggen, Verilator, Icarus Verilog, GNU make, Python 3 with pip, and the sky130A PDK under `PDK_ROOT`. It also needs `signoff`, the sign-off command installed on the design machines, which runs every bench at every corner and judges each row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is not a sign-off.

## Getting started

On a fresh machine with the tools above, these two commands do the whole set-up. The first runs the whole circuit with its sequencer at the typical corner and prints its figures. The second runs the tests.

```
make top
make test
```

A single bench runs at one corner with `signoff sim signoff/jalousie.toml BENCH --corner tt`, after `make cosim models` has built the sequencer's d_cosim library and the well junction cards. The whole sign-off, as CI runs it, is `bash .ci/run`.
