// Wake sequencer testbench
`timescale 1ns/1ps

module wake_seq_tb;

  localparam realtime PERIOD = 20.0;
  localparam realtime HOLD   = 0.5;   // inputs change at the hold limit after an edge
  localparam realtime SETUP  = 1.0;   // or at the setup limit before the next
  localparam realtime FALL   = 10.5;  // or 0.5 ns after the falling edge
  localparam realtime LIMIT  = 10000.0;

  // pins and the control's registers
  logic clk = 1'b0, rst_n = 1'b1, sleep = 1'b1, dslp = 1'b0, ce = 1'b0, we = 1'b0;
  logic sleep_q, dslp_q, access;
  logic foot, ready, pre_free, hdr_on, wl_free, q_free, hdr_full, wordline;

  wake_seq dut (.clk, .rst_n, .sleep_q, .dslp_q, .foot, .ready, .pre_free, .hdr_on, .wl_free,
                .q_free, .hdr_full);

  // SLEEP and DSLP registers, not reset
  always_ff @(posedge clk) begin
    sleep_q <= sleep;
    dslp_q  <= dslp;
  end

  // access decision: CE, SLEEP and DSLP at this edge, SLEEP and DSLP at the edge before. The
  // access register is held reset while pre_free is low, as in the control: with a reset between
  // a falling and a rising edge the registers say awake while READY is low.
  always_ff @(posedge clk or negedge pre_free)
    if (!pre_free) access <= 1'b0;
    else           access <= ce && !sleep && !dslp && !sleep_q && !dslp_q;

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
    return $sformatf("foot %b ready %b pre_free %b hdr_on %b wl_free %b q_free %b hdr_full %b",
                     foot, ready, pre_free, hdr_on, wl_free, q_free, hdr_full);
  endfunction

  // X or Z on any output. Icarus 12 and 13 give $isunknown of a concatenation 1 with every bit
  // known; the reduction XOR is right.
  function automatic bit unknown();
    return (^{foot, ready, pre_free, hdr_on, wl_free, q_free, hdr_full}) === 1'bx;
  endfunction

  task automatic check_known(input string where);
    check(!unknown(), {"output unknown ", where, ": ", outputs()});
  endtask

  task automatic check_deep(input string where);
    check({foot, ready, pre_free, hdr_on, wl_free, q_free, hdr_full} === 7'b0,
          {"not in deep sleep ", where, ": ", outputs()});
  endtask

  // reference: three states (deep sleep, clamped, awake) moved at each falling edge with RST_N
  // high, and Q released (set at a wake, cleared in deep sleep), which both the output clamps and
  // the header's strong leg follow
  typedef enum logic [1:0] {DEEP, CLAMPED, AWAKE} state_t;
  state_t ref_state = DEEP, ref_from = DEEP, ref_next;
  bit ref_q = 1'b0;
  int ref_held = 0;  // falling edges in the state without a change
  logic sleep_at_edge, dslp_at_edge;

  function automatic string state_name(input state_t s);
    case (s)
      DEEP:    return "deep sleep";
      CLAMPED: return "clamped";
      default: return "awake";
    endcase
  endfunction

  function automatic bit as_reference();
    bit up = ref_state == AWAKE;
    return foot === up && ready === up && pre_free === up && wl_free === up
           && hdr_on === (ref_state != DEEP) && q_free === ref_q && hdr_full === ref_q;
  endfunction

  task automatic check_reference(input string where);
    check(as_reference(), $sformatf("expected %s with q_free and hdr_full %b %s: %s",
                                    state_name(ref_state), ref_q, where, outputs()));
  endtask

  // coverage: mode changes and resets the stimulus must reach
  localparam int AWAKE_SLEEP = 0, AWAKE_DSLP = 1, TO_DEEP = 2, DEEP_OUT = 3, WAKE = 4,
                 DEEP_WAKE = 5, RST_DEEP = 6, RST_SLEEP = 7, RST_AWAKE = 8, RST_DEEP_WAKE = 9,
                 RST_WEAK = 10, HDR_SHORT = 11, FULL_DEEP = 12, BINS = 13;
  int seen [BINS];

  function automatic string bin_name(input int b);
    case (b)
      AWAKE_SLEEP:   return "awake to sleep";
      AWAKE_DSLP:    return "awake to clamped by DSLP";
      TO_DEEP:       return "clamped to deep sleep";
      DEEP_OUT:      return "deep sleep to clamped";
      WAKE:          return "wake from sleep";
      DEEP_WAKE:     return "wake from the header on after deep sleep";
      RST_DEEP:      return "reset in deep sleep";
      RST_SLEEP:     return "reset in sleep";
      RST_AWAKE:     return "reset awake";
      RST_DEEP_WAKE: return "reset with the header on after deep sleep";
      RST_WEAK:      return "reset with the weak leg on, the strong leg not yet";
      HDR_SHORT:     return "header on for one cycle only";
      default:       return "clamped to deep sleep with both legs on";
    endcase
  endfunction

  always @(negedge clk) if (rst_n === 1'b1) begin
    ref_next = ref_state;
    case (ref_state)
      DEEP:    if (!dslp_at_edge) ref_next = CLAMPED;
      CLAMPED: if (dslp_at_edge) ref_next = DEEP;
               else if (!sleep_at_edge) ref_next = AWAKE;
      default: if (dslp_at_edge || sleep_at_edge) ref_next = CLAMPED;
    endcase
    if (ref_next != ref_state) begin
      case ({ref_state, ref_next})
        {AWAKE, CLAMPED}: seen[dslp_at_edge ? AWAKE_DSLP : AWAKE_SLEEP]++;
        {CLAMPED, DEEP}:  seen[ref_from == DEEP && ref_held == 0 ? HDR_SHORT : TO_DEEP]++;
        {DEEP, CLAMPED}:  seen[DEEP_OUT]++;
        default:          seen[ref_from == DEEP ? DEEP_WAKE : WAKE]++;
      endcase
      if (ref_next == DEEP && ref_q) seen[FULL_DEEP]++;
      ref_from  = ref_state;
      ref_state = ref_next;
      ref_held  = 0;
    end else ref_held++;
    if (ref_state == AWAKE) ref_q = 1'b1;
    if (ref_state == DEEP)  ref_q = 1'b0;
  end

  // edge times: the last two falling edges, RST_N's last fall
  realtime fall_last = -1.0, fall_prev = -1.0, rst_fall = -1.0;
  always @(negedge clk) begin
    fall_prev = fall_last;
    fall_last = $realtime;
  end

  // reset: deep sleep at once
  always @(negedge rst_n) begin
    applied = 1'b1;
    rst_fall = $realtime;
    case (ref_state)
      DEEP:    seen[RST_DEEP]++;
      AWAKE:   seen[RST_AWAKE]++;
      default: seen[ref_from == DEEP ? RST_DEEP_WAKE : RST_SLEEP]++;
    endcase
    if (ref_state != DEEP && !ref_q) seen[RST_WEAK]++;
    ref_state = DEEP;
    ref_from  = DEEP;
    ref_q     = 1'b0;
    ref_held  = 0;
    #0.001 if (!rst_n) check_deep("at reset");
  end

  // released: nothing moves until a falling edge
  always @(posedge rst_n) if (applied) #0.001 check_deep("at release");

  // in reset, whatever the clock, SLEEP and DSLP do
  always @(clk or sleep or dslp)
    if (applied && rst_n === 1'b0) #0.001 if (!rst_n) check_deep("in reset");

  // every output change after reset, the strong leg's included: known, and at a falling edge
  // with RST_N high or at once when RST_N falls
  always @(foot or ready or pre_free or hdr_on or wl_free or q_free or hdr_full)
    if (applied) begin
      check(!unknown(), {"output unknown on a change: ", outputs()});
      check((rst_n === 1'b1 && $realtime == fall_last) || (rst_n === 1'b0 && $realtime == rst_fall),
            {"output moved off a falling edge and off a reset: ", outputs()});
    end

  // rising edge: outputs before it against the reference and the access decision
  bit accepted;
  always @(posedge clk) begin
    edge_count++;
    if (applied) begin
      check_known("before the edge");
      check_reference("before the edge");
      // READY high: accepted if SLEEP and DSLP are low; READY low: refused (CE taken high)
      accepted = !sleep && !dslp && !sleep_q && !dslp_q && pre_free === 1'b1;
      check(accepted === (ready && !sleep && !dslp),
            $sformatf("READY %b but an access with SLEEP %b DSLP %b would be %s", ready, sleep,
                      dslp, accepted ? "accepted" : "refused"));
    end
    sleep_at_edge = sleep;
    dslp_at_edge  = dslp;
  end

  // rising edge: nothing moved, against the reference
  always @(posedge clk) if (applied) #0.001 begin
    check_known("after the rising edge");
    check_reference("after the rising edge");
  end

  // falling edge: outputs settled, against the reference
  always @(negedge clk) if (applied) #0.001 begin
    check_known("after the falling edge");
    check_reference("after the falling edge");
  end

  // FOOT falls only with every wordline off
  realtime wordline_off = -1.0;
  always @(negedge wordline) wordline_off = $realtime;
  always @(negedge foot)
    if (rst_n === 1'b1)
      check(wordline !== 1'b1 && wordline_off != $realtime, "FOOT fell with a wordline on");

  // an accepted access sees FOOT high, the clamps released, both header legs on
  always @(posedge wordline or negedge foot or negedge pre_free or negedge hdr_on
           or negedge wl_free or negedge q_free or negedge hdr_full)
    if (rst_n === 1'b1) #0.001 if (wordline === 1'b1)
      check({foot, pre_free, hdr_on, hdr_full, wl_free, q_free} === 6'b111111,
            {"wordline high with ", outputs()});

  // output edge times
  realtime wl_high = -1.0, wl_rise = -1.0, foot_rise = -1.0, hdr_rise = -1.0, hdr_fall = -1.0;
  always @(negedge wl_free) wl_high = $realtime;
  always @(posedge wl_free) wl_rise = $realtime;
  always @(posedge foot) foot_rise = $realtime;
  always @(posedge hdr_on) hdr_rise = $realtime;
  always @(negedge hdr_on) hdr_fall = $realtime;

  // header off only with the wordline clamps on since the falling edge before
  realtime hdr_fall_at, wl_rise_at, q_rise_at;
  logic wl_rise_rst, q_rise_rst;
  always @(negedge hdr_on)
    if (applied && rst_n === 1'b1) begin
      hdr_fall_at = $realtime;
      #0.001 check(hdr_fall_at == fall_last && wl_free === 1'b0 && wl_high <= fall_prev,
                   $sformatf("header off at %0.3f ns, wordline clamps on since %0.3f ns",
                             hdr_fall_at, wl_high));
    end

  // wl_free rises only at a falling edge with RST_N high, the header on since the falling edge
  // before and its strong leg on; no reset raises it
  always @(posedge wl_free)
    if (applied) begin
      wl_rise_at = $realtime;
      wl_rise_rst = rst_n;
      #0.001 check(wl_rise_rst === 1'b1 && wl_rise_at == fall_last && hdr_on === 1'b1
                   && hdr_rise <= fall_prev && hdr_full === 1'b1,
                   $sformatf("wl_free rose at %0.3f ns, RST_N %b, header on since %0.3f ns: %s",
                             wl_rise_at, wl_rise_rst, hdr_rise, outputs()));
    end

  // hdr_full rises only at a wake, at a falling edge with RST_N high, with wl_free and FOOT and
  // the header on since the falling edge before (a whole cycle at least); no reset raises it
  realtime full_rise_at = -1.0, full_fall_at;
  logic full_rise_rst;
  always @(posedge hdr_full)
    if (applied) begin
      full_rise_at = $realtime;
      full_rise_rst = rst_n;
      #0.001 check(full_rise_rst === 1'b1 && full_rise_at == fall_last && wl_rise == full_rise_at
                   && foot_rise == full_rise_at && hdr_on === 1'b1 && hdr_rise <= fall_prev,
                   $sformatf("hdr_full rose at %0.3f ns, RST_N %b, header on since %0.3f ns: %s",
                             full_rise_at, full_rise_rst, hdr_rise, outputs()));
    end

  // with RST_N high, hdr_full falls only with the header, into deep sleep
  always @(negedge hdr_full)
    if (applied && rst_n === 1'b1) begin
      full_fall_at = $realtime;
      #0.001 check(hdr_on === 1'b0 && hdr_fall == full_fall_at,
                   $sformatf("hdr_full fell at %0.3f ns, header off at %0.3f ns: %s",
                             full_fall_at, hdr_fall, outputs()));
    end

  // an accepted access's edge finds both legs on since the falling edge before
  realtime wl_on_at;
  always @(posedge wordline)
    if (rst_n === 1'b1) begin
      wl_on_at = $realtime;
      #0.001 check(hdr_on === 1'b1 && hdr_full === 1'b1 && hdr_rise <= fall_last
                   && full_rise_at <= fall_last,
                   $sformatf("wordline high at %0.3f ns, legs on since %0.3f and %0.3f ns: %s",
                             wl_on_at, hdr_rise, full_rise_at, outputs()));
    end

  // strong leg never on without the weak leg
  always @(hdr_on or hdr_full)
    if (applied) #0.001 check(hdr_full !== 1'b1 || hdr_on === 1'b1,
                              {"strong leg on without the weak leg: ", outputs()});

  // strong leg off throughout deep sleep and the clamped cycles after it, on throughout a sleep
  // entered from awake
  always @(clk or sleep or dslp or rst_n or hdr_full)
    if (applied) #0.001 begin
      if (ref_state == DEEP)
        check(hdr_full === 1'b0, {"strong leg on in deep sleep: ", outputs()});
      else if (ref_state == CLAMPED && ref_from == DEEP)
        check(hdr_full === 1'b0, {"strong leg on in the clamped cycles after deep sleep: ",
                                  outputs()});
      else if (ref_state == CLAMPED)
        check(hdr_full === 1'b1, {"strong leg off, clamped from awake: ", outputs()});
    end

  // q_free rises only at a wake, at a falling edge with RST_N high; no reset raises it
  always @(posedge q_free)
    if (applied) begin
      q_rise_at = $realtime;
      q_rise_rst = rst_n;
      #0.001 check(q_rise_rst === 1'b1 && q_rise_at == fall_last && wl_free === 1'b1,
                   $sformatf("q_free rose at %0.3f ns, RST_N %b: %s", q_rise_at, q_rise_rst,
                             outputs()));
    end

  // q_free 0 throughout deep sleep
  always @(hdr_on or q_free)
    if (applied) #0.001 check(hdr_on !== 1'b0 || q_free === 1'b0, {"Q released in deep sleep: ",
                                                                  outputs()});

  // one cycle: CE and WE for the next edge at the hold limit, SLEEP and DSLP at the time given
  // (not before the hold limit)
  task automatic cycle(input logic c, input logic w, input logic s, input logic d,
                       input realtime at);
    #(HOLD) begin ce = c; we = w; end
    #(at - HOLD) begin sleep = s; dslp = d; end
    @(posedge clk);
  endtask

  task automatic cycles(input int n, input logic c, input logic w, input logic s, input logic d);
    repeat (n) cycle(c, w, s, d, HOLD);
  endtask

  initial begin
    // no initial value stands in for the reset
    #1 check(unknown(), {"outputs known before any reset: ", outputs()});

    // power-up: reset asserted with no clock, held over edges 1 and 2 while SLEEP, DSLP and CE
    // move, released in the high phase of edge 2 with SLEEP high and DSLP low
    #1 rst_n = 1'b0;
    cycle(1, 0, 0, 1, 15.0);      // edge 1: SLEEP low, DSLP high in reset
    cycle(1, 1, 1, 0, HOLD);      // edge 2: SLEEP high, DSLP low
    fork #5 rst_n = 1'b1; join_none
    cycles(2, 0, 0, 1, 0);        // header on at the falling edge of 2; asleep

    // macro bench: wake at the setup limit, reads and writes, SLEEP rising at a read's hold limit,
    // a write with SLEEP high discarded, a two-cycle sleep, wake again at the setup limit
    cycle(1, 0, 0, 0, PERIOD - SETUP);  // wake edge: read refused
    cycles(2, 1, 0, 0, 0);              // reads accepted from the second edge
    cycles(2, 1, 1, 0, 0);
    cycles(2, 1, 0, 0, 0);
    cycles(2, 1, 1, 0, 0);
    cycles(3, 1, 0, 0, 0);              // the last read's edge is followed by SLEEP rising
    cycle(1, 1, 1, 0, HOLD);            // sleep edge: write presented with SLEEP high, discarded
    cycle(0, 0, 1, 0, HOLD);            // asleep
    cycle(1, 0, 0, 0, PERIOD - SETUP);  // wake: read refused
    cycles(2, 1, 0, 0, 0);

    // one register decides the edge: SLEEP changing 0.5 ns after either clock edge, and a SLEEP
    // pulse that spans a falling edge but no rising one (ignored)
    cycle(1, 0, 1, 0, HOLD);            // sleep edge, SLEEP 0.5 ns after the rising edge
    cycle(1, 0, 1, 0, HOLD);
    cycle(1, 0, 0, 0, FALL);            // wake, SLEEP 0.5 ns after the falling edge
    cycle(1, 0, 0, 0, HOLD);
    fork #(HOLD) sleep = 1'b1; #(FALL) sleep = 1'b0; join_none
    cycle(1, 1, 0, 0, PERIOD - SETUP);  // pulse ignored: still awake
    cycle(1, 0, 1, 0, FALL);            // sleep edge, SLEEP 0.5 ns after the falling edge
    cycle(1, 0, 0, 0, HOLD);            // wake edge
    cycles(2, 1, 0, 0, 0);

    // SLEEP toggling on consecutive edges, at the hold and at the setup limit
    repeat (3) begin
      cycle(1, 0, 1, 0, HOLD);
      cycle(1, 0, 0, 0, HOLD);
    end
    repeat (3) begin
      cycle(1, 1, 1, 0, PERIOD - SETUP);
      cycle(1, 1, 0, 0, PERIOD - SETUP);
    end
    cycles(2, 1, 0, 0, 0);

    // reset asserted awake in an access's high phase, released with SLEEP low in the low phase:
    // header on at the next falling edge, awake at the one after
    fork begin #3 rst_n = 1'b0; #11 rst_n = 1'b1; end join_none
    cycles(4, 1, 0, 0, 0);

    // reset asserted awake in the low phase, held over an edge, released in the high phase
    fork #12 rst_n = 1'b0; join_none
    cycle(1, 0, 0, 0, HOLD);
    fork #4 rst_n = 1'b1; join_none
    cycles(3, 1, 0, 0, 0);

    // short reset pulses awake: within a high phase, and across a falling edge
    fork begin #2 rst_n = 1'b0; #2 rst_n = 1'b1; end join_none
    cycles(3, 1, 0, 0, 0);
    fork begin #8 rst_n = 1'b0; #4 rst_n = 1'b1; end join_none
    cycles(3, 1, 0, 0, 0);

    // reset asserted asleep, released with SLEEP high, wake at the setup limit
    cycles(2, 1, 0, 1, 0);
    fork #6 rst_n = 1'b0; join_none
    cycle(1, 0, 1, 0, HOLD);
    fork #15 rst_n = 1'b1; join_none
    cycles(2, 1, 0, 1, 0);
    cycle(1, 0, 0, 0, PERIOD - SETUP);
    cycles(2, 1, 0, 0, 0);

    // reset asserted asleep, SLEEP falling in reset, released with SLEEP low
    cycles(2, 1, 0, 1, 0);
    fork #13 rst_n = 1'b0; join_none
    cycle(1, 0, 0, 0, 16.0);
    fork #7 rst_n = 1'b1; join_none
    cycles(4, 1, 0, 0, 0);

    // reset over three edges with SLEEP toggling and CE high, released with SLEEP high
    fork #5 rst_n = 1'b0; join_none
    cycle(1, 0, 1, 0, HOLD);
    cycle(1, 0, 0, 0, HOLD);
    cycle(1, 0, 1, 0, HOLD);
    fork #6 rst_n = 1'b1; join_none
    cycles(2, 1, 0, 1, 0);
    cycle(1, 0, 0, 0, PERIOD - SETUP);
    cycles(3, 1, 0, 0, 0);

    // deep sleep entered at an accepted read's hold limit: clamps on at the falling edge of the
    // DSLP edge, header off at the next; accesses with DSLP high refused
    cycle(1, 1, 0, 1, HOLD);            // DSLP edge: write refused
    cycle(1, 0, 0, 1, HOLD);            // header off at the falling edge
    cycles(3, 1, 1, 0, 1);
    // deep wake at the setup limit: header on at the falling edge of the wake edge, clamps
    // released at the next, first access accepted at the edge after
    cycle(1, 0, 0, 0, PERIOD - SETUP);  // wake edge: read refused
    cycle(1, 0, 0, 0, HOLD);            // refused: precharge still held
    cycles(3, 1, 0, 0, 0);

    // sleep, deep sleep with SLEEP high, back to sleep with DSLP falling 0.5 ns after a falling
    // edge (header on, Q still clamped), then a wake at the setup limit
    cycle(1, 0, 1, 0, HOLD);            // sleep edge
    cycle(0, 0, 1, 0, HOLD);
    cycle(1, 0, 1, 1, HOLD);            // DSLP edge: header off at its falling edge
    cycles(2, 1, 0, 1, 1);
    cycle(1, 0, 1, 0, FALL);            // header on, asleep
    cycles(3, 1, 0, 1, 0);
    cycle(1, 0, 0, 0, PERIOD - SETUP);  // wake edge: Q released at its falling edge
    cycles(2, 1, 0, 0, 0);

    // one-cycle DSLP pulses: awake (clamped one cycle, header on), asleep (header off one
    // cycle), and DSLP low for one cycle in deep sleep (header on one cycle, clamps held)
    cycle(1, 0, 0, 1, HOLD);            // DSLP edge: read refused
    cycle(1, 0, 0, 0, HOLD);            // refused: DSLP high at the edge before
    cycles(3, 1, 0, 0, 0);
    cycle(1, 0, 1, 0, HOLD);            // sleep edge
    cycle(1, 0, 1, 1, HOLD);            // header off
    cycle(1, 0, 1, 0, HOLD);            // header on
    cycles(2, 1, 0, 1, 0);
    cycle(1, 0, 1, 1, HOLD);            // header off
    cycle(1, 0, 1, 1, HOLD);
    cycle(1, 0, 0, 0, HOLD);            // DSLP and SLEEP falling together: header on
    cycle(1, 0, 0, 1, HOLD);            // DSLP again: header off, clamps never released
    cycles(2, 1, 0, 0, 1);

    // DSLP pulses that span a falling edge but no rising one (ignored): low in deep sleep,
    // high awake
    fork #(HOLD) dslp = 1'b0; #(FALL) dslp = 1'b1; join_none
    cycle(1, 0, 0, 1, PERIOD - SETUP);  // still in deep sleep
    cycle(1, 0, 0, 0, HOLD);            // deep wake
    cycle(1, 0, 0, 0, HOLD);
    cycles(2, 1, 0, 0, 0);
    fork #(HOLD) dslp = 1'b1; #(FALL) dslp = 1'b0; join_none
    cycle(1, 1, 0, 0, PERIOD - SETUP);  // still awake: write accepted
    cycles(2, 1, 0, 0, 0);

    // DSLP alone 0.5 ns after the falling edge: rising awake, falling in deep sleep
    cycle(1, 0, 0, 1, FALL);            // DSLP edge
    cycles(2, 1, 0, 0, 1);              // header off
    cycle(1, 0, 0, 0, FALL);            // deep wake edge
    cycle(1, 0, 0, 0, HOLD);
    cycles(2, 1, 0, 0, 0);

    // DSLP and SLEEP together: rising at the hold limit, falling 0.5 ns after the falling edge,
    // rising 0.5 ns after the falling edge, falling at the hold limit, both at the setup limit
    cycle(1, 0, 1, 1, HOLD);
    cycles(2, 1, 0, 1, 1);
    cycle(1, 0, 0, 0, FALL);            // deep wake edge
    cycle(1, 0, 0, 0, HOLD);
    cycles(2, 1, 0, 0, 0);
    cycle(1, 0, 1, 1, FALL);
    cycles(2, 1, 0, 1, 1);
    cycle(1, 0, 0, 0, HOLD);            // deep wake edge
    cycle(1, 0, 0, 0, HOLD);
    cycles(2, 1, 0, 0, 0);
    cycle(1, 0, 1, 1, PERIOD - SETUP);
    cycles(2, 1, 0, 1, 1);
    cycle(1, 0, 0, 0, PERIOD - SETUP);  // deep wake edge
    cycle(1, 0, 0, 0, PERIOD - SETUP);
    cycles(2, 1, 0, 0, 0);

    // DSLP and SLEEP crossing: asleep, SLEEP falling as DSLP rises (sleep to deep sleep, 0.5 ns
    // after the falling edge), DSLP falling as SLEEP rises (deep sleep to sleep, at the hold
    // limit), then a wake at the hold limit
    cycle(1, 0, 1, 0, HOLD);            // sleep edge
    cycle(1, 0, 1, 0, HOLD);
    cycle(1, 0, 0, 1, FALL);            // header off
    cycles(2, 1, 0, 0, 1);
    cycle(1, 0, 1, 0, HOLD);            // header on, asleep
    cycles(2, 1, 0, 1, 0);
    cycle(1, 0, 0, 0, HOLD);            // wake edge
    cycles(2, 1, 0, 0, 0);

    // DSLP toggling on consecutive edges, awake (clamps toggle, header stays on) and asleep
    // (header toggles), at the hold and at the setup limit
    repeat (3) begin
      cycle(1, 0, 0, 1, HOLD);
      cycle(1, 0, 0, 0, HOLD);
    end
    cycle(1, 0, 1, 0, HOLD);
    repeat (3) begin
      cycle(1, 1, 1, 1, PERIOD - SETUP);
      cycle(1, 1, 1, 0, PERIOD - SETUP);
    end
    cycle(1, 0, 0, 0, HOLD);            // wake edge
    cycles(2, 1, 0, 0, 0);

    // reset asserted in deep sleep, held over an edge, released in the low phase with DSLP high:
    // still in deep sleep; deep wake at the setup limit
    cycle(1, 0, 0, 1, HOLD);
    cycles(2, 1, 0, 0, 1);
    fork #6 rst_n = 1'b0; join_none
    cycle(1, 0, 0, 1, HOLD);
    fork #15 rst_n = 1'b1; join_none
    cycles(2, 1, 0, 0, 1);
    cycle(1, 0, 0, 0, PERIOD - SETUP);
    cycle(1, 0, 0, 0, HOLD);
    cycles(2, 1, 0, 0, 0);

    // reset asserted in deep sleep, DSLP falling in reset, released with DSLP low in the high
    // phase: header on at that falling edge, awake at the next
    cycle(1, 0, 0, 1, HOLD);
    cycles(2, 1, 0, 0, 1);
    fork #13 rst_n = 1'b0; join_none
    cycle(1, 0, 0, 0, 16.0);
    fork #7 rst_n = 1'b1; join_none
    cycles(4, 1, 0, 0, 0);

    // reset during deep wakes, between the header turning on and the clamps releasing: asserted
    // and released before the falling edge that would release them (header on again at it,
    // clamps one falling edge later); asserted there and held across it; asserted with DSLP high
    // at the next edge
    cycle(1, 0, 0, 1, HOLD);
    cycles(2, 1, 0, 0, 1);
    cycle(1, 0, 0, 0, PERIOD - SETUP);  // deep wake edge: header on at its falling edge
    fork begin #13 rst_n = 1'b0; #4 rst_n = 1'b1; end join_none
    cycle(1, 0, 0, 0, HOLD);            // released: header on again, clamps still on
    cycle(1, 0, 0, 0, HOLD);
    cycles(2, 1, 0, 0, 0);
    cycle(1, 0, 0, 1, HOLD);
    cycles(2, 1, 0, 0, 1);
    cycle(1, 0, 0, 0, FALL);            // deep wake edge
    fork #14 rst_n = 1'b0; join_none
    cycle(1, 0, 0, 0, HOLD);            // reset over the falling edge of the release
    fork #15 rst_n = 1'b1; join_none
    cycles(4, 1, 0, 0, 0);
    cycle(1, 0, 0, 1, HOLD);
    cycles(2, 1, 0, 0, 1);
    cycle(1, 0, 0, 0, HOLD);            // deep wake edge
    fork #12 rst_n = 1'b0; join_none
    cycle(1, 0, 0, 1, HOLD);            // DSLP again in reset
    fork #2 rst_n = 1'b1; join_none
    cycles(2, 1, 0, 0, 1);              // still in deep sleep
    cycle(1, 0, 0, 0, HOLD);            // deep wake edge
    cycle(1, 0, 0, 0, HOLD);
    cycles(2, 1, 0, 0, 0);

    // reset in the clamped cycle of a deep entry, released before the header would turn off
    cycle(1, 0, 0, 1, HOLD);            // DSLP edge
    fork begin #12 rst_n = 1'b0; #4 rst_n = 1'b1; end join_none
    cycles(2, 1, 0, 0, 1);
    cycle(1, 0, 0, 0, HOLD);            // deep wake edge
    cycle(1, 0, 0, 0, HOLD);
    cycles(2, 1, 0, 0, 0);

    // short reset pulses in deep sleep and in sleep entered from it
    cycle(1, 0, 0, 1, HOLD);
    cycles(2, 1, 0, 0, 1);
    fork begin #2 rst_n = 1'b0; #2 rst_n = 1'b1; end join_none
    cycles(2, 1, 0, 0, 1);
    cycle(1, 0, 1, 0, HOLD);            // header on, asleep
    cycle(1, 0, 1, 0, HOLD);
    fork begin #8 rst_n = 1'b0; #4 rst_n = 1'b1; end join_none
    cycles(3, 1, 0, 1, 0);
    cycle(1, 0, 0, 0, PERIOD - SETUP);  // wake edge
    cycles(3, 1, 0, 0, 0);

    // every mode change and reset reached
    for (int b = 0; b < BINS; b++)
      check(seen[b] > 0, {"never reached: ", bin_name(b)});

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
