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
