// Rhivel wake sequencer
`timescale 1ns/1ps

module wake_seq (
  input  logic clk,       // control's buffered clock
  input  logic rst_n,     // RST_N pin, asynchronous
  input  logic sleep_q,   // control's sleep register
  output logic foot,      // footer gate, 1 awake
  output logic pre_hold,  // 1 holds the precharge on
  output logic ready      // READY pin
);

  logic awake;

  // Sample the sleep register on the falling edge, half a cycle after it. At a sleep edge every
  // wordline has then been off since the falling edge before, so FOOT falls with the array idle;
  // at the wake edge FOOT rises half a cycle ahead of the first accepted access.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) awake <= 1'b0;
    else        awake <= !sleep_q;

  // READY and the precharge hold follow FOOT: low READY half a cycle after the sleep edge still
  // comes before the next edge, which the control refuses anyway, and the bitlines stay
  // precharged through sleep, so they are settled when FOOT rises.
  assign foot     = awake;
  assign ready    = awake;
  assign pre_hold = !awake;

endmodule
