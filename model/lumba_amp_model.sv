`timescale 1ns / 1ps

module lumba_amp_model #(
  parameter int  N0 = 8,
  parameter int  N1 = 16,
  parameter int  N2 = 48,

  // block figures at one corner
  // The defaults are the model bench's figures at tt (signoff sim
  // signoff/lumba.toml model --corner tt), on the extracted OTA core.
  parameter real T_REF_NS       = 114.2,
  parameter real T_LINE_NS      = 260.1,
  parameter real T_SWITCH_NS    = 3.75,
  parameter real SLEW_RISE_V_US = 6.17,
  parameter real SLEW_FALL_V_US = 6.25,
  parameter real F_C_MHZ        = 14.18,
  parameter real VOS_MV         = -0.068,

  parameter real STEP_NS        = 0.25
) (
  input  real  vin,
  input  real  vload,
  input  logic clk,
  input  logic rst_n,
  input  logic pd,
  output real  vout,
  output logic ready
);

  localparam real Pi = 3.14159265358979;

  logic bias_en, connect, release_hold;

  lumba_seq #(.N0(N0), .N1(N1), .N2(N2)) seq (
    .clk          (clk),
    .rst_n        (rst_n),
    .pd           (pd),
    .bias_en      (bias_en),
    .connect      (connect),
    .release_hold (release_hold),
    .ready        (ready)
  );

  // times at which bias_en and release last rose
  realtime bias_at = 0.0, release_at = 0.0;

  always @(posedge bias_en)      bias_at    = $realtime;
  always @(posedge release_hold) release_at = $realtime;

  // The reference starts from its discharged state on every wake, and the
  // output switch closes T_SWITCH after release.
  function automatic bit reference_up();
    return bias_en && $realtime >= bias_at + T_REF_NS;
  endfunction

  function automatic bit switch_on();
    return release_hold && $realtime >= release_at + T_SWITCH_NS;
  endfunction

  // tail and sink line
  // VBN_S is tracked as a share of VBN_M. Once CONNECT and the reference are
  // up, the hold switch charges it exponentially, from 0 V to within LineBand
  // in T_LINE. LineBand must be the band of the block run that measures
  // T_LINE. The charge is kept through sleep, so only the first wake after
  // power-up waits for the line. Its droop in sleep and its kick at release
  // are not modelled.
  localparam real LineBand = 0.01;

  real line = 0.0;
  real line_fraction;

  function automatic bit driving();
    return reference_up() && connect && line >= 1.0 - LineBand && switch_on();
  endfunction

  // output
  // Awake, dv/dt = wc (vin + vos - vout), bounded by the slew rates. The
  // single pole is integrated exactly over each step. Asleep the output
  // switch is open and the pin stays wherever the load leaves it (vload).
  real settle_fraction, rise_step, fall_step, target, change;

  initial begin
    line_fraction   = 1.0 - $exp(-$ln(1.0 / LineBand) * STEP_NS / T_LINE_NS);
    settle_fraction = 1.0 - $exp(-2.0 * Pi * F_C_MHZ * 1.0e6 * STEP_NS * 1.0e-9);
    rise_step       = SLEW_RISE_V_US * STEP_NS * 1.0e-3;
    fall_step       = SLEW_FALL_V_US * STEP_NS * 1.0e-3;
    vout            = vload;
  end

  always #(STEP_NS) begin
    if (connect && reference_up()) line = line + (1.0 - line) * line_fraction;

    if (driving()) begin
      target = vin + VOS_MV * 1.0e-3;
      change = (target - vout) * settle_fraction;
      if (change > rise_step)  change = rise_step;
      if (change < -fall_step) change = -fall_step;
      vout = vout + change;
    end else begin
      vout = vload;
    end
  end

endmodule
