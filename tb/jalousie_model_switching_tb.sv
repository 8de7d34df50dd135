// The sequencer and the model through the mode changes of the top bench, loss of both paths every ns
`timescale 1ns/1ps

module jalousie_model_switching_tb;

  localparam real Period = 31.25;
  localparam real PortR  = 50.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       mode = 1'b0;
  logic [3:0] gap_in = 4'd0;
  logic       gap_load = 1'b0;
  logic       en_tx;
  logic       en_rx;
  logic       ready;

  jalousie_seq seq (.*);

  // Clock edges at the middle of the bench clock's 0.5 ns edges
  initial begin
    #0.25;
    forever begin
      clk = 1'b1;
      #(Period / 2.0);
      clk = 1'b0;
      #(Period / 2.0);
    end
  end

  // PA at +3 dBm into one copy, antenna at -20 dBm into the other
  real pa_wave, antenna_wave;
  real zero = 0.0;
  real pa_ant_i, pa_ant_q, pa_rx_i, pa_rx_q;
  real antenna_ant_i, antenna_ant_q, antenna_rx_i, antenna_rx_q;

  initial begin
    pa_wave = $sqrt(2.0 * PortR * 1.0e-3 * 10.0 ** (3.0 / 10.0));
    antenna_wave = $sqrt(2.0 * PortR * 1.0e-3 * 10.0 ** (-20.0 / 10.0));
  end

  jalousie_model pa_path (
    .en_tx, .en_rx,
    .tx_i(pa_wave), .tx_q(zero), .ant_in_i(zero), .ant_in_q(zero),
    .ant_i(pa_ant_i), .ant_q(pa_ant_q), .rx_i(pa_rx_i), .rx_q(pa_rx_q)
  );

  jalousie_model antenna_path (
    .en_tx, .en_rx,
    .tx_i(zero), .tx_q(zero), .ant_in_i(antenna_wave), .ant_in_q(zero),
    .ant_i(antenna_ant_i), .ant_q(antenna_ant_q), .rx_i(antenna_rx_i), .rx_q(antenna_rx_q)
  );

  function automatic real loss_db(input real i, input real q, input real wave);
    return -20.0 * $log10($sqrt(i * i + q * q) / wave);
  endfunction

  initial begin
    #100.25 rst_n = 1'b1;
    #600.6 mode = 1'b1;
    #800 mode = 1'b0;
  end

  initial begin
    $display("time_ns mode en_tx en_rx tx_loss_db rx_loss_db");
    for (int step = 1; step <= 2300; step++) begin
      #1;
      $display("%0d %b %b %b %.6f %.6f", step, mode, en_tx, en_rx,
               loss_db(pa_ant_i, pa_ant_q, pa_wave), loss_db(antenna_rx_i, antenna_rx_q, antenna_wave));
    end
    $finish;
  end

endmodule
