// Rhivel wake sequencer
`timescale 1ns/1ps

module wake_seq (
  input  logic clk,       // always-on buffered clock
  input  logic rst_n,     // RST_N pin, asynchronous
  input  logic sleep_q,   // SLEEP register
  input  logic dslp_q,    // DSLP register
  output logic foot,      // footer gate, 1 awake
  output logic ready,     // READY pin
  output logic pre_free,  // 1 releases the precharge hold and the access register
  output logic hdr_on,    // 1 turns the header on
  output logic wl_free,   // 1 releases the wordline clamps
  output logic q_free,    // 1 releases the output clamps
  output logic hdr_full   // 1 turns the header's strong leg on
);

  // Three states: deep sleep (header off), clamped with the header on (sleep, and the cycle
  // either side of deep sleep), awake. Reset is deep sleep, with every register and output at 0,
  // which is also where d_cosim holds the outputs through the operating point.
  logic awake, powered, q_open;
  logic awake_next, powered_next, q_open_next;

  // Deep sleep turns the header off only from a clamped state, so the wordlines have been clamped
  // for a cycle; the header comes back on at the first edge without DSLP, and the clamps release
  // only at the edge after, so VDDP has had a whole cycle.
  assign powered_next = !(dslp_q && !awake);
  assign awake_next   = powered && !dslp_q && !sleep_q;
  // Q is released at a wake and clamped again in deep sleep; a plain sleep leaves it
  assign q_open_next  = powered_next && (awake_next || q_open);

  // Sample the registers on the falling edge, half a cycle after them: every wordline has then
  // been off since the falling edge before, and a wake leaves half a cycle before the next edge.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      awake   <= 1'b0;
      powered <= 1'b0;
      q_open  <= 1'b0;
    end else begin
      awake   <= awake_next;
      powered <= powered_next;
      q_open  <= q_open_next;
    end

  assign foot     = awake;
  assign ready    = awake;
  assign pre_free = awake;
  assign wl_free  = awake;
  assign hdr_on   = powered;
  assign q_free   = q_open;
  // The header's weak leg alone charges VDDP and the bitlines through the cycle after deep sleep;
  // the strong leg comes on with the wake and stays on through a plain sleep, which is when Q is
  // released.
  assign hdr_full = q_open;

endmodule
