// Break-before-make mode sequencer for the jalousie T/R switch.
//
// The asynchronous mode input passes a two-flop synchroniser and counts only
// once the synchronised value has held for two cycles, so a glitch shorter
// than a clock period is ignored and a real change is acted on at the fourth
// clock edge. On a change we drop both enables and ready at once, wait gap
// cycles (at least 2) with both arms off, then raise the new enable and ready
// together. A change during the wait restarts it toward the latest mode, and
// after reset the settled mode is applied as if it were a change.

module jalousie_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       mode,
  input  logic [3:0] gap_in,
  input  logic       gap_load,
  output logic       en_tx,
  output logic       en_rx,
  output logic       ready
);

  localparam logic [3:0] GapReset = 4'd4;
  localparam logic [3:0] GapMin   = 4'd2;

  // Reset synchroniser
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign reset_n = reset_pipe[1];

  // Mode synchroniser and glitch filter
  // mode_pipe[0..1] is the two-flop synchroniser and mode_pipe[2] holds the
  // previous synchronised sample. The fill bits keep the reset values of the
  // pipe from being taken as a settled mode.
  logic [2:0] mode_pipe;
  logic [2:0] fill;
  logic       settled;
  logic       mode_sync;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      mode_pipe <= 3'b000;
      fill      <= 3'b000;
    end else begin
      mode_pipe <= {mode_pipe[1:0], mode};
      fill      <= {fill[1:0], 1'b1};
    end
  end

  assign mode_sync = mode_pipe[1];
  assign settled   = fill[2] && (mode_pipe[1] == mode_pipe[2]);

  // Gap register
  logic [3:0] gap;
  logic [3:0] gap_count;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n)      gap <= GapReset;
    else if (gap_load) gap <= gap_in;
  end

  assign gap_count = (gap < GapMin) ? GapMin : gap;

  // Sequencer
  // The wait counter is loaded from the gap register when a change is seen,
  // so a gap_load during a wait takes effect from the next change (or
  // restart) and the wait in progress keeps its length.
  logic       target;
  logic       target_valid;
  logic [3:0] wait_count;
  logic       change;

  assign change = settled && (!target_valid || mode_sync != target);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      target       <= 1'b0;
      target_valid <= 1'b0;
      wait_count   <= 4'd0;
      en_tx        <= 1'b0;
      en_rx        <= 1'b0;
      ready        <= 1'b0;
    end else if (change) begin
      target       <= mode_sync;
      target_valid <= 1'b1;
      wait_count   <= gap_count;
      en_tx        <= 1'b0;
      en_rx        <= 1'b0;
      ready        <= 1'b0;
    end else if (wait_count != 4'd0) begin
      wait_count <= wait_count - 4'd1;
      if (wait_count == 4'd1) begin
        en_tx <= target;
        en_rx <= !target;
        ready <= 1'b1;
      end
    end
  end

  // Both arms on
`ifndef SYNTHESIS
  always @(posedge clk) begin
    assert (!(en_tx === 1'b1 && en_rx === 1'b1))
      else $error("jalousie_seq: en_tx and en_rx both high at %0t", $time);
  end
`endif

endmodule
