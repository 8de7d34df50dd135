// Two copies of jalousie_model under one pair of enables and one carrier, one fed by the PA and one
// by the antenna, so that the loss of each path and the PA's leak into RX are read apart
`timescale 1ns/1ps

module jalousie_switch_paths #(
  parameter real PA_DBM = 3.0,
  parameter real ANTENNA_DBM = -20.0
) (
  input  logic en_tx,
  input  logic en_rx,
  input  real  carrier_hz,
  output real  tx_loss_db,
  output real  rx_loss_db,
  output real  pa_leak_db
);

  localparam real PortR = 50.0;

  // Waves of the available powers behind 50 ohm
  real pa_wave, antenna_wave;
  real zero = 0.0;

  initial begin
    pa_wave = $sqrt(2.0 * PortR * 1.0e-3 * 10.0 ** (PA_DBM / 10.0));
    antenna_wave = $sqrt(2.0 * PortR * 1.0e-3 * 10.0 ** (ANTENNA_DBM / 10.0));
  end

  real pa_ant_i, pa_ant_q, pa_rx_i, pa_rx_q;
  real antenna_ant_i, antenna_ant_q, antenna_rx_i, antenna_rx_q;

  jalousie_model pa_path (
    .en_tx, .en_rx, .carrier_hz,
    .tx_i(pa_wave), .tx_q(zero), .ant_in_i(zero), .ant_in_q(zero),
    .ant_i(pa_ant_i), .ant_q(pa_ant_q), .rx_i(pa_rx_i), .rx_q(pa_rx_q)
  );

  jalousie_model antenna_path (
    .en_tx, .en_rx, .carrier_hz,
    .tx_i(zero), .tx_q(zero), .ant_in_i(antenna_wave), .ant_in_q(zero),
    .ant_i(antenna_ant_i), .ant_q(antenna_ant_q), .rx_i(antenna_rx_i), .rx_q(antenna_rx_q)
  );

  function automatic real loss_db(input real i, input real q, input real wave);
    return -20.0 * $log10($sqrt(i * i + q * q) / wave);
  endfunction

  always @(pa_ant_i or pa_ant_q or pa_rx_i or pa_rx_q or antenna_rx_i or antenna_rx_q) begin
    tx_loss_db = loss_db(pa_ant_i, pa_ant_q, pa_wave);
    pa_leak_db = loss_db(pa_rx_i, pa_rx_q, pa_wave);
    rx_loss_db = loss_db(antenna_rx_i, antenna_rx_q, antenna_wave);
  end

endmodule
