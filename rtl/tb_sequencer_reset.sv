`timescale 1ns / 1ps

module tb_sequencer_reset;

  // en starts unknown and falls at 1 ns. The model's reset is an edge event in simulation,
  // so a low level held from time zero would not be seen, while the kit's cells are level-sensitive.
  logic       clk = 1'bx;
  logic       en  = 1'bx;
  logic [1:0] tm  = 2'bxx;
  wire        ready, pd_b, en2, flat, tst, clamp, fc;

  int unknowns = 0;
  int checks = 0;

  sequencer dut (.*);

  task automatic check(input string what);
    logic [6:0] seen;
    seen = {ready, pd_b, en2, flat, tst, clamp, fc};
    checks++;
    for (int bit_index = 0; bit_index < 7; bit_index++)
      if (seen[bit_index] === 1'bx || seen[bit_index] === 1'bz) unknowns++;
    if ($isunknown(seen))
      $display("%t %s: ready pd_b en2 flat tst clamp fc = %b", $time, what, seen);
  endtask

  task automatic cycle(input int count, input string what);
    repeat (count) begin
      #5 clk = 1'b1;
      #4 check(what);
      #1 clk = 1'b0;
      #4 check(what);
    end
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    // power-up with clock and test mode unknown, no edge yet
    #1 en = 1'b0;
    #4 check("clock and tm unknown");
    clk = 1'b0;
    #5 check("clock low, tm unknown");
    clk = 1'b1;
    #5 check("clock high, tm unknown");
    clk = 1'b0;
    cycle(4, "clock running, tm unknown");

    for (int code = 0; code < 4; code++) begin
      tm = code[1:0];
      cycle(2, $sformatf("clock running, tm %0d", code));
    end
    tm = 2'bz1;
    cycle(2, "clock running, tm half floating");

    // reset in the middle of a sequence, then clock and test mode go unknown
    for (int code = 0; code < 4; code++) begin
      tm = code[1:0];
      #3 en = 1'b1;
      cycle(12 + 10 * code, "enabled");
      if (code % 2) #5 clk = 1'b1;
      en = 1'b0;
      tm = 2'bxx;
      #1 check("reset, tm unknown");
      clk = 1'bx;
      #5 check("reset, clock and tm unknown");
      clk = 1'b0;
      cycle(3, "reset, clock running, tm unknown");
    end

    if (checks == 0) $fatal(1, "no check ran");
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
