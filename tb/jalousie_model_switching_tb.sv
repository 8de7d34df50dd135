// The sequencer and the model through the mode changes of the top bench, loss of both paths every ns
`timescale 1ns/1ps

module jalousie_model_switching_tb;

  localparam real Period = 31.25;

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

  // PA at +3 dBm and antenna at -20 dBm, as in the top bench, both at 2.44 GHz
  real carrier_hz = 2.44e9;
  real tx_loss_db, rx_loss_db, pa_leak_db;

  jalousie_switch_paths #(.PA_DBM(3.0), .ANTENNA_DBM(-20.0)) paths (
    .en_tx, .en_rx, .carrier_hz, .tx_loss_db, .rx_loss_db, .pa_leak_db
  );

  initial begin
    #100.25 rst_n = 1'b1;
    #600.6 mode = 1'b1;
    #800 mode = 1'b0;
  end

  initial begin
    $display("time_ns mode en_tx en_rx tx_loss_db rx_loss_db");
    for (int step = 1; step <= 2300; step++) begin
      #1;
      $display("%0d %b %b %b %.6f %.6f", step, mode, en_tx, en_rx, tx_loss_db, rx_loss_db);
    end
    $finish;
  end

endmodule
