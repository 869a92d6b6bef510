`timescale 1ns / 1ps

module lumba_seq_reset_tb;

  localparam real Period = 31.25;

  logic clk = 1'bx;
  logic clk_run = 1'b0;
  logic rst_n = 1'bx;
  logic pd = 1'bx;
  logic lp = 1'bx;
  logic ready;
  real  vin;
  real  vload = 0.0;
  real  vout;
  real  unknown_level;

  // outputs ever seen unknown since reset: bias_en, connect, release_hold,
  // full, the sequencer's ready, the model's READY and VOUT
  string output_name [7] = '{"bias_en", "connect", "release_hold", "full", "seq.ready", "READY", "VOUT"};
  bit    seen_unknown [7] = '{0, 0, 0, 0, 0, 0, 0};
  bit    watching = 1'b0;
  int    unknown_outputs = 0;
  int    samples = 0;

  lumba_amp_model dut (
    .vin   (vin),
    .vload (vload),
    .clk   (clk),
    .rst_n (rst_n),
    .pd    (pd),
    .lp    (lp),
    .vout  (vout),
    .ready (ready)
  );

  always #(Period / 2) if (clk_run) clk = (clk === 1'b1) ? 1'b0 : 1'b1;

  function automatic bit finite(input real value);
    return value == value && value - value == 0.0;
  endfunction

  task automatic sample(input string when);
    bit unknown [7];

    unknown[0] = $isunknown(dut.bias_en);
    unknown[1] = $isunknown(dut.connect);
    unknown[2] = $isunknown(dut.release_hold);
    unknown[3] = $isunknown(dut.full);
    unknown[4] = $isunknown(dut.seq.ready);
    unknown[5] = $isunknown(ready);
    unknown[6] = !finite(vout);
    samples++;
    foreach (unknown[i]) begin
      if (unknown[i] && !seen_unknown[i])
        $display("UNKNOWN %s %s at %0t", output_name[i], when, $realtime);
      if (unknown[i]) seen_unknown[i] = 1'b1;
    end
  endtask

  task automatic run_clock(input string when);
    clk_run = 1'b1;
    repeat (5) @(posedge clk);
    #3;
    sample(when);
  endtask

  // every change of an output after the reset edge
  always @(dut.bias_en or dut.connect or dut.release_hold or dut.full or dut.seq.ready or ready or vout)
    if (watching) sample("on a change");

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // VIN is free while the output switch is open, so it starts as NaN
    unknown_level = 0.0 / 0.0;
    vin = unknown_level;

    // reset after time zero, with CLK, PD and LP unknown
    #1;
    rst_n = 1'b0;
    #0.01;
    watching = 1'b1;
    sample("in reset, CLK, PD and LP unknown");
    #100;
    sample("in reset, CLK, PD and LP unknown");

    // CLK running in reset, PD and LP still unknown
    run_clock("in reset, CLK running, PD and LP unknown");

    // reset released in sleep, CLK and LP unknown, then CLK running
    pd = 1'b1;
    clk_run = 1'b0;
    clk = 1'bx;
    #5;
    rst_n = 1'b1;
    #100;
    sample("asleep, CLK and LP unknown");
    run_clock("asleep, CLK running, LP unknown");

    // one wake to READY, at full speed
    vin = 1.2;
    lp = 1'b0;
    @(negedge clk);
    pd = 1'b0;
    repeat (dut.seq.N2 + 10) @(posedge clk);
    #3;
    sample("in READY");
    if (ready !== 1'b1) $display("NOTE READY not reached in the wake after reset");

    // reset from READY, CLK, PD and LP unknown again
    rst_n = 1'b0;
    #0.01;
    pd = 1'bx;
    lp = 1'bx;
    clk_run = 1'b0;
    clk = 1'bx;
    vin = unknown_level;
    #100;
    sample("in reset from READY, CLK, PD and LP unknown");

    watching = 1'b0;
    foreach (seen_unknown[i]) unknown_outputs += seen_unknown[i];
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
