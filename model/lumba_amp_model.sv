`timescale 1ns / 1ps

package lumba_amp_model_defaults;
  parameter int  N0                = 8;
  parameter int  N1                = 16;
  parameter int  N2                = 48;
  parameter int  N2L               = 64;

  // block figures at one corner, full speed
  // The defaults at both speeds are the model bench's figures at tt (signoff
  // sim signoff/lumba.toml model --corner tt), on the extracted OTA core.
  parameter real T_REF_NS          = 115.2;
  parameter real T_LINE_NS         = 359.8;
  parameter real T_SWITCH_NS       = 3.82;
  parameter real SLEW_RISE_V_US    = 5.13;
  parameter real SLEW_FALL_V_US    = 5.31;
  parameter real F_C_MHZ           = 17.12;
  parameter real VOS_MV            = -0.788;
  parameter real SLEW_RELEASE_V_US = 98.8;
  parameter real V_KICK_MV         = 59.1;
  parameter real T_KICK_NS         = 56.9;

  // the same figures at low power
  parameter real T_REF_NS_LP          = 115.2;
  parameter real T_LINE_NS_LP         = 359.8;
  parameter real T_SWITCH_NS_LP       = 3.82;
  parameter real SLEW_RISE_V_US_LP    = 1.96;
  parameter real SLEW_FALL_V_US_LP    = 1.92;
  parameter real F_C_MHZ_LP           = 3.941;
  parameter real VOS_MV_LP            = 0.033;
  parameter real SLEW_RELEASE_V_US_LP = 28.2;
  parameter real V_KICK_MV_LP         = 0.0;
  parameter real T_KICK_NS_LP         = 11.6;

  parameter real STEP_NS           = 0.25;
endpackage

module lumba_amp_model #(
  parameter int  N0  = lumba_amp_model_defaults::N0,
  parameter int  N1  = lumba_amp_model_defaults::N1,
  parameter int  N2  = lumba_amp_model_defaults::N2,
  parameter int  N2L = lumba_amp_model_defaults::N2L,

  // block figures at one corner, full speed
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

  // low power
  parameter real T_REF_NS_LP          = lumba_amp_model_defaults::T_REF_NS_LP,
  parameter real T_LINE_NS_LP         = lumba_amp_model_defaults::T_LINE_NS_LP,
  parameter real T_SWITCH_NS_LP       = lumba_amp_model_defaults::T_SWITCH_NS_LP,
  parameter real SLEW_RISE_V_US_LP    = lumba_amp_model_defaults::SLEW_RISE_V_US_LP,
  parameter real SLEW_FALL_V_US_LP    = lumba_amp_model_defaults::SLEW_FALL_V_US_LP,
  parameter real F_C_MHZ_LP           = lumba_amp_model_defaults::F_C_MHZ_LP,
  parameter real VOS_MV_LP            = lumba_amp_model_defaults::VOS_MV_LP,
  parameter real SLEW_RELEASE_V_US_LP = lumba_amp_model_defaults::SLEW_RELEASE_V_US_LP,
  parameter real V_KICK_MV_LP         = lumba_amp_model_defaults::V_KICK_MV_LP,
  parameter real T_KICK_NS_LP         = lumba_amp_model_defaults::T_KICK_NS_LP,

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

  lumba_seq #(.N0(N0), .N1(N1), .N2(N2), .N2L(N2L)) seq (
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

  // speed
  // Every figure below is the one of the speed that the sequencer took at this
  // wake. full is set on the clock edge that raises bias_en, so it is settled
  // before any figure is used, and it is low in sleep, where none is.
  function automatic real at_speed(input real full_value, input real low_power_value);
    return full ? full_value : low_power_value;
  endfunction

  // times at which bias_en and release last rose
  realtime bias_at = 0.0, release_at = 0.0;

  always @(posedge bias_en)      bias_at    = $realtime;
  always @(posedge release_hold) release_at = $realtime;

  // The reference starts from its discharged state on every wake, and the
  // output switch closes T_SWITCH after release.
  function automatic bit reference_up();
    return bias_en && $realtime >= bias_at + at_speed(T_REF_NS, T_REF_NS_LP);
  endfunction

  function automatic bit switch_on();
    return release_hold && $realtime >= release_at + at_speed(T_SWITCH_NS, T_SWITCH_NS_LP);
  endfunction

  // share of the way to its target that a first-order lag of time constant tau
  // covers in one step, the lag integrated exactly
  function automatic real lag(input real tau_ns);
    return 1.0 - $exp(-STEP_NS / tau_ns);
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

  function automatic bit driving();
    return reference_up() && connect && line >= 1.0 - LineBand && switch_on();
  endfunction

  // output
  // Awake, dv/dt = wc (vin + vos + kick - vout), bounded by the slew rates.
  // Asleep the output switch is open and the pin stays wherever the load
  // leaves it (vload).
  real t_line_ns, f_c_mhz, vos_mv, slew_rise_v_us, slew_fall_v_us;
  real target, change, rise_limit, fall_limit;

  // release
  // When the output switch closes, the charge held on Cc drives M6 far harder
  // than the tail current does awake, so the output rises at SLEW_RELEASE until
  // it first reaches its target. The amplifier enables kick VBN_S at the same
  // moment, and while the hold switch restores it the target carries
  // kick = V_KICK exp(-(t - t_on) / T_KICK). All three come from a release of
  // the hold block and the OTA with no sleep before it, the load reset to 0 V
  // and the input at 1.2 V. A fall at release keeps the awake fall rate, and
  // the kick is given the same size at every input level.
  real slew_release_v_us, t_kick_ns;
  real kick = 0.0;
  bit  releasing = 1'b0;
  bit  was_driving = 1'b0;

  initial vout = vload;

  always #(STEP_NS) begin
    t_line_ns         = at_speed(T_LINE_NS, T_LINE_NS_LP);
    f_c_mhz           = at_speed(F_C_MHZ, F_C_MHZ_LP);
    vos_mv            = at_speed(VOS_MV, VOS_MV_LP);
    slew_rise_v_us    = at_speed(SLEW_RISE_V_US, SLEW_RISE_V_US_LP);
    slew_fall_v_us    = at_speed(SLEW_FALL_V_US, SLEW_FALL_V_US_LP);
    slew_release_v_us = at_speed(SLEW_RELEASE_V_US, SLEW_RELEASE_V_US_LP);
    t_kick_ns         = at_speed(T_KICK_NS, T_KICK_NS_LP);

    if (connect && reference_up())
      line = line + (1.0 - line) * lag(t_line_ns / $ln(1.0 / LineBand));

    if (driving()) begin
      if (!was_driving) begin
        kick      = at_speed(V_KICK_MV, V_KICK_MV_LP) * 1.0e-3;
        releasing = 1'b1;
      end
      target = vin + vos_mv * 1.0e-3 + kick;
      change = (target - vout) * lag(1.0e3 / (2.0 * Pi * f_c_mhz));
      if (change <= 0.0) releasing = 1'b0;
      rise_limit = (releasing ? slew_release_v_us : slew_rise_v_us) * STEP_NS * 1.0e-3;
      fall_limit = slew_fall_v_us * STEP_NS * 1.0e-3;
      if (change > rise_limit)  change = rise_limit;
      if (change < -fall_limit) change = -fall_limit;
      vout = vout + change;
      kick = kick * (1.0 - lag(t_kick_ns));
      was_driving = 1'b1;
    end else begin
      vout        = vload;
      kick        = 0.0;
      releasing   = 1'b0;
      was_driving = 1'b0;
    end
  end

endmodule
