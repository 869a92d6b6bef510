`timescale 1ns / 1ps

module lumba_seq_tb;

  localparam real Period = 31.25;
  localparam real BandV = 1.0e-3;

  // watchdog in simulated time, well past the last case
  localparam real LimitNs = 5.0e6;

  logic clk = 1'b0;
  logic clk_run = 1'b1;
  logic rst_n;
  logic pd;
  logic lp = 1'b0;
  logic ready;
  real  vin = 0.75;
  real  vload = 0.0;
  real  vout;
  logic [4:0] outputs;
  int   failures = 0;
  int   wakes = 0;
  int   gated_edges = 0;
  int   ready_rises = 0;

  // counts of the sequencer inside the model, and the speed that the next
  // schedule must show
  int n0, n1, n2, n2l;
  bit expect_lp = 1'b0;
  real offset_v, step_ns, switch_ns;

  // times of the last event of each kind, for the gated clock probe
  realtime clk_rise_at = -1.0, clk_fall_at = -1.0;
  realtime release_at = -1.0, clear_at = -1.0, gated_rise_at = -1.0;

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

  // Icarus 13 reports a concatenation as unknown in $isunknown, so test a vector
  assign outputs = {dut.full, ready, dut.release_hold, dut.connect, dut.bias_en};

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
      $display("FAIL %s at %0t", what, $realtime);
    end
  endtask

  // gated clock probe
  // Every rising edge must come from a CLK rise or from the clear's release,
  // every falling edge from a CLK fall or the clear, and a pulse may be short
  // only where one of its edges came from the clear.
  always @(posedge dut.seq.clk_gated) begin
    gated_edges++;
    check("gated clock edge while pd is high", pd === 1'b0);
    check("gated clock edge in reset", rst_n === 1'b1);
    check("gated clock edge in READY", ready === 1'b0);
    check("gated clock rise off a CLK rise",
          $realtime == clk_rise_at || $realtime == release_at);
    gated_rise_at = $realtime;
  end

  always @(negedge dut.seq.clk_gated) begin
    check("gated clock fall off a CLK fall",
          $realtime == clk_fall_at || $realtime == clear_at);
    check("short gated clock pulse",
          $realtime - gated_rise_at >= Period / 2 - 0.001 ||
          gated_rise_at == release_at || $realtime == clear_at);
  end

  // settling probe
  // VOUT must be within 1 mV of VIN plus the model's offset when READY rises
  // and at every change while READY is high. VIN only moves in sleep.
  function automatic bit settled();
    real error;
    error = vout - (vin + offset_v);
    return error <= BandV && error >= -BandV;
  endfunction

  realtime band_entered_at = 0.0;
  realtime least_margin = 1.0e9;
  bit      in_band = 1'b0;

  always @(vout or vin) begin
    if (settled() && !in_band) band_entered_at = $realtime;
    in_band = settled();
    if (ready === 1'b1 && !in_band)
      check($sformatf("VOUT %.4f V off VIN %.4f V plus offset in READY", vout, vin),
            1'b0);
  end

  always @(posedge ready) begin
    ready_rises++;
    check($sformatf("READY before VOUT settled (VOUT %.4f V, VIN %.4f V)", vout, vin),
          in_band);
    if (in_band && $realtime - band_entered_at < least_margin)
      least_margin = $realtime - band_entered_at;
  end

  // pins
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

  // VIN and the load's level for the next wake, set only in sleep
  real wake_vin [3] = '{1.2, 0.75, 0.975};
  real wake_vload [3] = '{0.0, 1.2, 0.0};
  int  next_levels = 0;

  task automatic next_wake_levels();
    vin   = wake_vin[next_levels];
    vload = wake_vload[next_levels];
    next_levels = (next_levels + 1) % 3;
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

  function automatic int settle_count();
    return expect_lp ? n2l : n2;
  endfunction

  // CLK rises that take a wake well into READY
  function automatic int wake_edges();
    return settle_count() + 12;
  endfunction

  function automatic logic [4:0] expected(input int edges, input int bias_at);
    return {edges >= bias_at && !expect_lp, edges >= bias_at + settle_count(),
            edges >= bias_at + n1, edges >= bias_at + n0, edges >= bias_at};
  endfunction

  // The clear has just released. A CLK that is high then gives one gated
  // edge at once, so PD is seen low one CLK rise earlier.
  task automatic schedule(input string name, input int edges);
    int bias_at = clk ? 1 : 2;
    bit good = 1'b1;

    #0.01;
    check({name, " outputs low before the first edge"}, outputs == 5'b00000);
    for (int edge_count = 1; edge_count <= edges; edge_count++) begin
      @(posedge clk);
      #1;
      if (outputs !== expected(edge_count, bias_at)) begin
        if (good) $display("FAIL %s schedule: outputs %b after CLK rise %0d, expected %b, at %0t",
                           name, outputs, edge_count, expected(edge_count, bias_at), $realtime);
        good = 1'b0;
      end
    end
    if (!good) failures++;
    if (edges >= wake_edges()) wakes++;
  endtask

  task automatic wake(input string name, input int edges = -1);
    set_pd(1'b0);
    schedule(name, edges < 0 ? wake_edges() : edges);
  endtask

  // every output clears without a clock edge, and the model's output switch
  // opens within its switching time and one step
  task automatic cleared(input string name);
    #0.01;
    check({name, " outputs clear without a clock edge"}, outputs == 5'b00000);
    #(switch_ns + step_ns + 0.01);
    check({name, " VOUT follows the load"}, vout == vload);
  endtask

  task automatic sleep(input string name);
    set_pd(1'b1);
    cleared(name);
    next_wake_levels();
  endtask

  task automatic reset(input string name);
    set_rst_n(1'b0);
    cleared(name);
  endtask

  // edges after a pd fall in a low phase that reach each state
  int into_state [5];
  string state_name [5] = '{"SYNC", "BIAS", "CONNECT", "SETTLE", "READY"};
  string levels [2] = '{"low", "high"};
  real phases [8] = '{0.5, 3.0, 7.5, 12.0, 15.0, 17.0, 24.0, 30.5};

  task automatic into(input int state);
    to_low();
    wake({"into ", state_name[state]}, into_state[state]);
  endtask

  // 2 ns after a CLK rise in a state, from a fresh sleep
  task automatic mid_state(input int state);
    to_low();
    sleep("READY");
    cycles(5);
    into(state);
    @(posedge clk);
    #2;
  endtask

  // speed changes
  // The sequencer takes lp at the CLK rise that raises bias_en, the second
  // after a pd fall in a low phase and the first after one in a high phase.
  logic speeds [2] = '{1'b1, 1'b0};

  // a wake with lp set to speed after the given CLK rises and delay from the
  // pd fall, and the speed that the wake must show
  task automatic wake_lp_change(input string name, input logic speed, input int rises,
                                input real delay, input bit taken);
    expect_lp = taken ? speed : lp;
    set_pd(1'b0);
    fork
      schedule(name, wake_edges());
      begin
        repeat (rises) @(posedge clk);
        #(delay);
        lp = speed;
      end
    join
  endtask

  // a fresh sleep from READY with lp set to value
  task automatic sleep_with_lp(input logic value);
    to_low();
    sleep("READY");
    lp = value;
    cycles(5);
  endtask

  // the next wake after a speed change, from a fresh sleep
  task automatic next_wake(input string name);
    to_low();
    sleep("READY");
    cycles(5);
    to_low();
    expect_lp = lp;
    wake({"next wake after ", name});
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);
    n0 = dut.seq.N0;
    n1 = dut.seq.N1;
    n2 = dut.seq.N2;
    n2l = dut.seq.N2L;
    offset_v = dut.VOS_MV * 1.0e-3;
    step_ns = dut.STEP_NS;
    switch_ns = dut.T_SWITCH_NS;
    into_state = '{1, 2 + 2, 2 + n0 + 2, 2 + n1 + 2, 2 + n2 + 5};
  end

  initial begin
    #(LimitNs);
    check("watchdog, the cases did not finish", 1'b0);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    // reset, asserted after time zero so that the flops see the edge
    #1;
    set_pd(1'b1);
    set_rst_n(1'b0);
    #5;
    check("no unknown output in reset", !$isunknown(outputs));
    check("outputs low in reset", outputs == 5'b00000);
    cycles(3);
    to_low();
    set_rst_n(1'b1);
    cycles(10);
    check("outputs low asleep", outputs == 5'b00000);
    next_wake_levels();

    // schedule from a pd fall in either clock phase
    to_low();
    wake("first wake");
    cycles(100);
    check("outputs held in READY", outputs == 5'b11111);
    to_low();
    sleep("READY");
    cycles(20);
    to_high();
    wake("pd fall with CLK high");
    to_high();
    sleep("READY");
    cycles(20);

    // pd fall at points through the clock period
    foreach (phases[i]) begin
      @(posedge clk);
      #(phases[i]);
      wake($sformatf("pd fall %.1f ns after a CLK rise", phases[i]));
      to_low();
      sleep("READY");
      cycles(5);
    end

    // pd rising in every state, in either clock phase
    foreach (into_state[i]) begin
      into(i);
      to_low();
      sleep(state_name[i]);
      cycles(7);
      to_low();
      wake({"after pd in ", state_name[i]});
      to_low();
      sleep("READY");
      cycles(7);

      into(i);
      to_high();
      sleep({state_name[i], " with CLK high"});
      cycles(7);
      to_high();
      wake({"after pd with CLK high in ", state_name[i]});
      to_low();
      sleep("READY");
      cycles(7);
    end

    // reset while awake in every state, in either clock phase, then released
    // with pd low
    foreach (into_state[i]) begin
      foreach (levels[j]) begin
        into(i);
        if (levels[j] == "low") to_low();
        else to_high();
        reset($sformatf("reset with CLK %s in %s", levels[j], state_name[i]));
        cycles(5);
        to_low();
        set_rst_n(1'b1);
        schedule({"after reset in ", state_name[i]}, wake_edges());
        to_low();
        sleep("READY");
        cycles(7);
      end
    end

    // reset while awake, pd rising in reset, reset released in sleep
    into(3);
    to_low();
    reset("reset in SETTLE before a pd rise");
    cycles(2);
    set_pd(1'b1);
    cycles(2);
    to_high();
    set_rst_n(1'b1);
    cycles(10);
    check("reset released in sleep wakes nothing", outputs == 5'b00000);
    next_wake_levels();
    to_low();
    wake("after reset released in sleep");

    // reset asserted in sleep with CLK stopped
    to_low();
    sleep("READY");
    #1;
    clk_run = 1'b0;
    #500;
    set_rst_n(1'b0);
    #500;
    set_rst_n(1'b1);
    #500;
    check("reset in a stopped sleep wakes nothing", outputs == 5'b00000);
    clk_run = 1'b1;
    cycles(5);
    to_low();
    wake("after reset in a stopped sleep");

    // reset pulses shorter than a clock period, in every state
    foreach (into_state[i]) begin
      mid_state(i);
      set_rst_n(1'b0);
      #0.01;
      check({"short reset pulse in ", state_name[i], " clears"}, outputs == 5'b00000);
      #10;
      set_rst_n(1'b1);
      schedule({"after a short reset pulse in ", state_name[i]}, wake_edges());
    end

    // CLK stopped just after the pd rise, restarted before the pd fall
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
      schedule($sformatf("CLK restarted %s after the pd fall", levels[i]), wake_edges());
    end

    // CLK running for part of the sleep, stopped, restarted and stopped again,
    // with the pd fall while it is stopped
    to_low();
    sleep("READY, CLK to run then stop");
    cycles(10);
    #3;
    clk_run = 1'b0;
    #5_000;
    clk_run = 1'b1;
    cycles(4);
    to_high();
    clk_run = 1'b0;
    #5_000;
    wake("pd fall with CLK stopped a second time", 0);
    #200;
    clk_run = 1'b1;
    schedule("CLK restarted after a second stop", wake_edges());

    // CLK stopped for a long sleep, in the middle of a wake
    to_low();
    sleep("READY");
    cycles(3);
    into(1);
    to_low();
    sleep("BIAS, CLK to stop");
    #1;
    clk_run = 1'b0;
    #1_000_000;
    wake("pd fall after a long stop", 0);
    #300;
    clk_run = 1'b1;
    schedule("CLK restarted after a long stop", wake_edges());

    // pd pulses shorter than a clock period, in every state
    foreach (into_state[i]) begin
      mid_state(i);
      set_pd(1'b1);
      #0.01;
      check({"short pd pulse in ", state_name[i], " clears"}, outputs == 5'b00000);
      #20;
      wake({"after a short pd pulse in ", state_name[i]});
    end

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
    check("short pd low pulses wake nothing", outputs == 5'b00000);
    to_low();
    wake("after short pd low pulses");

    // each speed, lp set in sleep
    foreach (speeds[i]) begin
      to_low();
      sleep("READY");
      lp = speeds[i];
      expect_lp = speeds[i];
      cycles(5);
      to_low();
      wake($sformatf("wake with lp %b", speeds[i]));
      check($sformatf("outputs held in READY with lp %b", speeds[i]),
            outputs == {~speeds[i], 4'b1111});
    end

    // lp changed one clock before the pd fall
    foreach (speeds[i]) begin
      sleep_with_lp(~speeds[i]);
      to_low();
      lp = speeds[i];
      expect_lp = speeds[i];
      #(Period);
      wake($sformatf("lp to %b one clock before the pd fall", speeds[i]));
    end

    // lp changed one clock after the pd fall, which is before the speed is
    // taken with CLK low at the fall and after it with CLK high
    foreach (speeds[i]) begin
      foreach (levels[j]) begin
        sleep_with_lp(~speeds[i]);
        if (levels[j] == "low") to_low();
        else to_high();
        wake_lp_change($sformatf("lp to %b one clock after a pd fall with CLK %s", speeds[i], levels[j]),
                       speeds[i], 0, Period, levels[j] == "low");
        next_wake($sformatf("lp to %b one clock after a pd fall with CLK %s", speeds[i], levels[j]));
      end
    end

    // lp changed 2 ns either side of the CLK rise that takes it
    foreach (speeds[i]) begin
      sleep_with_lp(~speeds[i]);
      to_low();
      wake_lp_change($sformatf("lp to %b 2 ns before the speed is taken", speeds[i]),
                     speeds[i], 1, Period - 2.0, 1'b1);
      sleep_with_lp(~speeds[i]);
      to_low();
      wake_lp_change($sformatf("lp to %b 2 ns after the speed is taken", speeds[i]),
                     speeds[i], 2, 2.0, 1'b0);
      next_wake($sformatf("lp to %b 2 ns after the speed is taken", speeds[i]));
    end

    // lp changed while awake, in every state from BIAS to READY
    foreach (speeds[i]) begin
      for (int state = 1; state < 5; state++) begin
        int rises;

        rises = state < 4 ? into_state[state] : 2 + (speeds[i] ? n2 : n2l) + 5;
        sleep_with_lp(~speeds[i]);
        to_low();
        wake_lp_change($sformatf("lp to %b in %s", speeds[i], state_name[state]),
                       speeds[i], rises, Period / 4, 1'b0);
        next_wake($sformatf("lp to %b in %s", speeds[i], state_name[state]));
      end
    end

    // lp changed back and forth in sleep with CLK stopped, taken at the next wake
    foreach (speeds[i]) begin
      to_low();
      sleep("READY, CLK to stop");
      #1;
      clk_run = 1'b0;
      lp = speeds[i];
      #1_000;
      lp = ~speeds[i];
      #1_000;
      lp = speeds[i];
      #1_000;
      clk_run = 1'b1;
      cycles(5);
      to_low();
      expect_lp = speeds[i];
      wake($sformatf("lp to %b in a stopped sleep", speeds[i]));
    end

    // reset at full speed, lp raised in reset, released with pd low
    to_low();
    sleep("READY");
    lp = 1'b0;
    expect_lp = 1'b0;
    cycles(5);
    to_low();
    wake("full speed before a reset");
    to_low();
    reset("reset at full speed");
    lp = 1'b1;
    cycles(5);
    check("outputs low in reset with lp high", outputs == 5'b00000);
    to_low();
    set_rst_n(1'b1);
    expect_lp = 1'b1;
    schedule("lp raised in reset", wake_edges());

    // every complete wake must have reached READY through the settling probe
    check("settling probe saw every READY rise", ready_rises >= wakes);

    $display("wakes = %0d", wakes);
    $display("ready_rises = %0d", ready_rises);
    $display("gated_edges = %0d", gated_edges);
    $display("least_ready_margin_ns = %.1f", least_margin);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
