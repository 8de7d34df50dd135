// Self-checking testbench for jalousie_seq
`timescale 1ns/1ps

module jalousie_seq_tb;

  localparam real Period     = 31.25;
  localparam real PollStep   = 0.25;
  localparam int  Watchdog   = 200000;
  localparam int  RandomRuns = 3000;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       mode;
  logic [3:0] gap_in = 4'd0;
  logic       gap_load = 1'b0;
  logic       en_tx;
  logic       en_rx;
  logic       ready;

  jalousie_seq dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .mode     (mode),
    .gap_in   (gap_in),
    .gap_load (gap_load),
    .en_tx    (en_tx),
    .en_rx    (en_rx),
    .ready    (ready)
  );

  always #(Period / 2.0) clk = ~clk;

  // Failure log
  int failures = 0;
  int cycle = 0;

  always @(posedge clk) cycle <= cycle + 1;

  task automatic fail(input string what);
    failures++;
    $display("FAIL t=%0.3f ns cycle %0d: %s", $realtime, cycle, what);
  endtask

  function automatic int effective_gap(input logic [3:0] value);
    return (value < 4'd2) ? 2 : int'(value);
  endfunction

  // Bench state
  // A reset release is treated like a mode write with two extra periods for
  // the reset synchroniser, so the ready checks cover start-up too.
  logic [3:0] gap_model = 4'd4;
  logic [3:0] gap_previous = 4'd4;
  bit         gap_written_recent = 0;
  int         run_gap_max = 4;
  real        write_time = 0.0;
  real        write_extra = 0.0;
  int         bound_gap = 4;
  bit         reset_seen = 0;
  bit         in_reset = 0;
  bit         bound_checked = 0;
  bit         bound_lost = 0;
  bit         fall_pending = 0;
  real        fall_start = 0.0;
  real        fall_latency_max = 0.0;
  int         fall_count = 0;
  int         low_run = 0;
  int         last_run = 0;
  bit         last_arm = 0;
  bit         had_enable = 0;
  bit         gap_written_in_run = 0;
  int         drops = 0;
  int         radio_wait_max = 0;
  int         seed = 1234;

  function automatic bit served_matches(input logic value);
    return (en_tx === value) && (en_rx === !value);
  endfunction

  function automatic int random_below(input int count);
    logic [31:0] value;
    value = $urandom(seed);
    return int'(value % count);
  endfunction

  function automatic real since_write();
    return $realtime - write_time;
  endfunction

  function automatic real bound_time();
    return (4 + bound_gap + 1) * Period + write_extra;
  endfunction

  // Mode write
  task automatic write_mode(input logic value);
    if (value === mode) return;

    if (reset_seen && !in_reset && since_write() >= 5 * Period - 1e-6 &&
        ready === 1'b1 && !served_matches(mode))
      fail("ready high with the wrong arm, mode held 5 periods before a write");

    // A wait already running keeps the gap it was loaded with, so while ready
    // is low the bound also covers the gaps in use since the enables fell.
    mode = value;
    write_time = $realtime;
    write_extra = 0.0;
    bound_gap = effective_gap(gap_model);
    if (ready !== 1'b1) begin
      if (effective_gap(gap_previous) > bound_gap) bound_gap = effective_gap(gap_previous);
      if (run_gap_max > bound_gap) bound_gap = run_gap_max;
    end
    bound_checked = 0;
    bound_lost = 0;

    fall_pending = (ready === 1'b1) && !served_matches(value);
    fall_start = $realtime;
  endtask

  // Gap write, synchronous to clk
  task automatic load_gap(input logic [3:0] value);
    @(negedge clk);
    gap_in = value;
    gap_load = 1'b1;
    @(posedge clk);
    gap_previous = gap_model;
    gap_model = value;
    gap_written_recent = 1;
    if (effective_gap(value) > bound_gap) bound_gap = effective_gap(value);
    if (effective_gap(value) > run_gap_max) run_gap_max = effective_gap(value);
    if (low_run > 0) gap_written_in_run = 1;
    @(negedge clk);
    gap_load = 1'b0;
  endtask

  // Reset
  task automatic apply_reset(input int cycles);
    @(posedge clk);
    #(7.0);
    rst_n = 1'b0;
    in_reset = 1;
    reset_seen = 1;
    fall_pending = 0;
    #(1.0);
    if (en_tx !== 1'b0 || en_rx !== 1'b0 || ready !== 1'b0)
      fail("outputs not low 1 ns after reset assertion");
    repeat (cycles) @(posedge clk);
    #(11.0);
    rst_n = 1'b1;
    in_reset = 0;
    gap_model = 4'd4;
    gap_previous = 4'd4;
    write_time = $realtime;
    write_extra = 2 * Period;
    bound_gap = 4;
    bound_checked = 0;
    bound_lost = 0;
    had_enable = 0;
    low_run = 0;
  endtask

  // Radio model
  // After its last write the radio ignores ready for five periods, then
  // waits for ready and takes the arm that is on.
  task automatic radio_wait(input string label);
    int steps;
    int step;
    real ignore;

    ignore = 5 * Period + write_extra - since_write();
    if (ignore > 0.0) #(ignore);
    steps = int'((bound_time() - since_write()) / PollStep) + 1;
    for (step = 0; step < steps && ready !== 1'b1; step++) #(PollStep);

    if (ready !== 1'b1)
      fail($sformatf("%s: radio still waiting for ready %0.2f ns after its write",
                     label, since_write()));
    else if (!served_matches(mode))
      fail($sformatf("%s: radio took ready with en_tx=%b en_rx=%b for mode %b",
                     label, en_tx, en_rx, mode));

    if (ignore > 0.0 && int'(since_write() / Period) > radio_wait_max)
      radio_wait_max = int'(since_write() / Period);
  endtask

  task automatic radio_select(input logic value, input real phase, input string label);
    @(posedge clk);
    #(phase);
    write_mode(value);
    radio_wait(label);
  endtask

  // Both arms on
  always @(en_tx or en_rx)
    if (en_tx === 1'b1 && en_rx === 1'b1) fail("en_tx and en_rx both high");

  // Ready fall latency
  always @(negedge ready) begin
    if (fall_pending && ready === 1'b0) begin
      fall_count++;
      if ($realtime - fall_start > fall_latency_max)
        fall_latency_max = $realtime - fall_start;
      fall_pending = 0;
    end
  end

  // Ready raised for a mode already left
  always @(posedge ready) begin
    if (ready === 1'b1 && !in_reset && !served_matches(mode)) begin
      fall_pending = 1;
      fall_start = write_time;
    end
  end

  // Enable drops
  always @(negedge en_tx) if (reset_seen && !in_reset) drops++;
  always @(negedge en_rx) if (reset_seen && !in_reset) drops++;

  // Cycle checks
  always @(negedge clk) begin
    if (reset_seen) begin
      if ((^{en_tx, en_rx, ready}) === 1'bx)
        fail($sformatf("unknown output en_tx=%b en_rx=%b ready=%b", en_tx, en_rx, ready));

      if (in_reset) begin
        if ({en_tx, en_rx, ready} !== 3'b000) fail("outputs not low during reset");
      end else begin
        if (since_write() >= 5 * Period + write_extra - 1e-6 && ready === 1'b1 &&
            !served_matches(mode))
          fail($sformatf("ready high with en_tx=%b en_rx=%b, mode %b stable for %0.2f ns",
                         en_tx, en_rx, mode, since_write()));

        if (!bound_checked && since_write() >= bound_time() - 1e-6) begin
          bound_checked = 1;
          if (ready !== 1'b1)
            fail($sformatf("ready still low, mode %b stable for %0.2f ns, gap %0d",
                           mode, since_write(), bound_gap));
        end else if (bound_checked && ready !== 1'b1 && !bound_lost) begin
          bound_lost = 1;
          fail("ready fell while mode was stable");
        end

        if (fall_pending && $realtime - fall_start > 4 * Period + 1e-6) begin
          fall_pending = 0;
          fail($sformatf("ready still high %0.2f ns after mode changed to %b",
                         $realtime - fall_start, mode));
        end
      end

      // Break-before-make
      if (en_tx === 1'b0 && en_rx === 1'b0) begin
        if (low_run == 0) begin
          gap_written_in_run = gap_written_recent;
          run_gap_max = effective_gap(gap_model);
          if (effective_gap(gap_previous) > run_gap_max) run_gap_max = effective_gap(gap_previous);
        end
        low_run++;
      end else if (!in_reset) begin
        if (had_enable && en_tx !== last_arm) begin
          if (low_run < 2)
            fail($sformatf("arm changed after %0d cycles with both enables low", low_run));
          else if (!gap_written_in_run && low_run < effective_gap(gap_model))
            fail($sformatf("arm changed after %0d cycles with both low, gap %0d",
                           low_run, gap_model));
        end
        if (low_run > 0) last_run = low_run;
        low_run = 0;
        last_arm = en_tx;
        had_enable = 1;
      end
      gap_written_recent = 0;
    end
  end

  // Watchdog
  initial begin
    repeat (Watchdog) @(posedge clk);
    fail("watchdog expired");
    $display("failures = %0d", failures);
    $finish(0);
  end

  // Directed and random tests
  real phases[] = '{0.1, 0.5, 0.9, 3.0, 8.0, 15.6, 22.0, 30.35, 30.75, 31.15};
  real widths[] = '{3.0, 10.0, 20.0, 30.0};
  logic [3:0] gap_steps[] = '{4'd0, 4'd1, 4'd2, 4'd3, 4'd7, 4'd15};
  logic [3:0] reversal_gaps[] = '{4'd2, 4'd4, 4'd15};

  task automatic expect_run(input int expected, input string label);
    @(negedge clk);
    #(0.1);
    if (last_run != expected)
      fail($sformatf("%s: both enables low for %0d cycles, expected %0d",
                     label, last_run, expected));
  endtask

  task automatic select_if_needed(input logic value);
    if (mode !== value || ready !== 1'b1 || !served_matches(value))
      radio_select(value, 9.0, "settle");
    else if (since_write() < bound_time())
      radio_wait("settle");
  endtask

  task automatic glitch(input real start, input real width);
    logic served;
    served = mode;
    @(posedge clk);
    #(start);
    write_mode(!served);
    #(width);
    write_mode(served);
  endtask

  task automatic reversal_case(input logic [3:0] gap, input logic from_mode,
                             input int offset, input real first_phase,
                             input real second_phase);
    string label;
    label = $sformatf("reversal gap %0d from %b at cycle %0d phases %0.2f/%0.2f",
                      gap, from_mode, offset, first_phase, second_phase);
    select_if_needed(from_mode);
    @(posedge clk);
    #(first_phase);
    write_mode(!from_mode);
    #(offset * Period - first_phase + second_phase);
    write_mode(from_mode);
    radio_wait(label);
  endtask

  initial begin
    int index;
    int offset;
    int runs;
    int drops_before;
    logic [3:0] gap;
    real starts[];

    mode = 1'b0;
    rst_n = 1'b1;
    #(3.0);

    // Reset and gap reset value
    apply_reset(4);
    radio_wait("first select after reset");
    if (!served_matches(1'b0)) fail("RX not selected after reset");
    radio_select(1'b1, 4.0, "gap reset value");
    expect_run(4, "gap reset value");

    // Gap register
    for (index = 0; index < gap_steps.size(); index++) begin
      gap = gap_steps[index];
      load_gap(gap);
      radio_select(!mode, 12.0, $sformatf("gap %0d", gap));
      expect_run(effective_gap(gap), $sformatf("gap %0d", gap));
    end

    // Gap write during a wait
    load_gap(4'd4);
    select_if_needed(1'b1);
    @(posedge clk);
    #(2.0);
    write_mode(1'b0);
    for (runs = 0; runs < 8 && ready === 1'b1; runs++) @(negedge clk);
    load_gap(4'd9);
    radio_wait("gap write during wait");
    expect_run(4, "gap write during wait");
    radio_select(1'b1, 2.0, "gap written before change");
    expect_run(9, "gap written before change");
    load_gap(4'd4);

    // Mode edge phases against the clock
    for (index = 0; index < phases.size(); index++) begin
      radio_select(!mode, phases[index], $sformatf("phase %0.2f", phases[index]));
      expect_run(4, $sformatf("phase %0.2f", phases[index]));
    end

    // Glitches shorter than a period
    starts = new[6];
    for (index = 0; index < widths.size(); index++) begin
      starts[0] = Period - widths[index] / 2.0;
      starts[1] = Period - 0.5;
      starts[2] = Period - widths[index] + 0.5;
      starts[3] = 0.3;
      starts[4] = 10.0;
      starts[5] = Period - widths[index] - 0.2;
      for (offset = 0; offset < 6; offset++) begin
        for (runs = 0; runs < 2; runs++) begin
          select_if_needed(runs[0]);
          drops_before = drops;
          glitch(starts[offset], widths[index]);
          repeat (10) @(posedge clk);
          if (drops != drops_before || !served_matches(mode) || ready !== 1'b1)
            fail($sformatf("glitch of %0.1f ns at %0.2f ns dropped the arm of mode %b",
                           widths[index], starts[offset], mode));
        end
      end
    end

    // Reversal during the gap
    for (index = 0; index < reversal_gaps.size(); index++) begin
      gap = reversal_gaps[index];
      load_gap(gap);
      for (offset = 1; offset <= 4 + effective_gap(gap) + 3; offset++) begin
        reversal_case(gap, 1'b1, offset, 0.4, 0.4);
        reversal_case(gap, 1'b0, offset, 0.4, 0.4);
        reversal_case(gap, 1'b1, offset, 30.8, 0.6);
        reversal_case(gap, 1'b0, offset, 30.8, 0.6);
        reversal_case(gap, 1'b1, offset, 15.0, 30.9);
        reversal_case(gap, 1'b0, offset, 15.0, 30.9);
      end
    end
    load_gap(4'd4);

    // Reset while serving TX
    select_if_needed(1'b1);
    apply_reset(3);
    radio_wait("select after second reset");
    if (!served_matches(1'b1)) fail("TX not selected after second reset");

    // Random mode and gap writes
    fork
      begin
        for (runs = 0; runs < RandomRuns; runs++) begin
          case (random_below(4))
            0: #(0.1 + random_below(300) / 10.0);
            1: #(random_below(4000) / 100.0 + Period);
            2: #(random_below(25) * Period + random_below(3125) / 100.0);
            default: radio_wait("random");
          endcase
          write_mode(random_below(2));
        end
        radio_wait("random end");
      end
      begin
        for (index = 0; index < RandomRuns / 10; index++) begin
          repeat (5 + random_below(60)) @(posedge clk);
          load_gap(random_below(16));
        end
      end
    join

    if ($test$plusargs("stats"))
      $display("ready falls %0d, latency max %0.3f ns (%0.4f periods), radio wait max %0d periods",
               fall_count, fall_latency_max, fall_latency_max / Period, radio_wait_max);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
