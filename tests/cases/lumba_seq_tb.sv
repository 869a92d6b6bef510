`timescale 1ns / 1ps

module lumba_seq_tb;

  localparam real Period = 31.25;
  localparam int  N1 = 16, N2 = 48, N1C = 64, N2C = 160, RETAIN = 6400;

  logic clk = 1'b0;
  logic clk_run = 1'b1;
  logic rst_n;
  logic pd;
  logic bias_en, release_hold, precharge, ready;
  logic [3:0] outputs;
  int   failures = 0;

  lumba_seq dut (.*);

  // Icarus 13 reports a concatenation as unknown in $isunknown, so test a vector
  assign outputs = {bias_en, release_hold, precharge, ready};

  always #(Period / 2) if (clk_run || clk) clk = ~clk;

  task automatic check(input string what, input bit condition);
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0t", what, $time);
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // pd rises with the clock stopped, then the clock restarts for the next wake
  task automatic stopped_clock_sleep(input string name, input bit cold_next);
    clk_run = 1'b0;
    #20;
    pd = 1'b1;
    #1;
    check({name, " clears without clock"}, outputs == 4'b0);
    #500;
    clk_run = 1'b1;
    cycles(100);
    wake({"after ", name}, cold_next);
  endtask

  // drop pd between edges and count edges to each output
  task automatic wake(input string name, input bit cold);
    int edges = 0;
    int bias_at = -1, release_at = -1, ready_at = -1;
    bit precharge_seen = 1'b0, precharge_late = 1'b0;

    @(negedge clk);
    pd = 1'b0;
    while (edges < 200 && ready_at < 0) begin
      @(posedge clk);
      #1;
      edges++;
      if (bias_en && bias_at < 0) bias_at = edges;
      if (release_hold && release_at < 0) release_at = edges;
      if (ready && ready_at < 0) ready_at = edges;
      if (precharge && !release_hold) precharge_seen = 1'b1;
      if (precharge && release_hold) precharge_late = 1'b1;
    end

    check({name, " bias_en edge"}, bias_at == 3);
    check({name, " release edge"}, release_at == 3 + (cold ? N1C : N1));
    check({name, " ready edge"}, ready_at == 3 + (cold ? N2C : N2));
    check({name, " precharge"}, precharge_seen == cold && !precharge_late);
  endtask

  task automatic sleep(input int count);
    @(negedge clk);
    pd = 1'b1;
    #1;
    check("outputs clear on pd", outputs == 4'b0);
    cycles(count);
  endtask

  initial begin
    // reset, asserted after time zero so that the flops see the edge
    #1;
    rst_n = 1'b0;
    pd = 1'b1;
    #5;
    check("no unknown output in reset", !$isunknown(outputs));
    check("outputs low in reset", outputs == 4'b0);
    cycles(3);
    rst_n = 1'b1;
    cycles(10);

    // first wake is cold, the next warm
    wake("after reset", 1'b1);
    cycles(20);
    sleep(100);
    wake("short sleep", 1'b0);

    // abort before READY, with the clock stopped at the pd rise
    sleep(100);
    @(negedge clk);
    pd = 1'b0;
    cycles(40);
    #3;
    stopped_clock_sleep("abort", 1'b1);

    // retention limit
    sleep(RETAIN - 20);
    wake("inside retention", 1'b0);
    sleep(RETAIN + 20);
    wake("past retention", 1'b1);
    sleep(3 * RETAIN);
    check("retention count saturates", dut.sleep_count == RETAIN);
    wake("long sleep", 1'b1);
    sleep(100);
    wake("after long sleep", 1'b0);

    // ready, then pd with the clock stopped
    @(negedge clk);
    stopped_clock_sleep("ready", 1'b0);

    // reset while ready makes the next wake cold
    rst_n = 1'b0;
    #1;
    check("reset clears outputs", outputs == 4'b0);
    cycles(3);
    rst_n = 1'b1;
    pd = 1'b1;
    cycles(10);
    wake("after second reset", 1'b1);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
