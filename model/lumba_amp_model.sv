`timescale 1ns / 1ps

package lumba_amp_model_defaults;
  parameter int  N0                = 8;
  parameter int  N1                = 16;
  parameter int  N2                = 48;

  // block figures at one corner
  // The defaults are the model bench's figures at tt (signoff sim
  // signoff/lumba.toml model --corner tt), on the extracted OTA core.
  parameter real T_REF_NS          = 114.2;
  parameter real T_LINE_NS         = 260.1;
  parameter real T_SWITCH_NS       = 3.75;
  parameter real SLEW_RISE_V_US    = 5.50;
  parameter real SLEW_FALL_V_US    = 5.56;
  parameter real F_C_MHZ           = 14.54;
  parameter real VOS_MV            = -0.068;
  parameter real SLEW_RELEASE_V_US = 81.4;
  parameter real V_KICK_MV         = 28.1;
  parameter real T_KICK_NS         = 52.6;

  parameter real STEP_NS           = 0.25;
endpackage

module lumba_amp_model #(
  parameter int  N0 = lumba_amp_model_defaults::N0,
  parameter int  N1 = lumba_amp_model_defaults::N1,
  parameter int  N2 = lumba_amp_model_defaults::N2,

  // block figures at one corner
  parameter real T_REF_NS          = lumba_amp_model_defaults::T_REF_NS,
  parameter real T_LINE_NS         = lumba_amp_model_defaults::T_LINE_NS,
  parameter real T_SWITCH_NS       = lumba_amp_model_defaults::T_SWITCH_NS,
  parameter real SLEW_RISE_V_US    = lumba_amp_model_defaults::SLEW_RISE_V_US,
  parameter real SLEW_FALL_V_US    = lumba_amp_model_defaults::SLEW_FALL_V_US,
  parameter real F_C_MHZ           = lumba_amp_model_defaults::F_C_MHZ,
  parameter real VOS_MV            = lumba_amp_model_defaults::VOS_MV,
  parameter real SLEW_RELEASE_V_US = lumba_amp_model_defaults::SLEW_RELEASE_V_US,
  parameter real V_KICK_MV         = lumba_amp_model_defaults::V_KICK_MV,
  parameter real T_KICK_NS         = lumba_amp_model_defaults::T_KICK_NS,

  parameter real STEP_NS           = lumba_amp_model_defaults::STEP_NS
) (
  input  real  vin,
  input  real  vload,
  input  logic clk,
  input  logic rst_n,
  input  logic pd,
  input  logic lp,
  output real  vout,
  output logic ready
);

  localparam real Pi = 3.14159265358979;

  logic bias_en, connect, release_hold, full;

  lumba_seq #(.N0(N0), .N1(N1), .N2(N2)) seq (
    .clk          (clk),
    .rst_n        (rst_n),
    .pd           (pd),
    .lp           (lp),
    .bias_en      (bias_en),
    .connect      (connect),
    .release_hold (release_hold),
    .full         (full),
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
  // power-up waits for the line. Its droop in sleep is not modelled, and its
  // kick at release is carried by the output's target below.
  localparam real LineBand = 0.01;

  real line = 0.0;
  real line_fraction;

  function automatic bit driving();
    return reference_up() && connect && line >= 1.0 - LineBand && switch_on();
  endfunction

  // output
  // Awake, dv/dt = wc (vin + vos + kick - vout), bounded by the slew rates.
  // The single pole is integrated exactly over each step. Asleep the output
  // switch is open and the pin stays wherever the load leaves it (vload).
  real settle_fraction, rise_step, fall_step, target, change;

  // release
  // When the output switch closes, the charge held on Cc drives M6 far harder
  // than the tail current does awake, so the output rises at SLEW_RELEASE until
  // it first reaches its target. The amplifier enables kick VBN_S at the same
  // moment, and while the hold switch restores it the target carries
  // kick = V_KICK exp(-(t - t_on) / T_KICK). Both figures come from a wake with
  // the load reset to 0 V and the input at 1.2 V. A fall at release keeps the
  // awake fall rate, and the kick is given the same size at every input level.
  real release_step, kick_fraction;
  real kick = 0.0;
  bit  releasing = 1'b0;
  bit  was_driving = 1'b0;

  initial begin
    line_fraction   = 1.0 - $exp(-$ln(1.0 / LineBand) * STEP_NS / T_LINE_NS);
    settle_fraction = 1.0 - $exp(-2.0 * Pi * F_C_MHZ * 1.0e6 * STEP_NS * 1.0e-9);
    rise_step       = SLEW_RISE_V_US * STEP_NS * 1.0e-3;
    fall_step       = SLEW_FALL_V_US * STEP_NS * 1.0e-3;
    release_step    = SLEW_RELEASE_V_US * STEP_NS * 1.0e-3;
    kick_fraction   = $exp(-STEP_NS / T_KICK_NS);
    vout            = vload;
  end

  always #(STEP_NS) begin
    if (connect && reference_up()) line = line + (1.0 - line) * line_fraction;

    if (driving()) begin
      if (!was_driving) begin
        kick      = V_KICK_MV * 1.0e-3;
        releasing = 1'b1;
      end
      target = vin + VOS_MV * 1.0e-3 + kick;
      change = (target - vout) * settle_fraction;
      if (change <= 0.0) releasing = 1'b0;
      if (releasing && change > release_step) change = release_step;
      if (!releasing && change > rise_step)   change = rise_step;
      if (change < -fall_step) change = -fall_step;
      vout = vout + change;
      kick = kick * kick_fraction;
      was_driving = 1'b1;
    end else begin
      vout        = vload;
      kick        = 0.0;
      releasing   = 1'b0;
      was_driving = 1'b0;
    end
  end

endmodule
