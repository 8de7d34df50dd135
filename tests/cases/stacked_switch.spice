* Written by hand for tests/test_stress.py: a small switch in the form of jalousie,
* with a stacked TX series arm of two members (m1a and m1b, each with its own gate
* and body), an RX series arm as a subcircuit instance, as the schematic writes it,
* and a TX shunt arm written flat, as Magic writes an extraction. Fingers of every
* arm are written both ways round. Not simulated, only read.

.subckt jalousie tx ant rx en_tx en_rx vdd vss
XCORE tx_pin ant_pin rx tx_return_pin g_tx_series g_tx_shunt g_rx_series
+ body_m1a dnw_m1a body_m1b dnw_m1b body_m2 dnw_m2 body_m3 dnw_m3 vdd vss jalousie_core
RTX tx tx_pin 0.1
RANT ant ant_pin 0.1
RTXRETURN tx_return_pin vss 0.1
.ends jalousie

.subckt jalousie_core tx ant rx tx_return g_tx_series g_tx_shunt g_rx_series
+ body_m1a dnw_m1a body_m1b dnw_m1b body_m2 dnw_m2 body_m3 dnw_m3 vdd vss

* stacked tx series arm, members joined at mid
X1 tx xm1a_gate mid body_m1a sky130_fd_pr__nfet_01v8 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=0.15
X2 mid xm1a_gate tx body_m1a sky130_fd_pr__nfet_01v8 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=0.15
X3 ant xm1b_gate mid body_m1b sky130_fd_pr__nfet_01v8 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=0.15
X4 mid xm1b_gate ant body_m1b
+ sky130_fd_pr__nfet_01v8 ad=0.775 pd=5.31 as=0.775 ps=5.31 w=5 l=0.15
X5 g_tx_series xm1a_gate vss sky130_fd_pr__res_high_po_0p35 l=4.75
X6 g_tx_series xm1b_gate vss sky130_fd_pr__res_high_po_0p35 l=4.75

* rx series arm
XM2 rx ant g_rx_series body_m2 dnw_m2 vdd vss arm nf=2

* tx shunt arm
X7 tx_return xm3_gate tx body_m3 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X8 tx xm3_gate tx_return body_m3 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X9 tx_return xm3_gate tx body_m3 sky130_fd_pr__nfet_01v8 w=5 l=0.15
X10 g_tx_shunt xm3_gate vss sky130_fd_pr__res_high_po_0p35 l=6.3

* wells and bleed
X11 ant vss vss sky130_fd_pr__res_high_po_0p35 l=54
X12 dnw_m3 vdd vss sky130_fd_pr__res_high_po_0p35 l=11.4
Cw0 ant body_m1b 4.9e-15
.ends jalousie_core

.subckt arm drain source control body dnw vdd vss nf=2
XF1 drain gate source body sky130_fd_pr__nfet_01v8 w=5 l=0.15
XF2 source gate drain body sky130_fd_pr__nfet_01v8 w=5 l=0.15
XP1 vdd gate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XRG control gate vss sky130_fd_pr__res_high_po_0p35 l=12
XRW dnw vdd vss sky130_fd_pr__res_high_po_0p35 l=24
.ends arm
