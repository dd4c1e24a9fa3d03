// Wake sequencer testbench
`timescale 1ns/1ps

module wake_seq_tb;

  localparam realtime PERIOD = 20.0;
  localparam realtime HOLD   = 0.5;   // inputs change at the hold limit after an edge
  localparam realtime SETUP  = 1.0;   // or at the setup limit before the next
  localparam realtime FALL   = 10.5;  // or 0.5 ns after the falling edge
  localparam realtime LIMIT  = 3000.0;

  // pins and the control's registers
  logic clk = 1'b0, rst_n = 1'b1, sleep = 1'b1, ce = 1'b0, we = 1'b0;
  logic sleep_q, access;
  logic foot, pre_hold, ready, wordline;

  wake_seq dut (.clk, .rst_n, .sleep_q, .foot, .pre_hold, .ready);

  // control's sleep register, not reset
  always_ff @(posedge clk) sleep_q <= sleep;

  // access decision: CE and SLEEP at this edge, SLEEP at the edge before. The access register
  // is held reset by the precharge hold, as in the control: with a reset between a falling and
  // a rising edge the sleep register says awake while READY is low.
  always_ff @(posedge clk or posedge pre_hold)
    if (pre_hold) access <= 1'b0;
    else          access <= ce && !sleep && !sleep_q;

  // wordline: high phase of an accepted cycle
  assign wordline = access && clk;

  // clock: edge k at 20 k ns
  initial begin
    #(PERIOD);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // failure count
  int failures = 0, checks = 0, edge_count = 0;
  bit applied = 1'b0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0.3f ns (edge %0d): %s", $realtime, edge_count, what);
    end
  endtask

  function automatic string outputs();
    return $sformatf("foot %b pre_hold %b ready %b", foot, pre_hold, ready);
  endfunction

  // X or Z on any output. Icarus 12 and 13 give $isunknown of a concatenation 1 with every bit
  // known; the reduction XOR is right.
  function automatic bit unknown();
    return (^{foot, pre_hold, ready}) === 1'bx;
  endfunction

  task automatic check_known(input string where);
    check(!unknown(), {"output unknown ", where, ": ", outputs()});
  endtask

  task automatic check_asleep(input string where);
    check(foot === 1'b0 && pre_hold === 1'b1 && ready === 1'b0,
          {"not asleep ", where, ": ", outputs()});
  endtask

  // reference: awake before the next edge. FOOT follows the registered sleep from a falling edge
  // on (no wordline is high then); a reset puts it asleep until the next falling edge.
  bit expect_awake = 1'b0;
  logic sleep_at_edge;
  always @(negedge clk) if (rst_n === 1'b1) expect_awake = !sleep_at_edge;

  // reset: asleep at once
  always @(negedge rst_n) begin
    applied = 1'b1;
    expect_awake = 1'b0;
    #0.001 if (!rst_n) check_asleep("at reset");
  end

  // in reset, whatever the clock and SLEEP do
  always @(clk or sleep)
    if (applied && rst_n === 1'b0) #0.001 if (!rst_n) check_asleep("in reset");

  // every output change after reset
  always @(foot or pre_hold or ready)
    if (applied) check_known("on a change");

  // rising edge: outputs before it against the reference and the access decision
  always @(posedge clk) begin
    edge_count++;
    if (applied) begin
      check_known("before the edge");
      if (rst_n === 1'b0) check_asleep("at an edge in reset");
      else begin
        check(foot === expect_awake && ready === expect_awake && pre_hold === !expect_awake,
              $sformatf("expected %s before the edge: %s", expect_awake ? "awake" : "asleep",
                        outputs()));
        // READY high: accepted if SLEEP is low; READY low: refused (CE taken high)
        check((!sleep && !sleep_q && !pre_hold) === (ready && !sleep),
              $sformatf("READY %b but an access with SLEEP %b would be %s", ready, sleep,
                        (!sleep && !sleep_q && !pre_hold) ? "accepted" : "refused"));
      end
    end
    sleep_at_edge = sleep;
  end

  // falling edge: outputs settled
  always @(negedge clk) if (applied) #0.001 check_known("after the falling edge");

  // FOOT falls only with every wordline off
  realtime wordline_off = -1.0;
  always @(negedge wordline) wordline_off = $realtime;
  always @(negedge foot)
    if (rst_n === 1'b1)
      check(wordline !== 1'b1 && wordline_off != $realtime, "FOOT fell with a wordline on");

  // an accepted access sees FOOT high and the precharge released
  always @(posedge wordline or negedge foot or posedge pre_hold)
    if (rst_n === 1'b1) #0.001 if (wordline === 1'b1)
      check(foot === 1'b1 && pre_hold === 1'b0, {"wordline high with ", outputs()});

  // one cycle: CE and WE for the next edge at the hold limit, SLEEP at the time given (not
  // before the hold limit)
  task automatic cycle(input logic c, input logic w, input logic s, input realtime at);
    #(HOLD) begin ce = c; we = w; end
    #(at - HOLD) sleep = s;
    @(posedge clk);
  endtask

  task automatic cycles(input int n, input logic c, input logic w, input logic s);
    repeat (n) cycle(c, w, s, HOLD);
  endtask

  initial begin
    // no initial value stands in for the reset
    #1 check(unknown(), {"outputs known before any reset: ", outputs()});

    // power-up: reset asserted asleep with no clock, held over edges 1 and 2 while SLEEP and CE
    // move, released in the high phase of edge 2 with SLEEP high
    #1 rst_n = 1'b0;
    cycle(1, 0, 0, 15.0);         // edge 1: SLEEP low in reset
    cycle(1, 1, 1, HOLD);         // edge 2: SLEEP high
    fork #5 rst_n = 1'b1; join_none
    cycles(2, 0, 0, 1);           // edges 3, 4 asleep

    // macro bench: wake at the setup limit, reads and writes, SLEEP rising at a read's hold limit,
    // a write with SLEEP high discarded, a two-cycle sleep, wake again at the setup limit
    cycle(1, 0, 0, PERIOD - SETUP);  // wake edge: read refused
    cycles(2, 1, 0, 0);              // reads accepted from the second edge
    cycles(2, 1, 1, 0);
    cycles(2, 1, 0, 0);
    cycles(2, 1, 1, 0);
    cycles(3, 1, 0, 0);              // the last read's edge is followed by SLEEP rising
    cycle(1, 1, 1, HOLD);            // sleep edge: write presented with SLEEP high, discarded
    cycle(0, 0, 1, HOLD);            // asleep
    cycle(1, 0, 0, PERIOD - SETUP);  // wake: read refused
    cycles(2, 1, 0, 0);

    // one register decides the edge: SLEEP changing 0.5 ns after either clock edge, and a SLEEP
    // pulse that spans a falling edge but no rising one (ignored)
    cycle(1, 0, 1, HOLD);            // sleep edge, SLEEP 0.5 ns after the rising edge
    cycle(1, 0, 1, HOLD);
    cycle(1, 0, 0, FALL);            // wake, SLEEP 0.5 ns after the falling edge
    cycle(1, 0, 0, HOLD);
    fork #(HOLD) sleep = 1'b1; #(FALL) sleep = 1'b0; join_none
    cycle(1, 1, 0, PERIOD - SETUP);  // pulse ignored: still awake
    cycle(1, 0, 1, FALL);            // sleep edge, SLEEP 0.5 ns after the falling edge
    cycle(1, 0, 0, HOLD);            // wake edge
    cycles(2, 1, 0, 0);

    // SLEEP toggling on consecutive edges, at the hold and at the setup limit
    repeat (3) begin
      cycle(1, 0, 1, HOLD);
      cycle(1, 0, 0, HOLD);
    end
    repeat (3) begin
      cycle(1, 1, 1, PERIOD - SETUP);
      cycle(1, 1, 0, PERIOD - SETUP);
    end
    cycles(2, 1, 0, 0);

    // reset asserted awake in an access's high phase, released with SLEEP low in the low phase:
    // the next edge is a wake edge and its access is refused
    fork begin #3 rst_n = 1'b0; #11 rst_n = 1'b1; end join_none
    cycles(3, 1, 0, 0);

    // reset asserted awake in the low phase, held over an edge, released in the high phase
    fork #12 rst_n = 1'b0; join_none
    cycle(1, 0, 0, HOLD);
    fork #4 rst_n = 1'b1; join_none
    cycles(3, 1, 0, 0);

    // short reset pulses awake: within a high phase, and across a falling edge
    fork begin #2 rst_n = 1'b0; #2 rst_n = 1'b1; end join_none
    cycles(2, 1, 0, 0);
    fork begin #8 rst_n = 1'b0; #4 rst_n = 1'b1; end join_none
    cycles(2, 1, 0, 0);

    // reset asserted asleep, released with SLEEP high, wake at the setup limit
    cycles(2, 1, 0, 1);
    fork #6 rst_n = 1'b0; join_none
    cycle(1, 0, 1, HOLD);
    fork #15 rst_n = 1'b1; join_none
    cycles(2, 1, 0, 1);
    cycle(1, 0, 0, PERIOD - SETUP);
    cycles(2, 1, 0, 0);

    // reset asserted asleep, SLEEP falling in reset, released with SLEEP low
    cycles(2, 1, 0, 1);
    fork #13 rst_n = 1'b0; join_none
    cycle(1, 0, 0, 16.0);
    fork #7 rst_n = 1'b1; join_none
    cycles(3, 1, 0, 0);

    // reset over three edges with SLEEP toggling and CE high, released with SLEEP high
    fork #5 rst_n = 1'b0; join_none
    cycle(1, 0, 1, HOLD);
    cycle(1, 0, 0, HOLD);
    cycle(1, 0, 1, HOLD);
    fork #6 rst_n = 1'b1; join_none
    cycles(2, 1, 0, 1);
    cycle(1, 0, 0, PERIOD - SETUP);
    cycles(3, 1, 0, 0);

    #1 $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // time-out: no figure
  initial begin
    #(LIMIT);
    $display("time-out at %0.3f ns", $realtime);
    $fatal(1, "time-out");
  end

endmodule
