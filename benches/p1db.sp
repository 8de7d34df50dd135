jalousie p1db: TX-mode input compression point from a stepped 2.44 GHz tone
* The PA tone steps every 100 ns through -10 dBm and then from 0 dBm up in
* 1 dB steps of available power (EMF amplitude 0.6325 V x 10^(P/20)). The
* measurement takes each step's last 25 ns.

.include ../circuits/jalousie.spice

* logic stand-in, TX selected
VDDL vdd_logic 0 {vdd}
VLOGICTX logic_tx 0 {vdd}
VLOGICRX logic_rx 0 0
XBUFTX logic_tx 0 0 vdd_logic vdd_logic en_tx sky130_fd_sc_hd__buf_2
XBUFRX logic_rx 0 0 vdd_logic vdd_logic en_rx sky130_fd_sc_hd__buf_2

* switch
VDD vdd 0 {vdd}
XDUT tx ant rx en_tx en_rx vdd 0 jalousie

* PA behind 50 ohm, antenna and LNA as 50 ohm loads
* The first step is -10 dBm and step k after it k - 1 dBm, each ramped in
* over 2 ns from the level before, so the stop time sets the sweep's top:
* 2 us ends at +18 dBm.
.param sweep_stop=2u
BPA pa_emf 0 V = pa_emf_at(floor(time / 100n)) * sin(2 * pi * 2.44e9 * time)
.func pa_level(k) {0.6325 * pow(10, ((k < 1) ? -10 : k - 1) / 20)}
.func pa_emf_at(k) {pa_level(k - 1) + (pa_level(k) - pa_level(k - 1)) * min((time - k * 100n) / 2n, 1)}
RPA pa_emf tx 50
RANT ant 0 50
RLNA rx 0 50

* At ngspice's default reltol of 1e-3 P1dB rose by 0.04 to 0.06 dB with every
* halving of the step. At 1e-4 it stays within 0.02 dB.
.options reltol=1e-4
.tran 2p {sweep_stop} 0 16p
.control
run
set wr_singlescale
set wr_vecnames
wrdata p1db.txt v(pa_emf) v(ant)
.endc
.end
