jalousie p1db: TX-mode input compression point from a stepped 2.44 GHz tone
* The PA tone steps every 100 ns through -10 dBm and then 0 to +18 dBm of
* available power in 1 dB steps (EMF amplitude 0.6325 V x 10^(P/20)), with
* a 2 ns ramp between steps. The measurement takes each step's last 25 ns.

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
VAMP amplitude 0 PWL(
+ 0 0.2 100n 0.2 102n 0.6325 200n 0.6325 202n 0.7096 300n 0.7096 302n 0.7962
+ 400n 0.7962 402n 0.8934 500n 0.8934 502n 1.0024 600n 1.0024 602n 1.1247
+ 700n 1.1247 702n 1.2619 800n 1.2619 802n 1.4159 900n 1.4159 902n 1.5887
+ 1000n 1.5887 1002n 1.7825 1100n 1.7825 1102n 2.0 1200n 2.0 1202n 2.244
+ 1300n 2.244 1302n 2.5179 1400n 2.5179 1402n 2.8251 1500n 2.8251
+ 1502n 3.1698 1600n 3.1698 1602n 3.5566 1700n 3.5566 1702n 3.9905
+ 1800n 3.9905 1802n 4.4774 1900n 4.4774 1902n 5.0238 2000n 5.0238)
BPA pa_emf 0 V = v(amplitude) * sin(2 * pi * 2.44e9 * time)
RPA pa_emf tx 50
RANT ant 0 50
RLNA rx 0 50

* At ngspice's default reltol of 1e-3 P1dB rose by 0.04 to 0.06 dB with every
* halving of the step. At 1e-4 it stays within 0.02 dB.
.options reltol=1e-4
.tran 2p 2u 0 16p
.control
run
set wr_singlescale
set wr_vecnames
wrdata p1db.txt v(pa_emf) v(ant)
.endc
.end
