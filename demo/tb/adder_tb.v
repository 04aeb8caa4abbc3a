`timescale 1ns/1ps

module adder_tb;
  localparam BITS = 4;
  localparam FIXED = 5;
  localparam CYCLES = FIXED + 200;
  localparam SEED = 1;
  // steps a cycle may take before it counts as a deadlock; a cycle takes 10 with models of no delay
  localparam LIMIT = 100;

  reg [BITS-1:0] a0, a1, b0, b1;
  reg cin0, cin1, ki, reset;
  wire [BITS:0] q0, q1;
  wire ko;

  reg [BITS-1:0] a, b;
  reg cin, running, previous;
  reg [BITS:0] expected;
  reg [2*BITS:0] operands;
  integer seed, cycle, index, started, checked, failures, falls, rises;

  adder_stage block (.a0(a0), .a1(a1), .b0(b0), .b1(b1), .cin0(cin0), .cin1(cin1), .ki(ki), .reset(reset),
                     .q0(q0), .q1(q1), .ko(ko));

  // {cin, b, a}
  function [2*BITS:0] fixed(input integer index);
    case (index)
      0: fixed = {1'b0, 4'd0, 4'd0};
      1: fixed = {1'b1, 4'd15, 4'd15};
      2: fixed = {1'b0, 4'd1, 4'd15};
      3: fixed = {1'b1, 4'd10, 4'd5};
      default: fixed = {1'b0, 4'd5, 4'd10};
    endcase
  endfunction

  // the carry into each bit is the bit of the sum that a and b do not explain
  function [BITS:0] carries(input [BITS-1:0] a, input [BITS-1:0] b, input cin);
    reg [BITS:0] total;
    begin
      total = a + b + cin;
      carries = total ^ a ^ b;
    end
  endfunction

  task finish;
    begin
      $display("result: %s cycles %0d of %0d", failures == 0 ? "pass" : "fail", checked, CYCLES);
      $finish;
    end
  endtask

  task step;
    begin
      #1;
      if (running && $time - started > LIMIT) begin
        $display("fail: cycle %0d: deadlock after %0d steps: ko %b ki %b q1 %b q0 %b expected q1 %b",
                 cycle, LIMIT, ko, ki, q1, q0, expected);
        failures = failures + 1;
        finish;
      end
    end
  endtask

  // ko edges
  always @(ko) begin
    if (running && ko !== 1'b0 && ko !== 1'b1) begin
      $display("fail: cycle %0d: ko is %b", cycle, ko);
      failures = failures + 1;
    end
    if (previous === 1'b1 && ko === 1'b0) begin
      falls = falls + 1;
      if ((q0 | q1) !== {BITS+1{1'b1}}) begin
        $display("fail: cycle %0d: ko falls before the outputs are DATA: q1 %b q0 %b", cycle, q1, q0);
        failures = failures + 1;
      end
    end
    if (previous === 1'b0 && ko === 1'b1) begin
      rises = rises + 1;
      if ((q0 | q1) !== 0) begin
        $display("fail: cycle %0d: ko rises before the outputs are NULL: q1 %b q0 %b", cycle, q1, q0);
        failures = failures + 1;
      end
    end
    previous = ko;
  end

  // producer
  initial begin
    {a0, a1, b0, b1, cin0, cin1} = 0;
    ki = 1;
    reset = 1;
    {running, checked, failures, falls, rises, cycle, started} = 0;
    seed = SEED;
    #5 reset = 0;
    #5 if (ko !== 1'b1) begin
      $display("fail: reset: ko is %b, not 1", ko);
      failures = failures + 1;
      finish;
    end
    running = 1;
    for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
      operands = cycle < FIXED ? fixed(cycle) : $random(seed);
      {cin, b, a} = operands;
      expected = carries(a, b, cin);
      started = $time;

      // data a bit at a time, from the carry-in up
      {cin1, cin0} = {cin, !cin};
      for (index = 0; index < BITS; index = index + 1) begin
        #1;
        {a1[index], a0[index], b1[index], b0[index]} = {a[index], !a[index], b[index], !b[index]};
      end
      while (ko !== 1'b0) step;

      // null in the same order
      {cin1, cin0} = 0;
      for (index = 0; index < BITS; index = index + 1) begin
        #1;
        {a1[index], a0[index], b1[index], b0[index]} = 0;
      end
      while (ko !== 1'b1) step;
      if (falls != cycle + 1 || rises != cycle + 1) begin
        $display("fail: cycle %0d: ko fell %0d times and rose %0d times in %0d cycles",
                 cycle, falls, rises, cycle + 1);
        failures = failures + 1;
      end
    end
    running = 0;
    #LIMIT;
    if (falls != CYCLES || rises != CYCLES) begin
      $display("fail: ko fell %0d times and rose %0d times in %0d cycles", falls, rises, CYCLES);
      failures = failures + 1;
    end
    finish;
  end

  // consumer
  initial begin
    wait (running);
    forever begin
      while ((q0 | q1) !== {BITS+1{1'b1}}) step;
      if (q1 !== expected || q0 !== ~expected) begin
        $display("fail: cycle %0d: mismatch: %0d + %0d + %0d gives q1 %b q0 %b, expected q1 %b q0 %b",
                 cycle, a, b, cin, q1, q0, expected, ~expected);
        failures = failures + 1;
      end
      checked = checked + 1;
      ki = 0;
      while ((q0 | q1) !== 0) step;
      ki = 1;
    end
  end
endmodule
