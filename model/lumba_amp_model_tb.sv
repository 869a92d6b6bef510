`timescale 1ns / 1ps

module lumba_amp_model_tb #(
  parameter int  N0  = lumba_amp_model_defaults::N0,
  parameter int  N1  = lumba_amp_model_defaults::N1,
  parameter int  N2  = lumba_amp_model_defaults::N2,
  parameter int  N2L = lumba_amp_model_defaults::N2L,

  // the model bench passes every figure of its block runs at both speeds
  parameter real T_REF_NS             = lumba_amp_model_defaults::T_REF_NS,
  parameter real T_LINE_NS            = lumba_amp_model_defaults::T_LINE_NS,
  parameter real T_SWITCH_NS          = lumba_amp_model_defaults::T_SWITCH_NS,
  parameter real SLEW_RISE_V_US       = lumba_amp_model_defaults::SLEW_RISE_V_US,
  parameter real SLEW_FALL_V_US       = lumba_amp_model_defaults::SLEW_FALL_V_US,
  parameter real F_C_MHZ              = lumba_amp_model_defaults::F_C_MHZ,
  parameter real VOS_MV               = lumba_amp_model_defaults::VOS_MV,
  parameter real SLEW_RELEASE_V_US    = lumba_amp_model_defaults::SLEW_RELEASE_V_US,
  parameter real V_KICK_MV            = lumba_amp_model_defaults::V_KICK_MV,
  parameter real T_KICK_NS            = lumba_amp_model_defaults::T_KICK_NS,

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

  parameter real STEP_NS              = lumba_amp_model_defaults::STEP_NS,

  // speed of the last wake (LP) and of the wake before the sleep (LP_HOLD)
  parameter bit  LP                   = 1'b0,
  parameter bit  LP_HOLD              = 1'b0,

  parameter real VDDD                 = 1.8,
  parameter real VHOLD                = 0.75,
  parameter real VWAKE                = 1.2,
  parameter real RECORD_FROM_NS       = 110000.0,
  parameter real STOP_NS              = 117000.0
);

  localparam real Period = 31.25;

  real  vin = VHOLD;
  real  vload = 0.0;
  real  held = 0.0;
  logic load_reset = 1'b0;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic pd = 1'b0;
  logic lp = 1'b0;
  real  vout;
  logic ready;
  logic [3:0] outputs;
  int   record;

  lumba_amp_model #(
    .N0(N0), .N1(N1), .N2(N2), .N2L(N2L),
    .T_REF_NS(T_REF_NS),
    .T_REF_NS_LP(T_REF_NS_LP),
    .T_LINE_NS(T_LINE_NS),
    .T_LINE_NS_LP(T_LINE_NS_LP),
    .T_SWITCH_NS(T_SWITCH_NS),
    .T_SWITCH_NS_LP(T_SWITCH_NS_LP),
    .SLEW_RISE_V_US(SLEW_RISE_V_US),
    .SLEW_RISE_V_US_LP(SLEW_RISE_V_US_LP),
    .SLEW_FALL_V_US(SLEW_FALL_V_US),
    .SLEW_FALL_V_US_LP(SLEW_FALL_V_US_LP),
    .F_C_MHZ(F_C_MHZ),
    .F_C_MHZ_LP(F_C_MHZ_LP),
    .VOS_MV(VOS_MV),
    .VOS_MV_LP(VOS_MV_LP),
    .SLEW_RELEASE_V_US(SLEW_RELEASE_V_US),
    .SLEW_RELEASE_V_US_LP(SLEW_RELEASE_V_US_LP),
    .V_KICK_MV(V_KICK_MV),
    .V_KICK_MV_LP(V_KICK_MV_LP),
    .T_KICK_NS(T_KICK_NS),
    .T_KICK_NS_LP(T_KICK_NS_LP),
    .STEP_NS(STEP_NS)
  ) dut (.*);

  task automatic at(input real time_ns);
    #(time_ns - $realtime);
  endtask

  // the transistor wake bench's sources, at the midpoints of their edges

  task automatic clock_cycles(input int count);
    repeat (count) begin
      clk = 1'b1;
      #(Period / 2);
      clk = 1'b0;
      #(Period / 2);
    end
  endtask

  // clock, stopped from just after the sleep entry to just after the wake
  initial begin
    at(10.05);
    clock_cycles(337);
    at(110520.05);
    forever clock_cycles(1);
  end

  // reset at power-up and again while awake
  // The sequencer's flops clear on an edge, so reset and PD are asserted just
  // after time zero rather than by their initial values.
  initial begin
    at(0.001);
    rst_n = 1'b0;
    at(200.5);
    rst_n = 1'b1;
    at(114000.5);
    rst_n = 1'b0;
    at(114500.5);
    rst_n = 1'b1;
  end

  // power-down
  initial begin
    at(0.001);
    pd = 1'b1;
    at(500.5);
    pd = 1'b0;
    at(10500.5);
    pd = 1'b1;
    at(110500.5);
    pd = 1'b0;
  end

  // speed, changed in the middle of the sleep so that it takes effect at the
  // next wake
  initial begin
    at(0.001);
    lp = LP_HOLD;
    at(60000.5);
    lp = LP;
  end

  // input, stepped in sleep and back during the reset
  initial begin
    at(20005.0);
    vin = VWAKE;
    at(114205.0);
    vin = VHOLD;
  end

  // adc sampling load
  // Its reset pulls the pin to 0 V in sleep. Otherwise the pin keeps the
  // charge that the buffer last left on it.
  initial begin
    at(30000.5);
    load_reset = 1'b1;
    at(110000.5);
    load_reset = 1'b0;
  end

  always @(vout) held = vout;
  always @(load_reset or held) vload = load_reset ? 0.0 : held;

  // sequencer outputs known once reset is asserted
  // Icarus reports a concatenation as unknown in $isunknown, so a vector is tested.
  assign outputs = {ready, dut.release_hold, dut.connect, dut.bias_en};

  initial begin
    at(1.0);
    forever begin
      if ($isunknown(outputs)) $error("unknown sequencer output at %0t", $realtime);
      @(outputs);
    end
  end

  // An unknown level is written as x, which the reader of the record rejects.
  function automatic string level(input logic value);
    if (value === 1'b1) return $sformatf("%.3f", VDDD);
    if (value === 1'b0) return "0.000";
    return "x";
  endfunction

  // record, half a step after each model update, in the layout of ngspice's wrdata
  initial begin
    record = $fopen("model.txt", "w");
    if (record == 0) $fatal(1, "cannot open model.txt");
    $fdisplay(record, "time v(vout) v(pd) v(rst_n) v(ready)");
    at(RECORD_FROM_NS + STEP_NS / 2);
    while ($realtime < STOP_NS) begin
      $fdisplay(record, "%.12e %.9e %s %s %s", $realtime * 1.0e-9, vout,
                level(pd), level(rst_n), level(ready));
      #(STEP_NS);
    end
    $fclose(record);
    $finish;
  end

endmodule
