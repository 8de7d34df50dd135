jalousie sp_rx: three-port S-parameters in RX mode
* Ports are TX 1, ANT 2 and RX 3, all 50 ohm. The sweep steps 2 MHz across
* the band, so 2.44 GHz and both band edges are points of it.

.include ../circuits/jalousie.spice

* logic stand-in, RX mode: M2 and M3 on
VDDL vdd_logic 0 {vdd}
VLOGICTX logic_tx 0 0
VLOGICRX logic_rx 0 {vdd}
XBUFTX logic_tx 0 0 vdd_logic vdd_logic en_tx sky130_fd_sc_hd__buf_2
XBUFRX logic_rx 0 0 vdd_logic vdd_logic en_rx sky130_fd_sc_hd__buf_2

* switch
VDD vdd 0 {vdd}
XDUT tx ant rx en_tx en_rx vdd 0 jalousie

* ports
VTX tx 0 dc 0 ac 1 portnum 1 z0 50
VANT ant 0 dc 0 ac 1 portnum 2 z0 50
VRX rx 0 dc 0 ac 1 portnum 3 z0 50

.sp lin 40 2.402G 2.480G
.control
run
set wr_singlescale
set wr_vecnames
wrdata sparams.txt S_1_1 S_2_1 S_3_1 S_1_2 S_2_2 S_3_2 S_1_3 S_2_3 S_3_3
.endc
.end
