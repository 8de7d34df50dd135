* operating point that converges: node a has its own 1 Mohm to ground
* Written for tests/test_ngspice.py, the same circuit as op_fails.cir with R3.
V1 in 0 dc 1
C1 in a 1p
C2 a 0 1p
R3 a 0 1meg
R1 in b 1k
R2 b 0 1k
.tran 1n 10n
.control
run
wrdata op_case.txt v(a) v(b)
.endc
.end
