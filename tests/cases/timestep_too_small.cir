* a transient that stops early on purpose: a switch that closes on its own node
* Written for tests/test_ngspice.py. ngspice ends the run with "timestep too
* small" and then says only that the netlist ran nothing.
V1 in 0 pulse(0 5 1n 1p 1p 5n 10n)
R1 in a 1
S1 a 0 a 0 sw
C1 a 0 1e-18
.model sw sw vt=1 vh=0.9 ron=1e-6 roff=1e12
.tran 1n 20n
.control
run
.endc
.end
