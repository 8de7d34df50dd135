// Power-up reset test for jalousie_seq, Icarus
`timescale 1ns/1ps

module jalousie_seq_reset_tb;

  localparam real Period      = 31.25;
  localparam int  Instances   = 3;
  localparam int  CheckCycles = 40;

  // Each instance starts from its own power-up state with every register
  // unknown, because a register cannot be returned to X once it is known.
  // 0: clock running before and during reset, mode high
  // 1: clock stopped while reset is asserted, mode low
  // 2: mode and gap_load unknown until reset is asserted
  logic                 clk_free = 1'b0;
  logic [Instances-1:0] clk_gate = '1;
  logic [Instances-1:0] clk;
  logic [Instances-1:0] rst_n = '1;
  logic [Instances-1:0] mode;
  logic [Instances-1:0] gap_load;
  logic [Instances-1:0] en_tx;
  logic [Instances-1:0] en_rx;
  logic [Instances-1:0] ready;

  int unknown_outputs = 0;

  always #(Period / 2.0) clk_free = ~clk_free;

  assign clk = {Instances{clk_free}} & clk_gate;

  for (genvar index = 0; index < Instances; index++) begin : dut
    jalousie_seq seq (
      .clk      (clk[index]),
      .rst_n    (rst_n[index]),
      .mode     (mode[index]),
      .gap_in   (4'd0),
      .gap_load (gap_load[index]),
      .en_tx    (en_tx[index]),
      .en_rx    (en_rx[index]),
      .ready    (ready[index])
    );
  end

  task automatic count_unknown(input int index, input string when);
    logic [2:0] outputs;
    outputs = {en_tx[index], en_rx[index], ready[index]};
    for (int bit_index = 0; bit_index < 3; bit_index++) begin
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        unknown_outputs++;
        $display("instance %0d %s at %0.3f ns: en_tx=%b en_rx=%b ready=%b",
                 index, when, $realtime, en_tx[index], en_rx[index], ready[index]);
      end
    end
  endtask

  task automatic check_after_release(input int index);
    for (int count = 0; count < CheckCycles; count++) begin
      @(negedge clk_free);
      count_unknown(index, "after release");
    end
  endtask

  initial begin
    mode     = 3'b001;
    gap_load = 3'b000;
    mode[2]     = 1'bx;
    gap_load[2] = 1'bx;

    fork
      // Clock running
      begin
        repeat (3) @(posedge clk_free);
        #(5.0);
        rst_n[0] = 1'b0;
        #(1.0);
        count_unknown(0, "1 ns after reset assertion");
        repeat (3) @(posedge clk_free);
        #(9.0);
        rst_n[0] = 1'b1;
        check_after_release(0);
      end

      // Clock stopped during reset assertion
      begin
        repeat (2) @(posedge clk_free);
        #(3.0);
        clk_gate[1] = 1'b0;
        #(20.0);
        rst_n[1] = 1'b0;
        #(1.0);
        count_unknown(1, "1 ns after reset assertion, clock stopped");
        #(2 * Period);
        count_unknown(1, "during reset, clock stopped");
        @(negedge clk_free);
        clk_gate[1] = 1'b1;
        repeat (2) @(posedge clk_free);
        #(20.0);
        rst_n[1] = 1'b1;
        check_after_release(1);
      end

      // Inputs unknown until reset
      begin
        #(2.0);
        rst_n[2] = 1'b0;
        #(1.0);
        count_unknown(2, "1 ns after reset assertion, inputs unknown");
        mode[2]     = 1'b0;
        gap_load[2] = 1'b0;
        repeat (4) @(posedge clk_free);
        #(0.5);
        rst_n[2] = 1'b1;
        check_after_release(2);
      end
    join

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
