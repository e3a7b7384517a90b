`timescale 1ns / 1ps

module tb_sequencer;

  localparam int FC_CYCLES    = 6;
  localparam int CLAMP_CYCLES = 20;
  localparam int READY_CYCLES = 32;

  // clock edges from an input change to the outputs: two synchroniser stages and the output register
  localparam int LATENCY = 3;

  // outputs may move only this long after a clock edge or the fall of en (gate-level delays)
  localparam realtime SETTLE_NS = 2.0;

  logic       clk = 1'b0;
  logic       en  = 1'b0;
  logic [1:0] tm  = 2'd0;
  wire        ready, pd_b, en2, flat, tst, clamp, fc;

  int failures = 0;

  sequencer dut (.*);

  always #5 clk = ~clk;

  // expected state
  bit         awake = 0;
  int         cycle_count = 0;
  logic [1:0] mode = 2'd0;
  int         wake_pending = 0;
  int         mode_pending = 0;
  logic [1:0] mode_requested;

  function automatic logic [1:0] decode(input logic [1:0] code);
    return code == 2'd3 ? 2'd0 : code;
  endfunction

  function automatic logic [6:0] expected();
    if (!awake) return 7'b001_0000;
    return {1'b1, cycle_count < FC_CYCLES, cycle_count < CLAMP_CYCLES, cycle_count >= READY_CYCLES,
            mode != 2'd1, mode == 2'd2, mode == 2'd1};
  endfunction

  function automatic logic [6:0] observed();
    return {pd_b, fc, clamp, ready, en2, flat, tst};
  endfunction

  task automatic check(input string what);
    logic [6:0] want, seen;
    want = expected();
    seen = observed();
    if (seen !== want) begin
      failures++;
      $display("%t %s: pd_b fc clamp ready en2 flat tst = %b, expected %b (count %0d)",
               $time, what, seen, want, cycle_count);
    end
  endtask

  // advance the expected state by one clock edge
  task automatic advance();
    if (awake) cycle_count++;
    if (wake_pending > 0 && --wake_pending == 0) begin
      awake = 1;
      cycle_count = 0;
      mode = decode(tm);
    end
    if (mode_pending > 0 && --mode_pending == 0 && awake && mode_requested != mode) begin
      mode = mode_requested;
      cycle_count = 0;
    end
  endtask

  task automatic step(input int cycles, input string what);
    repeat (cycles) begin
      @(posedge clk);
      advance();
      @(negedge clk);
      check(what);
    end
  endtask

  // stimulus lands between a falling and the next rising clock edge
  task automatic set_en(input logic level);
    #2 en = level;
    if (level) begin
      wake_pending = LATENCY;
    end else begin
      awake = 0;
      wake_pending = 0;
      mode_pending = 0;
    end
  endtask

  task automatic set_tm(input logic [1:0] code);
    #2 tm = code;
    mode_requested = decode(code);
    mode_pending = LATENCY;
  endtask

  // output edges
  realtime last_edge = 0;
  always @(posedge clk) last_edge = $realtime;
  always @(negedge en) last_edge = $realtime;
  always @(pd_b, fc, clamp, ready, en2, flat, tst)
    if ($realtime > 0 && $realtime - last_edge > SETTLE_NS) begin
      failures++;
      $display("%t: output moved away from a clock edge", $time);
    end

  // walks every ordered pair of codes once
  localparam logic [25:0] TM_ORDER = {2'd0, 2'd1, 2'd0, 2'd2, 2'd0, 2'd3, 2'd1, 2'd2, 2'd1, 2'd3, 2'd2, 2'd3, 2'd0};

  function automatic logic [1:0] tm_order(input int index);
    return TM_ORDER[2 * (12 - index) +: 2];
  endfunction

  initial begin
    $timeformat(-9, 1, " ns", 0);
    step(4, "idle");

    // full wake-up in each mode, long enough to wrap a count that fails to saturate
    for (int code = 0; code < 4; code++) begin
      tm = code[1:0];
      step(2, "mode set while off");
      set_en(1);
      step(LATENCY + READY_CYCLES + 40, $sformatf("wake-up, tm %0d", code));
      set_en(0);
      #(SETTLE_NS) check("reset after wake-up");
      step(2, "off");
    end

    // every change of tm, in turn after ready and early in a sequence
    tm = tm_order(0);
    step(2, "mode set while off");
    set_en(1);
    step(LATENCY + READY_CYCLES + 2, "wake-up before changes");
    for (int index = 1; index < 13; index++) begin
      set_tm(tm_order(index));
      if (index % 2)
        step(LATENCY + READY_CYCLES + 4, $sformatf("tm %0d to %0d after ready", tm_order(index - 1), tm_order(index)));
      else
        step(LATENCY + 10, $sformatf("tm %0d to %0d early", tm_order(index - 1), tm_order(index)));
    end
    step(READY_CYCLES + 2, "after changes");

    // asynchronous reset in the middle of a sequence, clock low and clock high
    set_en(0);
    #(SETTLE_NS) check("reset after changes");
    step(2, "off");
    for (int count = 0; count < 4; count++) begin
      tm = count[1:0];
      set_en(1);
      step(LATENCY + 4 + 7 * count, "before reset");
      if (count % 2) @(posedge clk);
      set_en(0);
      #(SETTLE_NS) check(count % 2 ? "reset, clock high" : "reset, clock low");
      step(3, "after reset");
    end

    // en pulses that the synchroniser must swallow: no edge, one edge, two edges
    tm = 2'd0;
    #2 en = 1;
    #1 en = 0;
    step(LATENCY + 4, "pulse with no edge");
    for (int edges = 1; edges < LATENCY; edges++) begin
      set_en(1);
      step(edges, $sformatf("pulse with %0d edges", edges));
      set_en(0);
      step(LATENCY + 4, $sformatf("after pulse with %0d edges", edges));
    end

    // a pulse as long as the synchroniser wakes the block
    set_en(1);
    step(LATENCY + READY_CYCLES + 2, "wake-up after pulses");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
