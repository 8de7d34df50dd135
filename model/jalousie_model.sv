// Real-number model of the jalousie T/R switch for the radio's top-level simulation.
//
// Each RF signal is the complex envelope (I and Q, volts peak) of a 50 ohm
// wave at the carrier, which the radio sets on carrier_hz: tx and ant_in go
// into the switch, ant and rx come out. We solve the nodal equations of the
// core's equivalent circuit with its wiring, L1, L2 and the three ports for
// the S-parameters at the carrier, again whenever the carrier or an arm
// changes, and a Rapp limiter compresses the TX wave. After an enable edge
// each arm's gate and then its drive move toward the level that the gate
// driver makes in the new enable state, with the arm's gate and body time
// constants, and its admittance follows the drive along the characterised
// conduction curve.

`timescale 1ns / 1ps

module jalousie_model #(
  parameter real STEP_NS = 1.0
) (
  input  logic en_tx,
  input  logic en_rx,
  input  real  carrier_hz,
  input  real  tx_i,
  input  real  tx_q,
  input  real  ant_in_i,
  input  real  ant_in_q,
  output real  ant_i,
  output real  ant_q,
  output real  rx_i,
  output real  rx_q
);

  localparam int Arms = 4;
  localparam int States = 4;
  localparam int Pins = 5;
  localparam int Nodes = 8;
  localparam int DrivePoints = 11;
  localparam real Pi = 3.14159265358979;

  // Nodes: the three ports, then the core's five pins behind the wiring
  localparam int Tx = 0, Ant = 1, Rx = 2;
  localparam int TxPin = 3, AntPin = 4, RxPin = 5, TxReturn = 6, RxReturn = 7;
  localparam int Ground = -1;

  // Parameters of one corner, set by load_parameters
  string corner;
  real   characterised_hz;
  real   pin_g [Pins];
  real   pin_c [Pins];
  real   arm_off_g [Arms];
  real   arm_off_c [Arms];
  real   arm_on_g [Arms];
  real   arm_on_c [Arms];
  real   arm_drain_g [Arms];
  real   arm_drain_c [Arms];
  real   arm_source_g [Arms];
  real   arm_source_c [Arms];
  real   drive_g [Arms][DrivePoints];
  real   drive_c [Arms][DrivePoints];
  real   tau_gate_on [Arms];
  real   tau_gate_off [Arms];
  real   tau_body_on [Arms];
  real   tau_body_off [Arms];
  real   mode_drive [States][Arms];
  real   rapp_a_sat;
  real   rapp_p;
  real   wire_tx, wire_ant, wire_rx, wire_tx_return, wire_rx_return;
  real   l1, l2, tank_q, tank_q_hz;
  real   port_r;

  `include "jalousie_model_params.svh"

  // Arm state: gate and drive, each 0 (off) to 1 (on)
  real gate [Arms];
  real drive [Arms];
  real target [Arms];
  real last_ns;

  // Carrier of the last solution, and S-parameters there, real and imaginary parts
  real carrier;
  real s_ant_tx [2];
  real s_rx_tx [2];
  real s_ant_ant [2];
  real s_rx_ant [2];
  int  network_count;

  // Nodal equations Y V = I, real and imaginary parts, with two right-hand
  // sides: a 1 V wave into TX and a 1 V wave into ANT
  real y_re [Nodes][Nodes + 2];
  real y_im [Nodes][Nodes + 2];

  // Fraction of an arm's on change at drive u, linear between the characterised points
  function automatic real interpolate(input bit conductance, input int arm, input real u);
    real position, low, high;
    int  below;
    position = u * (DrivePoints - 1);
    if (position <= 0.0) below = 0;
    else if (position >= DrivePoints - 1) below = DrivePoints - 2;
    else below = int'($floor(position));
    low = conductance ? drive_g[arm][below] : drive_c[arm][below];
    high = conductance ? drive_g[arm][below + 1] : drive_c[arm][below + 1];
    if (position <= 0.0) return low;
    if (position >= DrivePoints - 1) return high;
    return low + (position - below) * (high - low);
  endfunction

  task automatic stamp(input int a, input int b, input real g, input real susceptance);
    if (a != Ground) begin
      y_re[a][a] += g;
      y_im[a][a] += susceptance;
    end
    if (b != Ground) begin
      y_re[b][b] += g;
      y_im[b][b] += susceptance;
    end
    if (a != Ground && b != Ground) begin
      y_re[a][b] -= g;
      y_im[a][b] -= susceptance;
      y_re[b][a] -= g;
      y_im[b][a] -= susceptance;
    end
  endtask

  task automatic stamp_tank(input int node, input real inductance);
    real loss_r, reactance, magnitude;
    loss_r = 2.0 * Pi * tank_q_hz * inductance / tank_q;
    reactance = 2.0 * Pi * carrier * inductance;
    magnitude = loss_r * loss_r + reactance * reactance;
    stamp(node, Ground, loss_r / magnitude, -reactance / magnitude);
  endtask

  // Gaussian elimination with partial pivoting, both right-hand sides at once
  task automatic solve_nodes;
    int  row, column, pivot, k;
    real magnitude, best, factor_re, factor_im, swap, pivot_re, pivot_im, sum_re, sum_im;
    for (k = 0; k < Nodes; k++) begin
      pivot = k;
      best = y_re[k][k] * y_re[k][k] + y_im[k][k] * y_im[k][k];
      for (row = k + 1; row < Nodes; row++) begin
        magnitude = y_re[row][k] * y_re[row][k] + y_im[row][k] * y_im[row][k];
        if (magnitude > best) begin
          best = magnitude;
          pivot = row;
        end
      end
      for (column = k; column < Nodes + 2; column++) begin
        swap = y_re[k][column]; y_re[k][column] = y_re[pivot][column]; y_re[pivot][column] = swap;
        swap = y_im[k][column]; y_im[k][column] = y_im[pivot][column]; y_im[pivot][column] = swap;
      end
      pivot_re = y_re[k][k] / best;
      pivot_im = -y_im[k][k] / best;
      for (row = k + 1; row < Nodes; row++) begin
        factor_re = y_re[row][k] * pivot_re - y_im[row][k] * pivot_im;
        factor_im = y_re[row][k] * pivot_im + y_im[row][k] * pivot_re;
        for (column = k; column < Nodes + 2; column++) begin
          y_re[row][column] -= factor_re * y_re[k][column] - factor_im * y_im[k][column];
          y_im[row][column] -= factor_re * y_im[k][column] + factor_im * y_re[k][column];
        end
      end
    end
    for (column = Nodes; column < Nodes + 2; column++)
      for (row = Nodes - 1; row >= 0; row--) begin
        sum_re = y_re[row][column];
        sum_im = y_im[row][column];
        for (k = row + 1; k < Nodes; k++) begin
          sum_re -= y_re[row][k] * y_re[k][column] - y_im[row][k] * y_im[k][column];
          sum_im -= y_re[row][k] * y_im[k][column] + y_im[row][k] * y_re[k][column];
        end
        best = y_re[row][row] * y_re[row][row] + y_im[row][row] * y_im[row][row];
        y_re[row][column] = (sum_re * y_re[row][row] + sum_im * y_im[row][row]) / best;
        y_im[row][column] = (sum_im * y_re[row][row] - sum_re * y_im[row][row]) / best;
      end
  endtask

  task automatic build_matrix;
    int  arm, row, column, drain, source;
    real omega, fraction_g, fraction_c;
    int  arm_drain [Arms];
    int  arm_source [Arms];
    arm_drain = '{TxPin, RxPin, TxPin, RxPin};
    arm_source = '{AntPin, AntPin, TxReturn, RxReturn};
    omega = 2.0 * Pi * carrier;

    for (row = 0; row < Nodes; row++)
      for (column = 0; column < Nodes + 2; column++) begin
        y_re[row][column] = 0.0;
        y_im[row][column] = 0.0;
      end
    y_re[Tx][Nodes] = 2.0 / port_r;
    y_re[Ant][Nodes + 1] = 2.0 / port_r;

    // ports and wiring
    stamp(Tx, Ground, 1.0 / port_r, 0.0);
    stamp(Ant, Ground, 1.0 / port_r, 0.0);
    stamp(Rx, Ground, 1.0 / port_r, 0.0);
    stamp(Tx, TxPin, 1.0 / wire_tx, 0.0);
    stamp(Ant, AntPin, 1.0 / wire_ant, 0.0);
    stamp(Rx, RxPin, 1.0 / wire_rx, 0.0);
    stamp(TxReturn, Ground, 1.0 / wire_tx_return, 0.0);
    stamp(RxReturn, Ground, 1.0 / wire_rx_return, 0.0);

    // L1 and L2 with their loss at Q
    stamp_tank(Tx, l1);
    stamp_tank(Rx, l2);

    // core pins with every arm off
    for (row = 0; row < Pins; row++) stamp(TxPin + row, Ground, pin_g[row], omega * pin_c[row]);

    // arms, each between its off and on admittance by its drive
    for (arm = 0; arm < Arms; arm++) begin
      fraction_g = interpolate(1'b1, arm, drive[arm]);
      fraction_c = interpolate(1'b0, arm, drive[arm]);
      drain = arm_drain[arm];
      source = arm_source[arm];
      stamp(drain, source,
            arm_off_g[arm] + fraction_g * (arm_on_g[arm] - arm_off_g[arm]),
            omega * (arm_off_c[arm] + fraction_c * (arm_on_c[arm] - arm_off_c[arm])));
      stamp(drain, Ground, fraction_g * arm_drain_g[arm], omega * fraction_c * arm_drain_c[arm]);
      stamp(source, Ground, fraction_g * arm_source_g[arm], omega * fraction_c * arm_source_c[arm]);
    end
  endtask

  task automatic update_network;
    build_matrix();
    solve_nodes();
    s_ant_tx = '{y_re[Ant][Nodes], y_im[Ant][Nodes]};
    s_rx_tx = '{y_re[Rx][Nodes], y_im[Rx][Nodes]};
    s_ant_ant = '{y_re[Ant][Nodes + 1] - 1.0, y_im[Ant][Nodes + 1]};
    s_rx_ant = '{y_re[Rx][Nodes + 1], y_im[Rx][Nodes + 1]};
    network_count++;
  endtask

  // Enables to the driver's levels as arm targets; an unknown enable counts as low
  task automatic set_targets;
    logic [1:0] state;
    state = {en_tx === 1'b1, en_rx === 1'b1};
    for (int arm = 0; arm < Arms; arm++) target[arm] = mode_drive[state][arm];
  endtask

  task automatic take_carrier;
    if (!(carrier_hz > 0.0))
      $fatal(1, "jalousie_model: carrier_hz is %g, not a positive frequency (an undriven real reads 0)",
             carrier_hz);
    if (carrier_hz < 0.98 * characterised_hz || carrier_hz > 1.02 * characterised_hz)
      $warning("jalousie_model: carrier %g Hz is more than 2%% from the %g Hz of the characterisation",
               carrier_hz, characterised_hz);
    carrier = carrier_hz;
  endtask

  function automatic bit settled();
    for (int arm = 0; arm < Arms; arm++)
      if (gate[arm] != target[arm] || drive[arm] != target[arm]) return 1'b0;
    return 1'b1;
  endfunction

  // Gate toward its target, drive toward the gate, in steps of at most STEP_NS
  task automatic advance(input real now_ns);
    real span, step, tau_gate, tau_body, gate_start;
    span = now_ns - last_ns;
    while (span > 0.0) begin
      step = (span > STEP_NS) ? STEP_NS : span;
      for (int arm = 0; arm < Arms; arm++) begin
        tau_gate = (target[arm] > 0.5) ? tau_gate_on[arm] : tau_gate_off[arm];
        tau_body = (target[arm] > 0.5) ? tau_body_on[arm] : tau_body_off[arm];
        gate_start = gate[arm];
        gate[arm] = target[arm] + (gate[arm] - target[arm]) * $exp(-step / tau_gate);
        drive[arm] += (0.5 * (gate_start + gate[arm]) - drive[arm]) * (1.0 - $exp(-step / tau_body));
        if ((gate[arm] - target[arm]) ** 2 + (drive[arm] - target[arm]) ** 2 < 1.0e-12) begin
          gate[arm] = target[arm];
          drive[arm] = target[arm];
        end
      end
      span -= step;
    end
    last_ns = now_ns;
  endtask

  // Arm states through time
  bit started = 1'b0;

  initial begin
    // A parameter file older than the mode drives would leave them at 0, all arms off
    for (int state = 0; state < States; state++)
      for (int arm = 0; arm < Arms; arm++) mode_drive[state][arm] = -1.0;
    load_parameters();
    if (characterised_hz <= 0.0 || port_r <= 0.0 || tank_q <= 0.0 || rapp_a_sat <= 0.0 || rapp_p <= 0.0)
      $fatal(1, "jalousie_model: parameters of corner '%s' are incomplete", corner);
    for (int state = 0; state < States; state++)
      for (int arm = 0; arm < Arms; arm++)
        if (mode_drive[state][arm] < -0.5)
          $fatal(1, "jalousie_model: parameters of corner '%s' set no mode_drive[%0d][%0d]", corner, state, arm);

    // Read the carrier after the rest of time 0 has run, so that a value set
    // by the radio at time 0 has reached the port.
    #0;
    take_carrier();
    set_targets();
    for (int arm = 0; arm < Arms; arm++) begin
      gate[arm] = target[arm];
      drive[arm] = target[arm];
    end
    last_ns = $realtime;
    update_network();
    started = 1'b1;

    forever begin
      if (settled()) @(en_tx or en_rx);
      else #(STEP_NS);
      advance($realtime);
      set_targets();
      update_network();
    end
  end

  // A new carrier, solved at once with the arms as they are now
  always @(carrier_hz) begin
    if (started) begin
      take_carrier();
      advance($realtime);
      update_network();
    end
  end

  // Waves out, the TX wave compressed
  real compression;

  always @(tx_i or tx_q or ant_in_i or ant_in_q or network_count) begin
    compression = 1.0 / ((1.0 + ((tx_i * tx_i + tx_q * tx_q) / (rapp_a_sat * rapp_a_sat)) ** rapp_p)
                         ** (1.0 / (2.0 * rapp_p)));
    ant_i = compression * (s_ant_tx[0] * tx_i - s_ant_tx[1] * tx_q)
          + s_ant_ant[0] * ant_in_i - s_ant_ant[1] * ant_in_q;
    ant_q = compression * (s_ant_tx[0] * tx_q + s_ant_tx[1] * tx_i)
          + s_ant_ant[0] * ant_in_q + s_ant_ant[1] * ant_in_i;
    rx_i = compression * (s_rx_tx[0] * tx_i - s_rx_tx[1] * tx_q)
         + s_rx_ant[0] * ant_in_i - s_rx_ant[1] * ant_in_q;
    rx_q = compression * (s_rx_tx[0] * tx_q + s_rx_tx[1] * tx_i)
         + s_rx_ant[0] * ant_in_q + s_rx_ant[1] * ant_in_i;
  end

endmodule
