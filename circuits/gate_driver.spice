* jalousie gate driver: enables to the four switch gate levels

* On jalousie each output drives a res_high_po gate resistor of 18 kohm or
* more, which sets the edge, so near-minimum inverters serve and leak little.
* A stack's line is wider and its resistors run in parallel, so the output
* stages take series and shunt as multipliers.

.subckt gate_driver en_tx en_rx g_tx_series g_tx_shunt g_rx_series g_rx_shunt vdd vss series=1 shunt=1

* tx side
XPT1 tx_b en_tx vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 ad=0.377 as=0.377 pd=3.18 ps=3.18
XNT1 tx_b en_tx vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.189 as=0.189 pd=1.88 ps=1.88
XPT2 g_tx_series tx_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 ad=0.377 as=0.377 pd=3.18 ps=3.18 m={series}
XNT2 g_tx_series tx_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.189 as=0.189 pd=1.88 ps=1.88 m={series}
XPT3 g_tx_shunt g_tx_series vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 ad=0.377 as=0.377 pd=3.18 ps=3.18 m={shunt}
XNT3 g_tx_shunt g_tx_series vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.189 as=0.189 pd=1.88 ps=1.88 m={shunt}

* rx side
XPR1 rx_b en_rx vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 ad=0.377 as=0.377 pd=3.18 ps=3.18
XNR1 rx_b en_rx vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.189 as=0.189 pd=1.88 ps=1.88
XPR2 g_rx_series rx_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 ad=0.377 as=0.377 pd=3.18 ps=3.18 m={series}
XNR2 g_rx_series rx_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.189 as=0.189 pd=1.88 ps=1.88 m={series}
XPR3 g_rx_shunt g_rx_series vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.3 ad=0.377 as=0.377 pd=3.18 ps=3.18 m={shunt}
XNR3 g_rx_shunt g_rx_series vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.65 ad=0.189 as=0.189 pd=1.88 ps=1.88 m={shunt}
.ends gate_driver
