// Wake sequencer reset test
`timescale 1ns/1ps

module wake_seq_reset_tb;

  localparam realtime PERIOD = 20.0;
  localparam realtime EDGE1  = 100.0;  // first rising edge
  localparam realtime SETUP  = 1.0;
  localparam realtime LIMIT  = 1000.0;

  // power-up: SLEEP high, no clock, reset from the first picosecond
  logic clk = 1'b0, rst_n, sleep = 1'b1;
  logic sleep_q;
  logic foot, pre_hold, ready;

  wake_seq dut (.clk, .rst_n, .sleep_q, .foot, .pre_hold, .ready);

  // control's sleep register, not reset: unknown until the first edge
  always_ff @(posedge clk) sleep_q <= sleep;

  int unknown_outputs = 0, reset_failures = 0;

  // X or Z outputs counted one by one, by XOR (Icarus 12 and 13 give $isunknown of a
  // concatenation 1 with every bit known)
  task automatic check(input logic want_awake, input string where);
    unknown_outputs += ((foot ^ 1'b0) === 1'bx) + ((pre_hold ^ 1'b0) === 1'bx)
                       + ((ready ^ 1'b0) === 1'bx);
    if (foot !== want_awake || pre_hold !== !want_awake || ready !== want_awake) begin
      reset_failures++;
      $display("FAIL %0.3f ns: %s, expected %s: foot %b pre_hold %b ready %b", $realtime, where,
               want_awake ? "awake" : "asleep", foot, pre_hold, ready);
    end
  endtask

  initial begin
    // reset held with no clock and SLEEP high. RTL resets on the edge of rst_n, and a fall at
    // time 0 may come before the flip-flop waits for it, so rst_n falls at 1 ps.
    #0.001 rst_n = 1'b0;
    #1     check(0, "in reset, no clock");
    #29    check(0, "in reset, no clock");
    // released, still no clock
    #10    rst_n = 1'b1;
    #1     check(0, "released, no clock");
    // SLEEP falls 1 ns before the first rising edge
    #(EDGE1 - SETUP - $realtime) sleep = 1'b0;
    #0.5   check(0, "SLEEP low before edge 1");
    // clock from edge 1; FOOT high within that cycle
    #0.5   fork forever begin clk = 1'b1; #(PERIOD / 2); clk = 1'b0; #(PERIOD / 2); end join_none
    #(PERIOD - 1.0) check(1, "before edge 2");
    // awake at every edge after
    repeat (4) begin
      @(posedge clk);
      check(1, "at an edge");
    end
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_failures = %0d", reset_failures);
    $finish;
  end

  // time-out: no figure
  initial begin
    #(LIMIT);
    $display("time-out at %0.3f ns", $realtime);
    $fatal(1, "time-out");
  end

endmodule
