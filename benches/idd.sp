jalousie idd: static supply current in TX and then RX mode
* TX is held to 2 us, both enables are low from 2.0 to 2.1 us, then RX is
* held to 4 us. The measurement averages the VDD current over the last
* 0.5 us of each mode, long after the 10 ns gate and body settling.

.include ../circuits/jalousie.spice

* logic stand-in
VDDL vdd_logic 0 {vdd}
VLOGICTX logic_tx 0 PWL(0 {vdd} 2u {vdd} 2.0002u 0)
VLOGICRX logic_rx 0 PWL(0 0 2.1u 0 2.1002u {vdd})
XBUFTX logic_tx 0 0 vdd_logic vdd_logic en_tx sky130_fd_sc_hd__buf_2
XBUFRX logic_rx 0 0 vdd_logic vdd_logic en_rx sky130_fd_sc_hd__buf_2

* switch with 50 ohm ports and no RF
VDD vdd 0 {vdd}
XDUT tx ant rx en_tx en_rx vdd 0 jalousie
RPA tx 0 50
RANT ant 0 50
RLNA rx 0 50

* Gear integration, because the trapezoidal rule leaves a +-8 uA
* sample-to-sample ringing on the supply current in RX mode.
.option method=gear
.tran 1n 4u 0 5n
.control
run
set wr_singlescale
set wr_vecnames
wrdata idd.txt i(vdd)
.endc
.end
