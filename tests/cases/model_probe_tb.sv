// Probe of jalousie_model for tests/test_model_sv.py: S-parameters in each state, across enable edges
// and at three carriers, and the model's answer to carriers it must warn about or refuse
`timescale 1ns / 1ps

module model_probe_tb;

  localparam real Small = 1.0e-6;

  logic en_tx = 1'b0;
  logic en_rx = 1'b0;
  real  carrier_hz = 2.44e9;
  real  tx_i = 0.0, tx_q = 0.0, ant_in_i = 0.0, ant_in_q = 0.0;
  real  ant_i, ant_q, rx_i, rx_q;
  real  a_sat;

  jalousie_model dut (.*);

  // S-parameters by two small waves, one port at a time
  task automatic probe(input string label);
    tx_i = Small;
    #0.001;
    $display("%s s_ant_tx = %.9e %.9e", label, ant_i / Small, ant_q / Small);
    $display("%s s_rx_tx = %.9e %.9e", label, rx_i / Small, rx_q / Small);
    tx_i = 0.0;
    ant_in_i = Small;
    #0.001;
    $display("%s s_ant_ant = %.9e %.9e", label, ant_i / Small, ant_q / Small);
    $display("%s s_rx_ant = %.9e %.9e", label, rx_i / Small, rx_q / Small);
    ant_in_i = 0.0;
  endtask

  // Read halfway between the model's 1 ns steps, after an edge at edge_ns
  task automatic probe_at(input real edge_ns, input int after_ns, input string label);
    #(edge_ns + after_ns + 0.5 - $realtime);
    probe(label);
  endtask

  // The band edges with the arms settled, then back to 2.44 GHz
  task automatic probe_band(input string label);
    carrier_hz = 2.402e9;
    #10;
    probe({label, "_2402"});
    carrier_hz = 2.48e9;
    #10;
    probe({label, "_2480"});
    carrier_hz = 2.44e9;
    #10;
  endtask

  real edge_ns;
  real later_hz;
  real steps [5] = '{2.6e9, 2.55e9, 2.45e9, 2.402e9, 2.3e9};

  initial begin
    // +set_carrier=HZ: the radio sets one carrier at 100 ns
    if ($value$plusargs("set_carrier=%g", later_hz)) begin
      #100;
      carrier_hz = later_hz;
      #10;
      $display("carrier %g taken", carrier_hz);
      $finish;
    end

    // +carrier_steps: three carriers beyond 2 % of 2.44 GHz and two within
    if ($test$plusargs("carrier_steps")) begin
      foreach (steps[k]) begin
        #10;
        carrier_hz = steps[k];
      end
      #10;
      $display("carrier steps done");
      $finish;
    end

    // gap: both series arms off, both shunts on
    #1000;
    probe("gap");

    // TX edge, then TX settled, then TX at the band edges
    en_tx = 1'b1;
    edge_ns = $realtime;
    probe_at(edge_ns, 5, "rise5");
    probe_at(edge_ns, 10, "rise10");
    probe_at(edge_ns, 20, "rise20");
    probe_at(edge_ns, 40, "rise40");
    #1000;
    probe("tx");
    probe_band("tx");

    // TX released, then RX settled and at the band edges
    en_tx = 1'b0;
    edge_ns = $realtime;
    probe_at(edge_ns, 5, "fall5");
    probe_at(edge_ns, 10, "fall10");
    probe_at(edge_ns, 20, "fall20");
    probe_at(edge_ns, 40, "fall40");
    #1000;
    en_rx = 1'b1;
    #2000;
    probe("rx");
    probe_band("rx");

    // both enables high, which the sequencer never does
    en_tx = 1'b1;
    #2000;
    probe("both");

    // compression at the limiter's saturation amplitude, TX mode
    en_rx = 1'b0;
    #2000;
    a_sat = dut.rapp_a_sat;
    tx_i = Small;
    #0.001;
    $display("small gain = %.9e", $sqrt(ant_i * ant_i + ant_q * ant_q) / Small);
    tx_i = 0.0;
    tx_q = a_sat;
    #0.001;
    $display("saturated gain = %.9e", $sqrt(ant_i * ant_i + ant_q * ant_q) / a_sat);
    $finish;
  end

endmodule

// The model with its carrier left unconnected
module model_undriven_tb;

  logic en_tx = 1'b1;
  logic en_rx = 1'b0;
  real  zero = 0.0;
  real  ant_i, ant_q, rx_i, rx_q;

  jalousie_model dut (
    .en_tx, .en_rx, .carrier_hz(),
    .tx_i(zero), .tx_q(zero), .ant_in_i(zero), .ant_in_q(zero),
    .ant_i, .ant_q, .rx_i, .rx_q
  );

  initial begin
    #100;
    $display("no carrier, ant_i = %g", ant_i);
    $finish;
  end

endmodule
