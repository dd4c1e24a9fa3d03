# Rhivel: the project's review table

Each finding of the design review of the plan (design-review.md, R1 to R11) with the test or run
that covers it and its result; the second review's case is in doc/design_review.rst. "Run" names
the command; the sign-off run is `make test` (`signoff run signoff/rhivel.toml`), whose figures are
in README.md, Results. A result marked open is in signoff/pending.

| finding | test or run | result |
|---|---|---|
| R1 sleep entry under an accepted access | benches/macro.sp edges 12 to 17: a read of row 14 with SLEEP rising at its hold limit (0.5 ns after the edge), two sleeping edges, wake, rows 15 and 14 read back; rows `pattern`, `macro_tt`. Control alone: benches/ctrl.sp (`ctrl_errors`, all five corners) | sign-off run (README, Results): pattern_errors = 0 at all five corners; ctrl_errors = 0 at all five corners (docs/notes.md) |
| R2 butterflies moved VSL | benches/snm.sp: VSL solved by operating points, the butterflies on a separate cell whose VSL pin is a source; benches/snm_post.py refuses a run whose array VSL moved more than 5 mV during any sweep and prints `vsl_moved_mv` | sign-off run, 250 samples (row snm_vsl_still, at most 5 mV): largest move 0.016 mV (ss_cold) |
| R3 reads that leave Q unchanged | rhivel/measure.py `read_delays` refuses a bit that does not cross towards its new value; tests/test_measure.py `test_read_that_does_not_flip_is_refused`; Q starts at the complement of row 15's word; every timed read flips all 16 outputs (rhivel/sequence.py) | test passes; the planted `swapped_edge` fault is caught (sign-off run: faults 3 of 3) |
| R4 decoder polarity and address race | benches/rowdec.sp: address changing as WLEN rises, no other wordline above 10%; macro.sp writes rows 15 and 14 back to back (edges 4-5 and 8-9) | at most 0.21% of VDD at all five corners; the case with the address 0.3 ns after WLEN fails (about 103%) and stays listed (`rowdec_late_address`): the control block keeps the address 0.24 ns (ff_hot) or more ahead of WLEN |
| R5 isolation open during writes | benches/senseamp.sp write-isolation case (`sa_errors`); macro.sp checks that Q holds through every write and every edge with no access (row `q_hold`) | sa_errors = 0 at all five corners; q_hold_errors = 0 at all five corners (sign-off run) |
| R6 an .ic pattern faked the sleeping point | benches/leak.sp sets the pattern by .nodeset, gives i_off its own operating point, and benches/leak_post.py refuses FOOT not as intended, VSL outside its window or not steady; planted fault tests/faults/ic_pattern.patch (.ic on every node) with fails = "spec:leak_state" (the bench prints `state_errors` and no standby figure for a state that is not the sleeping array) | with the fault, leak_post refuses: "VSL not steady (on): C dV/dt = 9.3e-08 A against 1.7e-09 A" at ff_hot; sign-off run: faults 3 of 3 caught |
| R7 one VSL window for all corners | `signoff sim signoff/rhivel.toml sbgen --corner C`, all five corners | VSL 182 mV (ss_cold) to 348 mV (ff_hot); the windows of rhivel/measure.py hold (docs/notes.md); the hold-against-VSL sweeps for the upper bounds are the next issue's |
| R8 ratio budget without the residue | `signoff sim signoff/rhivel.toml cell_leak --corner ff_hot`: the four terms, bias off and at 0.3, 0.4, 0.5 V | k_pd 3.6 to 8.2, k_ax over 5000, k_pl 1.0, k_g 4.6 to 15; PMOS load 6.6% of the bias-off current (budget 5%: open for the next issue) |
| R9 CI budget | docs/notes.md, CI budget: each bench's CPU time and the whole run | measured (docs/notes.md) |
| R10 footer off-current and wiring | sbgen bench: footer off-current, whole-row drop, wake; ctrl bench: FOOT driver | wake 0.10 to 0.13 ns; FOOT to 90% in 0.72 ns at ss_cold (80 fF); footer share 24% at ff_hot and 27% at fs_hot (budget 20%) and drop 35 mV at ff_hot (plan 20 mV): open, listed (`footer_budget`) |
| R11 SAE timed for the wrong corner | macro.sp prints `split_mv`, the smallest bitline split at SAE over every read and column | sign-off run: smallest split 996 mV (sf_hot) to 1219 mV (ff_hot): the wordline stays on until the clock falls and the short bitlines split fast, so SAE could fire earlier (next issue) |

Found while signing off: the locked read_snm row has samples and no corners, and signoff judges such
a row at the typical corner only (`signoff help spec`: samples run "at the typical corner or its
corners"), while the specification binds read SNM at the worst corner. The project's rows
read_snm_ss_cold, _ff_hot, _sf_hot and _fs_hot judge the same statistic on the same samples at the
other corners; the worst is 96.1 mV at ff_hot (limit 80 mV, plan 110 mV).
