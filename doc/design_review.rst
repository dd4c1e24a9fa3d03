Rhivel: cases from the second review of the plan
================================================

The cases of the second review (issue 4) that held for the plan, in the project's words. The first
review's findings R1 to R11 and their tests are in docs/review.md.

Case 1: READY promised an access that SLEEP then discarded
----------------------------------------------------------

The plan defined READY as "the access presented at the next edge will be accepted", and READY is
made from the registered SLEEP, so it can only fall after the edge at which SLEEP is first sampled
high. A master that saw READY high and presented a write at the same edge at which SLEEP rose had
its write discarded with no sign of the loss.

Fix: READY is defined as "an access presented at the next edge is accepted if SLEEP is low at that
edge" (README.md, Pins); an access presented together with SLEEP high is discarded and must be
repeated after wake (the datasheet states it when it is written).

Test: the macro bench presents a write of the inverted word to row 15 at edge 13, the first edge
with SLEEP high, and reads row 15 after wake; ``macro.discard_errors`` counts the bits of that read
that differ from the word stored before the sleep, under the project's row ``sleep_discard``
(max 0 bits, every corner). The control bench (benches/ctrl.sp) checks the same rejection at
gate level.
