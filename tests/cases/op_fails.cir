* operating point that fails on purpose: node a is held by capacitors alone
* Written for tests/test_ngspice.py. ngspice finds no operating point by gmin
* or source stepping, falls back to a transient from zero and runs on.
V1 in 0 dc 1
C1 in a 1p
C2 a 0 1p
R1 in b 1k
R2 b 0 1k
.tran 1n 10n
.control
run
wrdata op_case.txt v(a) v(b)
.endc
.end
