// Wake sequencer reset test
`timescale 1ns/1ps

module wake_seq_reset_tb;

  localparam realtime PERIOD = 20.0;
  localparam realtime EDGE1  = 100.0;  // first rising edge
  localparam realtime SETUP  = 1.0;
  localparam realtime LIMIT  = 1000.0;

  // power-up: SLEEP high, DSLP low, no clock, reset from the first picosecond
  logic clk = 1'b0, rst_n, sleep = 1'b1, dslp = 1'b0;
  logic sleep_q, dslp_q;
  logic foot, ready, pre_free, hdr_on, wl_free, q_free, hdr_full;

  wake_seq dut (.clk, .rst_n, .sleep_q, .dslp_q, .foot, .ready, .pre_free, .hdr_on, .wl_free,
                .q_free, .hdr_full);

  // SLEEP and DSLP registers, not reset: unknown until the first edge
  always_ff @(posedge clk) begin
    sleep_q <= sleep;
    dslp_q  <= dslp;
  end

  // expected outputs (foot ready pre_free hdr_on wl_free q_free hdr_full): deep sleep, the
  // header's weak leg alone on with the clamps held, awake with both legs on
  localparam logic [6:0] DEEP = 7'b0000000, WEAK = 7'b0001000, AWAKE = 7'b1111111;

  function automatic string state_name(input logic [6:0] s);
    case (s)
      DEEP:    return "deep sleep";
      WEAK:    return "weak leg on";
      default: return "awake";
    endcase
  endfunction

  int unknown_outputs = 0, reset_failures = 0;

  // X or Z outputs counted one by one, by XOR (Icarus 12 and 13 give $isunknown of a
  // concatenation 1 with every bit known)
  task automatic check(input logic [6:0] want, input string where);
    logic [6:0] got = {foot, ready, pre_free, hdr_on, wl_free, q_free, hdr_full};
    for (int i = 0; i < 7; i++) unknown_outputs += ((got[i] ^ 1'b0) === 1'bx);
    if (got !== want) begin
      reset_failures++;
      $display("FAIL %0.3f ns: %s, expected %s: %s", $realtime, where, state_name(want),
               $sformatf("foot %b ready %b pre_free %b hdr_on %b wl_free %b q_free %b hdr_full %b",
                         foot, ready, pre_free, hdr_on, wl_free, q_free, hdr_full));
    end
  endtask

  initial begin
    // reset held with no clock and SLEEP high. RTL resets on the edge of rst_n, and a fall at
    // time 0 may come before the flip-flop waits for it, so rst_n falls at 1 ps.
    #0.001 rst_n = 1'b0;
    #1     check(DEEP, "in reset, no clock");
    #29    check(DEEP, "in reset, no clock");
    // released, still no clock
    #10    rst_n = 1'b1;
    #1     check(DEEP, "released, no clock");
    // SLEEP falls 1 ns before the first rising edge
    #(EDGE1 - SETUP - $realtime) sleep = 1'b0;
    #0.5   check(DEEP, "SLEEP low before edge 1");
    // clock from edge 1: the header's weak leg on at the falling edge of cycle 1; awake, with
    // its strong leg, at the falling edge of cycle 2
    #0.5   fork forever begin clk = 1'b1; #(PERIOD / 2); clk = 1'b0; #(PERIOD / 2); end join_none
    #(PERIOD / 2 - 1.0) check(DEEP, "before the falling edge of cycle 1");
    #(PERIOD / 2)       check(WEAK, "before edge 2");
    #1.5                check(WEAK, "after edge 2");
    #(PERIOD / 2 - 1.5) check(WEAK, "before the falling edge of cycle 2");
    #1.5                check(AWAKE, "after the falling edge of cycle 2");
    #(PERIOD / 2 - 1.5) check(AWAKE, "before edge 3");
    // awake at every edge after
    repeat (4) begin
      @(posedge clk);
      check(AWAKE, "at an edge");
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
