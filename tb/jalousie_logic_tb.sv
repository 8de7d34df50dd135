// Self-checking testbench of jalousie_seq driving the real-number model of the switch
`timescale 1ns/1ps

module jalousie_logic_tb;

  localparam real Period      = 31.25;
  localparam int  Rounds      = 64;
  localparam int  DefaultGap  = 4;
  localparam real SettleNs    = 500.0;
  localparam real SettleDb    = 0.1;
  localparam real IsolationDb = 25.0;
  localparam real PaDbm       = 3.0;
  localparam real AntennaDbm  = -50.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       mode = 1'b0;
  logic [3:0] gap_in = 4'd0;
  logic       gap_load = 1'b0;
  logic       en_tx;
  logic       en_rx;
  logic       ready;

  jalousie_seq seq (.*);

  always #(Period / 2.0) clk = ~clk;

  // The switch's model, its paths read apart
  real carrier_hz = 2.44e9;
  real tx_loss_db, rx_loss_db, pa_leak_db;

  jalousie_switch_paths #(.PA_DBM(PaDbm), .ANTENNA_DBM(AntennaDbm)) paths (
    .en_tx, .en_rx, .carrier_hz, .tx_loss_db, .rx_loss_db, .pa_leak_db
  );

  // Failure log
  int failures = 0;
  int checks = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL t=%0.3f ns: %s", $realtime, what);
  endtask

  // Seeded stimulus
  int seed = 20261219;

  function automatic int random_range(input int low, input int high);
    int value;
    value = $random(seed);
    if (value < 0) value = -value;
    return low + value % (high - low + 1);
  endfunction

  // The channel hops draw from a seed of their own, so the rest of the stimulus stays as it was
  int channel_seed = 20261220;

  function automatic real ble_channel_hz();
    int channel;
    channel = $random(channel_seed);
    if (channel < 0) channel = -channel;
    return 2.402e9 + 2.0e6 * (channel % 40);
  endfunction

  // Enables never both high
  always @(en_tx or en_rx) begin
    checks++;
    if (en_tx === 1'b1 && en_rx === 1'b1) fail("en_tx and en_rx both high");
  end

  // No PA tone into RX beyond the isolation of the off path
  always @(pa_leak_db) begin
    if (rst_n && pa_leak_db < IsolationDb) fail($sformatf("PA tone reaches RX %.2f dB below the PA", pa_leak_db));
  end

  // Both enables low for at least the effective gap before an arm is enabled
  // gap_applied is the gap that the sequencer took at its last mode change
  real both_low_since = 0.0;
  int  gap_register = DefaultGap;
  int  gap_applied = DefaultGap;

  always @(posedge clk) if (gap_load) gap_register <= gap_in;

  always @(en_tx or en_rx) begin
    if (!en_tx && !en_rx) both_low_since = $realtime;
  end

  always @(posedge en_tx or posedge en_rx) begin
    checks++;
    if ($realtime - both_low_since < (gap_applied < 2 ? 2 : gap_applied) * Period - 0.5)
      fail($sformatf("arm enabled %.2f ns after both went low, gap %0d",
                     $realtime - both_low_since, gap_applied));
  end

  // Settled loss of each mode, taken once at the start
  real final_tx_loss;
  real final_rx_loss;
  bit  calibrated = 1'b0;

  // Mode writes
  int  writes = 0;
  real last_write = 0.0;
  int  gaps_seen [16];

  task automatic check_ready_falls(input int write);
    #(4.0 * Period);
    checks++;
    if (ready !== 1'b0) fail($sformatf("ready still high four periods after mode write %0d", write));
  endtask

  // Loss of the mode written, within SettleDb of its final value SettleNs
  // after the write; the last time it was outside gives the settling time
  real settle_worst = 0.0;

  task automatic check_settled(input int write, input logic written);
    real loss, final_loss, outside_ns;
    final_loss = written ? final_tx_loss : final_rx_loss;
    outside_ns = 0.0;
    for (int step = 1; step <= int'(SettleNs); step++) begin
      #1;
      if (write != writes) return;
      loss = written ? tx_loss_db : rx_loss_db;
      if (loss - final_loss > SettleDb || final_loss - loss > SettleDb) outside_ns = step;
    end
    checks++;
    if (outside_ns >= SettleNs)
      fail($sformatf("%s loss %.3f dB, %.3f dB from final, %.0f ns after mode write %0d",
                     written ? "TX" : "RX", loss, loss - final_loss, SettleNs, write));
    if (outside_ns + 1.0 > settle_worst) settle_worst = outside_ns + 1.0;
  endtask

  task automatic write_mode(input logic value);
    mode = value;
    carrier_hz = ble_channel_hz();
    writes++;
    last_write = $realtime;
    fork
      check_ready_falls(writes);
    join_none
    if (calibrated && gap_register == DefaultGap) begin
      fork
        check_settled(writes, value);
      join_none
    end
  endtask

  always @(negedge ready) gap_applied = gap_register;

  // Follow the handshake: ignore ready for five periods, then wait for it
  task automatic handshake;
    real deadline;
    #(5.0 * Period);
    deadline = last_write + (4 + 2 + 15 + 2) * Period;
    while (ready !== 1'b1 && $realtime < deadline) #1;
    checks++;
    if (ready !== 1'b1) begin
      fail($sformatf("ready not high %.0f ns after mode write %0d", $realtime - last_write, writes));
    end else if (en_tx !== mode || en_rx !== !mode) begin
      fail($sformatf("ready high with en_tx %b en_rx %b, mode %b", en_tx, en_rx, mode));
    end
  endtask

  // Load a gap on the radio's clock, just after an edge
  task automatic load_gap(input int value);
    @(posedge clk);
    #2;
    gap_in = value[3:0];
    gap_load = 1'b1;
    @(posedge clk);
    #2;
    gap_load = 1'b0;
  endtask

  // Wait a random time that does not fall on a clock edge
  task automatic idle(input int low_cycles, input int high_cycles);
    #(random_range(low_cycles, high_cycles) * Period + random_range(1, 31249) * 0.001);
  endtask

  int order [16];
  int gap;
  int reversal;

  initial begin
    // Reset into RX mode, then the settled loss of each mode
    #(3.3 * Period);
    rst_n = 1'b1;
    #3000;
    final_rx_loss = rx_loss_db;
    write_mode(1'b1);
    handshake();
    #3000;
    final_tx_loss = tx_loss_db;
    calibrated = 1'b1;
    $display("final_tx_loss_db = %.4f", final_tx_loss);
    $display("final_rx_loss_db = %.4f", final_rx_loss);

    // Every gap from 0 to 15 in a seeded order, each followed by the default
    // gap, then random gaps
    for (int k = 0; k < 16; k++) order[k] = k;
    for (int k = 15; k > 0; k--) begin
      int other, swap;
      other = random_range(0, k);
      swap = order[k];
      order[k] = order[other];
      order[other] = swap;
    end
    for (int round = 0; round < Rounds; round++) begin
      if (round < 32) gap = (round % 2 == 0) ? order[round / 2] : DefaultGap;
      else gap = random_range(0, 15);
      gaps_seen[gap]++;
      if (gap != gap_register) load_gap(gap);

      idle(2, 30);
      write_mode(!mode);

      // Reverse mode during the gap in every other round
      reversal = random_range(0, 1);
      if (reversal) begin
        #((4 + random_range(0, gap < 2 ? 1 : gap - 1)) * Period + random_range(1, 31249) * 0.001);
        if (ready === 1'b0) write_mode(!mode);
      end

      handshake();
      idle(20, 40);
    end

    #(SettleNs + 100);
    for (int k = 0; k < 16; k++) begin
      checks++;
      if (gaps_seen[k] == 0) fail($sformatf("gap %0d was never run", k));
    end
    $display("settle_ns = %.0f", settle_worst);
    $display("mode_writes = %0d", writes);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
