// Probe of jalousie_model for tests/test_model_sv.py: S-parameters in each state and across enable edges
`timescale 1ns / 1ps

module model_probe_tb;

  localparam real Small = 1.0e-6;

  logic en_tx = 1'b0;
  logic en_rx = 1'b0;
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

  real edge_ns;

  initial begin
    // gap: both series arms off, both shunts on
    #1000;
    probe("gap");

    // TX edge, then TX settled
    en_tx = 1'b1;
    edge_ns = $realtime;
    probe_at(edge_ns, 5, "rise5");
    probe_at(edge_ns, 10, "rise10");
    probe_at(edge_ns, 20, "rise20");
    probe_at(edge_ns, 40, "rise40");
    #1000;
    probe("tx");

    // TX released, then RX settled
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
