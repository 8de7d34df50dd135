// Tone testbench of jalousie_model: loss and isolation in each mode and the compression point

`timescale 1ns / 1ps

module jalousie_model_tone_tb;

  localparam real Small = 1.0e-3;
  localparam real PortR = 50.0;

  logic en_tx = 1'b0;
  logic en_rx = 1'b0;
  real  carrier_hz = 2.44e9;
  real  tx_i = 0.0, tx_q = 0.0, ant_in_i = 0.0, ant_in_q = 0.0;
  real  ant_i, ant_q, rx_i, rx_q;

  jalousie_model dut (.*);

  function automatic real db(input real i, input real q, input real reference);
    return 20.0 * $log10($sqrt(i * i + q * q) / reference);
  endfunction

  real amplitude, gain, small_gain, previous_gain, previous_dbm, dbm;
  bit  found;

  initial begin
    // TX mode, small PA wave
    en_tx = 1'b1;
    #2000;
    tx_i = Small;
    #1;
    $display("model_tx_il_db = %.6g", -db(ant_i, ant_q, Small));
    $display("model_tx_isolation_db = %.6g", -db(rx_i, rx_q, Small));

    // RX mode, small antenna wave
    tx_i = 0.0;
    en_tx = 1'b0;
    #100;
    en_rx = 1'b1;
    #2000;
    ant_in_i = Small;
    #1;
    $display("model_rx_il_db = %.6g", -db(rx_i, rx_q, Small));

    // TX compression, available power in 0.01 dB steps up to +40 dBm, past the
    // highest top of the model bench's compression sweep
    ant_in_i = 0.0;
    en_rx = 1'b0;
    #100;
    en_tx = 1'b1;
    #2000;
    tx_i = Small;
    #1;
    small_gain = db(ant_i, ant_q, Small);
    found = 1'b0;
    previous_gain = small_gain;
    previous_dbm = -20.0;
    for (int step = 0; step <= 6000 && !found; step++) begin
      dbm = -20.0 + 0.01 * step;
      amplitude = $sqrt(2.0 * PortR * 1.0e-3 * 10.0 ** (dbm / 10.0));
      tx_i = amplitude;
      #1;
      gain = db(ant_i, ant_q, amplitude);
      if (gain <= small_gain - 1.0) begin
        $display("model_p1db_dbm = %.6g",
                 previous_dbm + (previous_gain - small_gain + 1.0) / (previous_gain - gain) * (dbm - previous_dbm));
        found = 1'b1;
      end
      previous_gain = gain;
      previous_dbm = dbm;
    end
    if (!found) $display("error: the model does not compress 1 dB below +40 dBm");
    $finish;
  end

endmodule
