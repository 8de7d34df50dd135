* small core for tests/test_merge_fingers.py, written by hand in the form of Magic's flat extraction
.subckt small tx ant g body_m1 dnw_m1 body_m2 dnw_m2 vss
X0 ant g tx body_m1 sky130_fd_pr__nfet_01v8 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=0.15
X1 g_far g vss sky130_fd_pr__res_high_po_0p35 l=6.335
X2 ant g tx body_m1 sky130_fd_pr__nfet_01v8 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=0.15
X3 tx g ant body_m1 sky130_fd_pr__nfet_01v8 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=0.15
X4 ant g tx body_m1 sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.62 as=0.775 ps=5.31 w=5 l=0.15
X5 ant g tx body_m2 sky130_fd_pr__nfet_01v8 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=0.15
X6 ant g tx body_m1 sky130_fd_pr__nfet_01v8 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=0.15
R0 tx ant 0.25
Cw0 ant tx 9.2e-14
Cw1 body_m1 dnw_m1 4.58606e-14
Cw2 dnw_m1 vss 7.62969e-14
Cw3 vss dnw_m2 53f
Cw4 dnw_m2 body_m2 3.03595e-14
Cw5 body_m1 dnw_m2 2.1132e-16
Cw6 dnw_m1 dnw_m2 6.012e-17
Cw7 tx ant 1.5f
Cw8 body_m2 vss 8.4162e-16
Cw9 dnw_inner vss 3.1e-16
.ends small
