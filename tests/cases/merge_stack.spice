* two-member stack for tests/test_merge_fingers.py, written by hand in the form of Magic's flat extraction
.subckt stack ant rx g body_m2a dnw_m2a body_m2b dnw_m2b vdd vss
X0 ant xm2a_gate m2_1 body_m2a sky130_fd_pr__nfet_01v8 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=0.15
X1 m2_1 xm2a_gate ant body_m2a sky130_fd_pr__nfet_01v8 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=0.15
X2 ant xm2a_gate m2_1 body_m2a sky130_fd_pr__nfet_01v8 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=0.15
X3 m2_1 xm2b_gate rx body_m2b sky130_fd_pr__nfet_01v8 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=0.15
X4 ant m2_1 sky130_fd_pr__cap_mim_m3_1 l=16.8 w=16.8
X5 rx xm2b_gate m2_1 body_m2b sky130_fd_pr__nfet_01v8 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=0.15
X6 dnw_m2a net_465_835_2_985 vss sky130_fd_pr__res_high_po_0p35 l=6.665
X7 ant net_474_5_n0_215 vss sky130_fd_pr__res_high_po_0p35 l=13.335
X8 m2_1 xm2b_gate rx body_m2b sky130_fd_pr__nfet_01v8 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=0.15
X9 g xm2a_gate vss sky130_fd_pr__res_high_po_0p35 l=8.3
X10 xm2b_gate g vss sky130_fd_pr__res_high_po_0p35 l=8.3
X11 m2_1 rx sky130_fd_pr__cap_mim_m3_1 l=7.3 w=7.3
X12 net_465_835_2_985 vdd vss sky130_fd_pr__res_high_po_0p35 l=13.335
X13 net_474_5_n0_215 m2_1 vss sky130_fd_pr__res_high_po_0p35 l=26.67
Cw0 ant m2_1 1.431e-13
Cw1 body_m2a dnw_m2a 5.65602e-14
Cw2 dnw_m2a vss 9.17571e-14
Cw3 body_m2b dnw_m2b 5.65602e-14
Cw4 vss dnw_m2b 9.17546e-14
Cw5 body_m2a m2_1 5.42631e-15
Cw6 m2_1 vss 3.34605e-14
Cw7 m2_1 rx 1.2385e-13
.ends stack
