// rf_model: the two quarter-wave pi networks of rf_core as ABCD two-ports, solved at one frequency
//
// Each side runs from its port to ANT as shunt (the trim bank), series Cin, shunt at the drain island
// (Cin's bottom plate beside the strap resistances, the switch, the shunt-path inductance and Cs in
// series) and series (L with its loss, then Cser). Both sides load ANT together with C1 and Cser's
// bottom plate of each side, the wire and the bleed. Complex values are pairs of reals, named *_re
// and *_im. The defaults are the tt figures of the drawn switch and bank, so the module runs with no
// overrides.
module rf_model #(
    // shunt switch, R_ON at the gate level VGATE_FIT when on, C_OFF with its loss R_OFF when off
    parameter real R_ON = 2.725,
    parameter real C_OFF = 0.3049e-12,
    parameter real R_OFF = 3.74e3,
    // R_on = R_SERIES + (R_ON - R_SERIES) (VGATE_FIT - VT_FIT) / (vpump - VT_FIT), fitted to the
    // drawn switch at three gate levels (VDD, 4.80 V, 5.25 V); R_SERIES does not follow the gate
    parameter real R_SERIES = 2.00,
    parameter real VGATE_FIT = 4.80,
    parameter real VT_FIT = 1.37,

    // trim bank, capacitance and Q of each code
    parameter real C_TRIM0 = 0.2633e-12, parameter real Q_TRIM0 = 8.75,
    parameter real C_TRIM1 = 0.2971e-12, parameter real Q_TRIM1 = 9.64,
    parameter real C_TRIM2 = 0.3310e-12, parameter real Q_TRIM2 = 10.49,
    parameter real C_TRIM3 = 0.3648e-12, parameter real Q_TRIM3 = 11.31,
    parameter real C_TRIM4 = 0.3987e-12, parameter real Q_TRIM4 = 12.08,
    parameter real C_TRIM5 = 0.4325e-12, parameter real Q_TRIM5 = 12.82,
    parameter real C_TRIM6 = 0.4664e-12, parameter real Q_TRIM6 = 13.54,
    parameter real C_TRIM7 = 0.5002e-12, parameter real Q_TRIM7 = 14.22,

    // fixed MIM capacitors of one side and their bottom plates, the ANT wire and the bleed
    parameter real C_BLOCK = 10.0e-12,
    parameter real C_BLOCK_PLATE = 74.0e-15,
    parameter real C_SOURCE = 59.96e-12,
    parameter real C_SERIES = 10.0e-12,
    parameter real C_SERIES_PLATE = 74.0e-15,
    parameter real C_ANT = 0.9374e-12,
    parameter real C_WIRE = 60.0e-15,
    parameter real R_BLEED = 20.02e3,

    // shunt path of one side, drain and source strap resistance and the loop inductance
    parameter real R_DRAIN = 0.13,
    parameter real R_SOURCE = 0.13,
    parameter real L_SHUNT = 0.05e-9,

    // inductor, series L with the loss that gives Q_INDUCTOR at F_INDUCTOR
    parameter real L_SERIES = 4.00e-9,
    parameter real Q_INDUCTOR = 15.0,
    parameter real F_INDUCTOR = 2.45e9,

    parameter real Z0 = 50.0
) (
    input  logic       tx_on,
    input  logic       rx_on,
    input  real        vpump,
    input  logic [2:0] trim_tx,
    input  logic [2:0] trim_rx,
    input  real        freq,
    output real        loss_tx_db,
    output real        loss_rx_db,
    output real        isolation_db,
    output real        return_loss_db
);

  localparam real PI = 3.14159265358979;

  // complex helpers
  task automatic complex_multiply(input real a_re, a_im, b_re, b_im, output real re, im);
    re = a_re * b_re - a_im * b_im;
    im = a_re * b_im + a_im * b_re;
  endtask

  task automatic complex_divide(input real a_re, a_im, b_re, b_im, output real re, im);
    real magnitude;
    magnitude = b_re * b_re + b_im * b_im;
    re = (a_re * b_re + a_im * b_im) / magnitude;
    im = (a_im * b_re - a_re * b_im) / magnitude;
  endtask

  function automatic real decibels(input real re, im);
    return 20.0 * $log10($sqrt(re * re + im * im));
  endfunction

  // one side from port to ANT as [A B; C D]
  task automatic cascade_shunt(inout real a_re, a_im, b_re, b_im, c_re, c_im, d_re, d_im,
                               input real y_re, y_im);
    real t_re, t_im;
    complex_multiply(b_re, b_im, y_re, y_im, t_re, t_im);
    a_re = a_re + t_re;
    a_im = a_im + t_im;
    complex_multiply(d_re, d_im, y_re, y_im, t_re, t_im);
    c_re = c_re + t_re;
    c_im = c_im + t_im;
  endtask

  task automatic cascade_series(inout real a_re, a_im, b_re, b_im, c_re, c_im, d_re, d_im,
                                input real z_re, z_im);
    real t_re, t_im;
    complex_multiply(a_re, a_im, z_re, z_im, t_re, t_im);
    b_re = b_re + t_re;
    b_im = b_im + t_im;
    complex_multiply(c_re, c_im, z_re, z_im, t_re, t_im);
    d_re = d_re + t_re;
    d_im = d_im + t_im;
  endtask

  function automatic real trim_capacitance(input logic [2:0] code);
    case (code)
      3'd0: return C_TRIM0;
      3'd1: return C_TRIM1;
      3'd2: return C_TRIM2;
      3'd3: return C_TRIM3;
      3'd4: return C_TRIM4;
      3'd5: return C_TRIM5;
      3'd6: return C_TRIM6;
      default: return C_TRIM7;
    endcase
  endfunction

  function automatic real trim_q(input logic [2:0] code);
    case (code)
      3'd0: return Q_TRIM0;
      3'd1: return Q_TRIM1;
      3'd2: return Q_TRIM2;
      3'd3: return Q_TRIM3;
      3'd4: return Q_TRIM4;
      3'd5: return Q_TRIM5;
      3'd6: return Q_TRIM6;
      default: return Q_TRIM7;
    endcase
  endfunction

  // A gate at or below VT_FIT leaves the switch off, so the overdrive law never divides by zero.
  task automatic side_network(input logic on, input logic [2:0] code, input real omega,
                              output real a_re, a_im, b_re, b_im, c_re, c_im, d_re, d_im);
    real y_re, y_im, z_re, z_im, device_re, device_im, r_on;
    real path_re, path_im;
    a_re = 1.0; a_im = 0.0; b_re = 0.0; b_im = 0.0;
    c_re = 0.0; c_im = 0.0; d_re = 1.0; d_im = 0.0;

    // trim bank at the port
    y_im = omega * trim_capacitance(code);
    y_re = omega * trim_capacitance(code) / trim_q(code);
    cascade_shunt(a_re, a_im, b_re, b_im, c_re, c_im, d_re, d_im, y_re, y_im);

    // DC block
    cascade_series(a_re, a_im, b_re, b_im, c_re, c_im, d_re, d_im, 0.0, -1.0 / (omega * C_BLOCK));

    // drain island: Cin's plate beside R_DRAIN, the switch, R_SOURCE, L_SHUNT and Cs in series
    if (on && vpump > VT_FIT) begin
      r_on = R_SERIES + (R_ON - R_SERIES) * (VGATE_FIT - VT_FIT) / (vpump - VT_FIT);
      device_re = r_on;
      device_im = 0.0;
    end else begin
      complex_divide(1.0, 0.0, 1.0 / R_OFF, omega * C_OFF, device_re, device_im);
    end
    path_re = R_DRAIN + device_re + R_SOURCE;
    path_im = device_im + omega * L_SHUNT - 1.0 / (omega * C_SOURCE);
    complex_divide(1.0, 0.0, path_re, path_im, y_re, y_im);
    y_im = y_im + omega * C_BLOCK_PLATE;
    cascade_shunt(a_re, a_im, b_re, b_im, c_re, c_im, d_re, d_im, y_re, y_im);

    // inductor and series capacitor
    z_re = 2.0 * PI * F_INDUCTOR * L_SERIES / Q_INDUCTOR;
    z_im = omega * L_SERIES - 1.0 / (omega * C_SERIES);
    cascade_series(a_re, a_im, b_re, b_im, c_re, c_im, d_re, d_im, z_re, z_im);
  endtask

  // admittance into one side from ANT, its port terminated in Z0: (C Z0 + A) / (D Z0 + B)
  task automatic side_admittance(input real a_re, a_im, b_re, b_im, c_re, c_im, d_re, d_im,
                                 output real y_re, y_im);
    complex_divide(c_re * Z0 + a_re, c_im * Z0 + a_im, d_re * Z0 + b_re, d_im * Z0 + b_im, y_re, y_im);
  endtask

  // S from a port to ANT, with ANT loaded by Z0 and y_load: 2 / (A + B y + Z0 (C + D y))
  task automatic port_to_antenna(input real a_re, a_im, b_re, b_im, c_re, c_im, d_re, d_im,
                                 input real y_re, y_im, output real s_re, s_im);
    real by_re, by_im, dy_re, dy_im;
    complex_multiply(b_re, b_im, y_re, y_im, by_re, by_im);
    complex_multiply(d_re, d_im, y_re, y_im, dy_re, dy_im);
    complex_divide(2.0, 0.0, a_re + by_re + Z0 * (c_re + dy_re), a_im + by_im + Z0 * (c_im + dy_im),
                   s_re, s_im);
  endtask

  real omega;
  real ta_re, ta_im, tb_re, tb_im, tc_re, tc_im, td_re, td_im;
  real ra_re, ra_im, rb_re, rb_im, rc_re, rc_im, rd_re, rd_im;
  real tx_y_re, tx_y_im, rx_y_re, rx_y_im, ant_y_re, ant_y_im;
  real s_tx_re, s_tx_im, s_rx_re, s_rx_im, s_iso_re, s_iso_im, gamma_re, gamma_im;

  task automatic update_outputs();
    omega = 2.0 * PI * freq;

    // both sides and the loads they put on ANT
    side_network(tx_on, trim_tx, omega, ta_re, ta_im, tb_re, tb_im, tc_re, tc_im, td_re, td_im);
    side_network(rx_on, trim_rx, omega, ra_re, ra_im, rb_re, rb_im, rc_re, rc_im, rd_re, rd_im);
    side_admittance(ta_re, ta_im, tb_re, tb_im, tc_re, tc_im, td_re, td_im, tx_y_re, tx_y_im);
    side_admittance(ra_re, ra_im, rb_re, rb_im, rc_re, rc_im, rd_re, rd_im, rx_y_re, rx_y_im);
    ant_y_re = 1.0 / R_BLEED;
    ant_y_im = omega * (2.0 * (C_ANT + C_SERIES_PLATE) + C_WIRE);

    // TX to ANT and ANT to RX, the ANT port and the other side as load
    port_to_antenna(ta_re, ta_im, tb_re, tb_im, tc_re, tc_im, td_re, td_im,
                    ant_y_re + 1.0 / Z0 + rx_y_re, ant_y_im + rx_y_im, s_tx_re, s_tx_im);
    port_to_antenna(ra_re, ra_im, rb_re, rb_im, rc_re, rc_im, rd_re, rd_im,
                    ant_y_re + 1.0 / Z0 + tx_y_re, ant_y_im + tx_y_im, s_rx_re, s_rx_im);
    loss_tx_db = -decibels(s_tx_re, s_tx_im);
    loss_rx_db = -decibels(s_rx_re, s_rx_im);

    // TX to RX: on from ANT through the RX side reversed, V_rx = V_ant / (D + B / Z0)
    complex_divide(s_tx_re, s_tx_im, rd_re + rb_re / Z0, rd_im + rb_im / Z0, s_iso_re, s_iso_im);
    isolation_db = -decibels(s_iso_re, s_iso_im);

    // ANT with both ports terminated
    complex_divide(1.0 - Z0 * (ant_y_re + tx_y_re + rx_y_re), -Z0 * (ant_y_im + tx_y_im + rx_y_im),
                   1.0 + Z0 * (ant_y_re + tx_y_re + rx_y_re), Z0 * (ant_y_im + tx_y_im + rx_y_im),
                   gamma_re, gamma_im);
    return_loss_db = -decibels(gamma_re, gamma_im);
  endtask

  // Solve once at time zero as well, because inputs set by variable initialisers raise no event.
  initial update_outputs();
  always @(tx_on, rx_on, vpump, trim_tx, trim_rx, freq) update_outputs();

endmodule
