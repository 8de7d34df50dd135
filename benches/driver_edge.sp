jalousie driver_edge: 10 to 90 % edges of the gate driver's outputs into their arms
* The whole top level is placed with its RF ports grounded, so each driver
* output drives exactly its arms' Rg and gates, and the wells are tied as the
* top level ties them. Its configuration lists only the driver, which runs
* extracted, and the core is its schematic. TX is released at 100 ns and RX
* enabled at 150 ns, RX is released at 300 ns and TX enabled at 350 ns, so
* every output makes one edge each way.

.include ../circuits/jalousie.spice

* enables from the logic's output cells
VDDL vdd_logic 0 {vdd}
VLOGICTX logic_tx 0 PWL(0 {vdd} 100n {vdd} 100.2n 0 350n 0 350.2n {vdd})
VLOGICRX logic_rx 0 PWL(0 0 150n 0 150.2n {vdd} 300n {vdd} 300.2n 0)
XBUFTX logic_tx 0 0 vdd_logic vdd_logic en_tx sky130_fd_sc_hd__buf_2
XBUFRX logic_rx 0 0 vdd_logic vdd_logic en_rx sky130_fd_sc_hd__buf_2

VDD vdd 0 {vdd}
XDUT 0 0 0 en_tx en_rx vdd 0 jalousie

* The edges move 1 % from a 10 ps to a 5 ps step and 0.02 % from 5 to 2.5 ps.
.tran 1p 450n 0 5p
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
let g_tx_series = v(xdut.xmacro.g_tx_series)
let g_tx_shunt = v(xdut.xmacro.g_tx_shunt)
let g_rx_series = v(xdut.xmacro.g_rx_series)
let g_rx_shunt = v(xdut.xmacro.g_rx_shunt)
wrdata driver_edge.txt v(vdd) g_tx_series g_tx_shunt g_rx_series g_rx_shunt
.endc
.end
