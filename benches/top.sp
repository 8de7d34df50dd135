jalousie top: whole switch with its sequencer, RX to TX to RX at the default gap
* Reset is released at 100 ns, so the sequencer selects RX by itself. mode
* goes to TX at 700.6 ns and back to RX at 1500.6 ns, off the clock edges.
* The PA tone is the variant's rated power pa_dbm at 2.44 GHz (+3 dBm on
* jalousie) and the antenna tone -20 dBm at 2.40 GHz, both as available power
* behind 50 ohm. 25 ns windows hold 61 and 60 whole cycles of the two, which
* separates them in the measurement. The record also keeps TX and M1's pins
* and body, whose peaks through the mode changes show whether the PA may keep
* transmitting while the switch changes mode.

.include ../circuits/jalousie.spice

* radio side: 32 MHz clock, reset and mode with 0.5 ns edges
VDDL vdd_logic 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 0 0.5n 0.5n 15.125n 31.25n)
VRST rst_n 0 PWL(0 0 100n 0 100.5n {vdd})
VMODE mode 0 PWL(0 0 700.6n 0 701.1n {vdd} 1500.6n {vdd} 1501.1n 0)
VGAP gap_in 0 0

* sequencer
ABRIDGEIN [clk rst_n mode gap_in gap_in gap_in gap_in gap_in]
+ [d_clk d_rst_n d_mode d_gap0 d_gap1 d_gap2 d_gap3 d_gap_load] seq_in
.model seq_in adc_bridge(in_low=0.6 in_high=1.2 rise_delay=100p fall_delay=100p)
ASEQ [d_gap_load d_gap3 d_gap2 d_gap1 d_gap0 d_mode d_rst_n d_clk] [d_ready d_en_rx d_en_tx] seq
.model seq d_cosim simulation="$ROOT/build/cosim/jalousie_seq_cosim.so" delay=100p
ABRIDGEOUT [d_en_tx d_en_rx d_ready] [seq_tx seq_rx ready] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef=0.9 input_load=1f t_rise=200p t_fall=200p)

* logic output cells on their own supply
XBUFTX seq_tx 0 0 vdd_logic vdd_logic en_tx sky130_fd_sc_hd__buf_2
XBUFRX seq_rx 0 0 vdd_logic vdd_logic en_rx sky130_fd_sc_hd__buf_2
XBUFREADY ready 0 0 vdd_logic vdd_logic ready_out sky130_fd_sc_hd__buf_2

* switch
VDD vdd 0 {vdd}
XDUT tx ant rx en_tx en_rx vdd 0 jalousie

* PA and antenna behind 50 ohm, LNA as a 50 ohm load
.param pa_dbm=3
BPA pa_emf 0 V = {0.6325 * pow(10, pa_dbm / 20)} * sin(2 * pi * 2.44e9 * time)
RPA pa_emf tx 50
BANT ant_emf 0 V = 0.06325 * sin(2 * pi * 2.40e9 * time)
RANT ant_emf ant 50
RLNA rx 0 50

.tran 2p 2.3u 0 16p
.control
run
set wr_singlescale
set wr_vecnames
wrdata top.txt v(pa_emf) v(ant_emf) v(ant) v(rx) v(mode) v(tx) v(xdut.tx_pin) v(xdut.ant_pin) v(xdut.body_m1)
.endc
.end
