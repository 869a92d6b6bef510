module lumba_seq #(
  parameter int N1     = 16,
  parameter int N2     = 48,
  parameter int N1C    = 64,
  parameter int N2C    = 160,
  parameter int RETAIN = 6400
) (
  input  logic clk,
  input  logic rst_n,
  input  logic pd,
  output logic bias_en,
  output logic release_hold,
  output logic precharge,
  output logic ready
);

  localparam int WakeWidth  = $clog2(N2C + 1);
  localparam int SleepWidth = $clog2(RETAIN + 1);

  typedef enum logic [1:0] {SLEEP, BIAS, SETTLE, READY} state_t;

  state_t                state;
  logic                  clear;
  logic [1:0]            pd_sync;
  logic                  pd_seen;
  logic                  wake_start;
  logic                  wake_cold;
  logic [WakeWidth-1:0]  wake_count;
  logic                  bias_done;
  logic                  settle_done;
  logic                  cold;
  logic                  asleep;
  logic [SleepWidth-1:0] sleep_count;
  logic                  retention_over;

  // a pd rise or a reset needs no clock
  assign clear = pd | ~rst_n;

  // pd synchroniser
  // Both flops are set by pd itself and a zero is shifted in, so only the first
  // flop sees the asynchronous release, as in a reset synchroniser.
  always_ff @(posedge clk or posedge clear) begin
    if (clear) pd_sync <= 2'b11;
    else       pd_sync <= {pd_sync[0], 1'b0};
  end

  assign pd_seen = pd_sync[1];

  // wake counts
  assign wake_start  = (state == SLEEP) && !pd_seen;
  assign bias_done   = wake_count == WakeWidth'(wake_cold ? N1C - 1 : N1 - 1);
  assign settle_done = wake_count == WakeWidth'(wake_cold ? N2C - 1 : N2 - 1);

  // state and registered outputs
  always_ff @(posedge clk or posedge clear) begin
    if (clear) begin
      state        <= SLEEP;
      wake_cold    <= 1'b0;
      wake_count   <= '0;
      bias_en      <= 1'b0;
      release_hold <= 1'b0;
      precharge    <= 1'b0;
      ready        <= 1'b0;
    end else begin
      case (state)
        SLEEP: if (wake_start) begin
          state      <= BIAS;
          wake_cold  <= cold;
          wake_count <= '0;
          bias_en    <= 1'b1;
          precharge  <= cold;
        end
        BIAS, SETTLE: begin
          wake_count <= wake_count + 1'b1;
          if (state == BIAS && bias_done) begin
            state        <= SETTLE;
            release_hold <= 1'b1;
            precharge    <= 1'b0;
          end else if (state == SETTLE && settle_done) begin
            state <= READY;
            ready <= 1'b1;
          end
        end
        READY: ;
      endcase
    end
  end

  // retention and cold flag
  // Every wake marks the hold network cold when it starts and clears the mark
  // only on reaching READY, so a wake cut short by pd leaves it set without
  // needing a clock after the pd rise.
  assign retention_over = sleep_count == SleepWidth'(RETAIN);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      asleep      <= 1'b1;
      sleep_count <= '0;
      cold        <= 1'b1;
    end else begin
      // pd_seen rises without a clock, so it is retimed before it enables the count
      asleep <= pd_seen;

      if (!asleep)              sleep_count <= '0;
      else if (!retention_over) sleep_count <= sleep_count + 1'b1;

      if (state == SETTLE && settle_done) cold <= 1'b0;
      else if (wake_start || retention_over) cold <= 1'b1;
    end
  end

endmodule
