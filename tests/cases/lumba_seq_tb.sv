`timescale 1ns / 1ps

module lumba_seq_tb;

  localparam real Period = 31.25;
  localparam int  N0 = 8, N1 = 16, N2 = 48;
  localparam int  Full = N2 + 12;

  logic clk = 1'b0;
  logic clk_run = 1'b1;
  logic rst_n;
  logic pd;
  logic bias_en, connect, release_hold, ready;
  logic [3:0] outputs;
  int   failures = 0;
  int   wakes = 0;
  int   gated_edges = 0;

  // times of the last event of each kind, for the gated clock probe
  realtime clk_rise_at = -1.0, clk_fall_at = -1.0;
  realtime release_at = -1.0, clear_at = -1.0, gated_rise_at = -1.0;

  lumba_seq #(.N0(N0), .N1(N1), .N2(N2)) dut (.*);

  // Icarus 13 reports a concatenation as unknown in $isunknown, so test a vector
  assign outputs = {ready, release_hold, connect, bias_en};

  // clock, which stops at whatever level it has when clk_run falls
  always #(Period / 2) begin
    if (clk_run) begin
      if (clk) clk_fall_at = $realtime;
      else     clk_rise_at = $realtime;
      clk = ~clk;
    end
  end

  task automatic check(input string what, input bit condition);
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0t", what, $time);
    end
  endtask

  // gated clock probe
  // Every rising edge must come from a CLK rise or from the clear's release,
  // every falling edge from a CLK fall or the clear, and a pulse may be short
  // only where one of its edges came from the clear.
  always @(posedge dut.clk_gated) begin
    gated_edges++;
    check("gated clock edge while pd is high", pd === 1'b0);
    check("gated clock edge in reset", rst_n === 1'b1);
    check("gated clock edge in READY", ready === 1'b0);
    check("gated clock rise off a CLK rise",
          $realtime == clk_rise_at || $realtime == release_at);
    gated_rise_at = $realtime;
  end

  always @(negedge dut.clk_gated) begin
    check("gated clock fall off a CLK fall",
          $realtime == clk_fall_at || $realtime == clear_at);
    check("short gated clock pulse",
          $realtime - gated_rise_at >= Period / 2 - 0.001 ||
          gated_rise_at == release_at || $realtime == clear_at);
  end

  task automatic set_pd(input logic value);
    if (value)          clear_at = $realtime;
    else if (rst_n)     release_at = $realtime;
    pd = value;
  endtask

  task automatic set_rst_n(input logic value);
    if (!value)         clear_at = $realtime;
    else if (!pd)       release_at = $realtime;
    rst_n = value;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // to mid low phase, or mid high phase
  task automatic to_low();
    @(negedge clk);
    #(Period / 4);
  endtask

  task automatic to_high();
    @(posedge clk);
    #(Period / 4);
  endtask

  function automatic logic [3:0] expected(input int edges, input int bias_at);
    return {edges >= bias_at + N2, edges >= bias_at + N1,
            edges >= bias_at + N0, edges >= bias_at};
  endfunction

  // The clear has just released. A CLK that is high then gives one gated
  // edge at once, so PD is seen low one CLK rise earlier.
  task automatic schedule(input string name, input int edges);
    int bias_at = clk ? 1 : 2;
    bit good = 1'b1;

    #0.01;
    check({name, " outputs low before the first edge"}, outputs == 4'b0000);
    for (int edge_count = 1; edge_count <= edges; edge_count++) begin
      @(posedge clk);
      #1;
      if (outputs !== expected(edge_count, bias_at)) begin
        if (good) $display("FAIL %s schedule: outputs %b after CLK rise %0d, expected %b",
                           name, outputs, edge_count, expected(edge_count, bias_at));
        good = 1'b0;
      end
    end
    check({name, " schedule"}, good);
    if (edges >= Full) wakes++;
  endtask

  task automatic wake(input string name, input int edges = Full);
    set_pd(1'b0);
    schedule(name, edges);
  endtask

  task automatic sleep(input string name);
    set_pd(1'b1);
    #0.01;
    check({name, " outputs clear without a clock edge"}, outputs == 4'b0000);
  endtask

  task automatic reset(input string name);
    set_rst_n(1'b0);
    #0.01;
    check({name, " outputs clear without a clock edge"}, outputs == 4'b0000);
  endtask

  // edges after the pd fall that reach each state, with the pd fall in a low phase
  int into_state [5] = '{1, 2 + 2, 2 + N0 + 2, 2 + N1 + 2, 2 + N2 + 5};
  string state_name [5] = '{"SYNC", "BIAS", "CONNECT", "SETTLE", "READY"};
  string levels [2] = '{"low", "high"};

  initial begin
    // reset, asserted after time zero so that the flops see the edge
    #1;
    set_pd(1'b1);
    set_rst_n(1'b0);
    #5;
    check("no unknown output in reset", !$isunknown(outputs));
    check("outputs low in reset", outputs == 4'b0000);
    cycles(3);
    to_low();
    set_rst_n(1'b1);
    cycles(10);
    check("outputs low asleep", outputs == 4'b0000);

    // schedule from a pd fall in either clock phase
    to_low();
    wake("first wake");
    cycles(100);
    check("outputs held in READY", outputs == 4'b1111);
    to_low();
    sleep("READY");
    cycles(20);
    to_high();
    wake("pd fall with CLK high");
    to_high();
    sleep("READY");
    cycles(20);

    // pd rising in every state, in either clock phase
    foreach (into_state[i]) begin
      to_low();
      wake({"into ", state_name[i]}, into_state[i]);
      to_low();
      sleep(state_name[i]);
      cycles(7);
      to_low();
      wake({"after pd in ", state_name[i]});
      to_low();
      sleep("READY");
      cycles(7);

      to_low();
      wake({"into ", state_name[i]}, into_state[i]);
      to_high();
      sleep({state_name[i], " with CLK high"});
      cycles(7);
      to_high();
      wake({"after pd with CLK high in ", state_name[i]});
      to_low();
      sleep("READY");
      cycles(7);
    end

    // reset while awake in every state, then released with pd low
    foreach (into_state[i]) begin
      to_low();
      wake({"into ", state_name[i]}, into_state[i]);
      to_low();
      reset({"reset in ", state_name[i]});
      cycles(5);
      to_low();
      set_rst_n(1'b1);
      schedule({"after reset in ", state_name[i]}, Full);
      to_low();
      sleep("READY");
      cycles(7);
    end

    // CLK stopped just after the pd rise, restarted before the pd fall
    to_low();
    wake("before a stopped sleep");
    to_low();
    sleep("READY, CLK to stop");
    #1;
    clk_run = 1'b0;
    #100_000;
    clk_run = 1'b1;
    cycles(5);
    to_low();
    wake("CLK restarted before the pd fall");

    // CLK stopped low, then high, restarted after the pd fall
    foreach (levels[i]) begin
      if (levels[i] == "low") to_low();
      else to_high();
      sleep($sformatf("READY, CLK to stop %s", levels[i]));
      #1;
      clk_run = 1'b0;
      #2_000;
      wake($sformatf("pd fall with CLK stopped %s", levels[i]), 0);
      #500;
      clk_run = 1'b1;
      schedule($sformatf("CLK restarted %s after the pd fall", levels[i]), Full);
    end

    // CLK stopped for a long sleep, in the middle of a wake
    to_low();
    sleep("READY");
    cycles(3);
    to_low();
    wake("into BIAS, CLK to stop", into_state[1]);
    to_low();
    sleep("BIAS, CLK to stop");
    #1;
    clk_run = 1'b0;
    #1_000_000;
    wake("pd fall after a long stop", 0);
    #300;
    clk_run = 1'b1;
    schedule("CLK restarted after a long stop", Full);

    // pd pulses shorter than a clock period
    to_low();
    set_pd(1'b1);
    #0.01;
    check("short pd pulse in READY clears", outputs == 4'b0000);
    #10;
    wake("after a short pd pulse in READY");
    to_low();
    sleep("READY");
    cycles(5);
    to_low();
    wake("into CONNECT", into_state[2]);
    @(posedge clk);
    #2;
    set_pd(1'b1);
    #0.01;
    check("short pd pulse across no edge clears", outputs == 4'b0000);
    #20;
    wake("after a short pd pulse in CONNECT");

    // short pd low pulses in sleep, one across a CLK rise, wake nothing
    to_low();
    sleep("READY");
    cycles(5);
    to_low();
    set_pd(1'b0);
    #10;
    set_pd(1'b1);
    @(negedge clk);
    #10;
    set_pd(1'b0);
    #10;
    set_pd(1'b1);
    cycles(5);
    check("short pd low pulses wake nothing", outputs == 4'b0000);
    to_low();
    wake("after short pd low pulses");

    $display("wakes = %0d", wakes);
    $display("gated_edges = %0d", gated_edges);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
