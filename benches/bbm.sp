jalousie bbm: series gate overlap at the minimum gap, both mode edges
* The gap register is loaded with 1 on the clock edge at 218.75 ns, which the
* sequencer takes as its minimum of 2 cycles. enable_gap_ns shows that it did. mode goes to TX at 700.6 ns and back to RX at
* 1200.6 ns. The measurement takes the gates of M1 and M2 behind their
* resistors, where the switch sees them. signoff renames xmacro.xcore.xm1.gate to
* the extracted xmacro.xcore.xm1_gate only in a cell placed by the deck itself,
* and the core sits inside jalousie, so the deck names the extracted net.

.include ../circuits/jalousie.spice

* radio side: 32 MHz clock, reset, mode and a gap write, 0.5 ns edges
VDDL vdd_logic 0 {vdd}
VCLK clk 0 PULSE(0 {vdd} 0 0.5n 0.5n 15.125n 31.25n)
VRST rst_n 0 PWL(0 0 100n 0 100.5n {vdd})
VMODE mode 0 PWL(0 0 700.6n 0 701.1n {vdd} 1200.6n {vdd} 1201.1n 0)
VGAP0 gap0 0 {vdd}
VGAPZERO gap_zero 0 0
VLOAD gap_load 0 PWL(0 0 200n 0 200.5n {vdd} 230n {vdd} 230.5n 0)

* sequencer
ABRIDGEIN [clk rst_n mode gap0 gap_zero gap_zero gap_zero gap_load]
+ [d_clk d_rst_n d_mode d_gap0 d_gap1 d_gap2 d_gap3 d_gap_load] seq_in
.model seq_in adc_bridge(in_low=0.6 in_high=1.2 rise_delay=100p fall_delay=100p)
ASEQ [d_gap_load d_gap3 d_gap2 d_gap1 d_gap0 d_mode d_rst_n d_clk] [d_ready d_en_rx d_en_tx] seq
.model seq d_cosim simulation="$ROOT/build/cosim/jalousie_seq_cosim.so" delay=100p
ABRIDGEOUT [d_en_tx d_en_rx] [seq_tx seq_rx] seq_out
.model seq_out dac_bridge(out_low=0 out_high={vdd} out_undef=0.9 input_load=1f t_rise=200p t_fall=200p)

* logic output cells on their own supply
XBUFTX seq_tx 0 0 vdd_logic vdd_logic en_tx sky130_fd_sc_hd__buf_2
XBUFRX seq_rx 0 0 vdd_logic vdd_logic en_rx sky130_fd_sc_hd__buf_2

* switch with 50 ohm ports and no RF
* stack is the number of devices in each of M2 and M3. On a stack the deck
* takes the gate of the member at the antenna.
.param stack=1
.csparam stack={stack}
VDD vdd 0 {vdd}
XDUT tx ant rx en_tx en_rx vdd 0 jalousie
RPA tx 0 50
RANT ant 0 50
RLNA rx 0 50

.tran 0.1n 1.6u 0 0.2n
.control
run
meas tran rx_release when v(en_rx)=0.9 fall=1
meas tran tx_enable when v(en_tx)=0.9 rise=1
let enable_gap_ns = (tx_enable - rx_release) * 1e9
print enable_gap_ns
let gate_tx = v(xdut.xmacro.xcore.xm1_gate)
if stack = 1
  let gate_rx = v(xdut.xmacro.xcore.xm2_gate)
else
  let gate_rx = v(xdut.xmacro.xcore.xm2a_gate)
end
set wr_singlescale
set wr_vecnames
wrdata bbm.txt gate_tx gate_rx
.endc
.end
