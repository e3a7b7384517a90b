module sequencer #(
  parameter int FC_CYCLES    = 6,
  parameter int CLAMP_CYCLES = 20,
  parameter int READY_CYCLES = 32
) (
  input  logic       clk,
  input  logic       en,
  input  logic [1:0] tm,
  output logic       ready,
  output logic       pd_b,
  output logic       en2,
  output logic       flat,
  output logic       tst,
  output logic       clamp,
  output logic       fc
);

  localparam int WIDTH = $clog2(READY_CYCLES + 1);

  typedef enum logic [1:0] {
    NORMAL  = 2'd0,
    BIQUAD1 = 2'd1,
    BIQUAD2 = 2'd2
  } mode_t;

  logic             enable_meta, run;
  logic [1:0]       tm_meta, tm_sync;
  logic [WIDTH-1:0] count, count_next;
  mode_t            mode, mode_next;
  logic             restart;

  // every register resets straight from en. Its release needs no synchroniser
  // because, until run rises, each register loads its own reset value.

  // reset synchroniser
  always_ff @(posedge clk or negedge en)
    if (!en) {run, enable_meta} <= 2'b00;
    else     {run, enable_meta} <= {enable_meta, 1'b1};

  // test mode synchroniser
  always_ff @(posedge clk or negedge en)
    if (!en) {tm_sync, tm_meta} <= 4'b0;
    else     {tm_sync, tm_meta} <= {tm_meta, tm};

  // reserved code 3 runs as normal
  always_comb
    case (tm_sync)
      2'd1:    mode_next = BIQUAD1;
      2'd2:    mode_next = BIQUAD2;
      default: mode_next = NORMAL;
    endcase

  assign restart = pd_b && mode_next != mode;

  always_comb
    if (!pd_b || restart)            count_next = '0;
    else if (count == READY_CYCLES)  count_next = count;
    else                             count_next = count + 1'b1;

  // outputs are registers, decoded from the next count
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      count <= '0;
      mode  <= NORMAL;
      pd_b  <= 1'b0;
      fc    <= 1'b0;
      clamp <= 1'b1;
      ready <= 1'b0;
      en2   <= 1'b0;
      flat  <= 1'b0;
      tst   <= 1'b0;
    end else if (run) begin
      count <= count_next;
      mode  <= mode_next;
      pd_b  <= 1'b1;
      fc    <= count_next < FC_CYCLES;
      clamp <= count_next < CLAMP_CYCLES;
      ready <= count_next >= READY_CYCLES;
      en2   <= mode_next != BIQUAD1;
      flat  <= mode_next == BIQUAD2;
      tst   <= mode_next == BIQUAD1;
    end

endmodule
