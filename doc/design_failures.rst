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
