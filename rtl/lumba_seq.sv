module lumba_seq #(
  parameter int N0 = 8,
  parameter int N1 = 16,
  parameter int N2 = 48,
  parameter int N2L = 64
) (
  input  logic clk,
  input  logic rst_n,
  input  logic pd,
  input  logic lp,
  output logic bias_en,
  output logic connect,
  output logic release_hold,
  output logic full,
  output logic ready
);

  localparam int CountWidth = $clog2((N2 > N2L ? N2 : N2L) + 1);

  if (!(N0 > 0 && N0 < N1 && N1 < N2 && N1 < N2L)) begin : check_counts
    $error("lumba_seq needs 0 < N0 < N1 < N2 and N1 < N2L");
  end

  logic                  clear;
  logic                  clear_n;
  logic                  clk_on_n;
  logic                  clk_gated;
  logic [1:0]            pd_sync;
  logic                  awake;
  logic [CountWidth-1:0] count;

  // a pd rise or a reset needs no clock
  // The flops clear on a rising edge of clear. A pin held asserted from time
  // zero by an initializer makes none, and hides the other pin's events.
  assign clear   = pd | ~rst_n;
  assign clear_n = ~clear;

  // clock gates
  // Each gate is a module of its own, so that synthesis maps it alone and
  // keeps one cell on CLK and one net for the gated clock.
  lumba_seq_clock_gate clock_gate (
    .clk      (clk),
    .clear_n  (clear_n),
    .clk_on_n (clk_on_n)
  );

  lumba_seq_clock_stop clock_stop (
    .clk_on_n  (clk_on_n),
    .stop      (ready),
    .clk_gated (clk_gated)
  );

  // pd synchroniser
  // Both flops are set by the clear and a zero is shifted in, so only the first
  // flop sees the asynchronous release, as in a reset synchroniser.
  always_ff @(posedge clk_gated or posedge clear) begin
    if (clear) pd_sync <= 2'b11;
    else       pd_sync <= {pd_sync[0], 1'b0};
  end

  assign awake   = ~pd_sync[1];
  assign bias_en = awake;

  // speed, taken from lp at the edge where the synchroniser first reads pd low
  // and kept until the next clear, so a change of lp takes effect at the next wake
  always_ff @(posedge clk_gated or posedge clear) begin
    if (clear)                    full <= 1'b0;
    else if (pd_sync == 2'b10)    full <= ~lp;
  end

  // wake counter and outputs
  // The outputs are only ever set until the next clear, and the clock stops
  // with ready, so the counter needs no limit of its own.
  always_ff @(posedge clk_gated or posedge clear) begin
    if (clear) begin
      count        <= '0;
      connect      <= 1'b0;
      release_hold <= 1'b0;
      ready        <= 1'b0;
    end else if (awake) begin
      count <= count + 1'b1;
      if (count == CountWidth'(N0 - 1)) connect      <= 1'b1;
      if (count == CountWidth'(N1 - 1)) release_hold <= 1'b1;
      if (count == CountWidth'((full ? N2 : N2L) - 1)) ready <= 1'b1;
    end
  end

endmodule

/* verilator lint_off DECLFILENAME */

// CLK may run through sleep, and this nand is then the only cell that sees it.
// A release of the clear while CLK is high gives a short first pulse, which is
// harmless because every flop but pd_sync[0] then has its own value on D.
module lumba_seq_clock_gate (
  input  logic clk,
  input  logic clear_n,
  output logic clk_on_n
);

  assign clk_on_n = ~(clk & clear_n);

endmodule

// The latch moves only while the clock is low, as in an integrated clock gate.
// Sleep leaves it open, so every wake starts with the clock running.
module lumba_seq_clock_stop (
  input  logic clk_on_n,
  input  logic stop,
  output logic clk_gated
);

  logic stop_latched;

  always_latch begin
    if (clk_on_n) stop_latched = stop;
  end

  assign clk_gated = ~(clk_on_n | stop_latched);

endmodule

/* verilator lint_on DECLFILENAME */
