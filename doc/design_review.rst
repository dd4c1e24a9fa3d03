Rhivel design review
====================

The plan was reviewed before any circuit existed, the plan's revision after the first cut was
reviewed again, and the first cut itself was read against the specification. Each row below is a
failing case that held, its severity, the fix (or the reason for none) and the test or run that
covers it. The sign-off run is ``make test`` (``signoff run`` on every configuration in signoff/),
whose figures are in README.md, Results. A row marked open stands in signoff/pending.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A read accepted at edge N with SLEEP rising 0.5 ns later: FOOT = not SLEEP opens the footer
       under the wordline, and the row reads on a rail lifted towards 0.5 V.
     - high
     - CE and SLEEP registered together; an access needs SLEEP low at its edge and the edge
       before; FOOT and READY come from the registered SLEEP and FOOT falls only while every
       wordline is off.
     - benches/macro.sp edges 12 to 17 (read of row 14 with SLEEP rising at its hold limit, sleep,
       wake, rows 15 and 14 read back), row ``pattern`` at every corner; benches/ctrl.sp
       ``ctrl_errors`` at five corners.
   * - R2
     - Forcing a node of a cell inside the sleeping array drives micro-amps into a VSL that the
       clamp holds at nano-amps, so the cell's rail collapses during its own butterfly.
     - high
     - VSL solved on the whole core by operating points; the butterflies are swept on a separate
       cell whose VSL pin is a source at that value, in a deck of its own.
     - benches/snm_run.py prints ``vsl_moved_mv``, the largest difference between the cell's rail
       and the solved VSL over every sweep; row ``snm_vsl_still`` (at most 5 mV, 250 samples).
   * - R3
     - A read that leaves Q unchanged scores zero errors and no access time; the wake read could
       return what the operating point left on Q.
     - high
     - Q starts at the complement of row 15's word and every timed read flips all 16 outputs;
       a bit that does not cross has no delay and refuses the run.
     - tests/test_measure.py ``test_read_that_does_not_flip_is_refused``; fault ``swapped_edge``.
   * - R4
     - NAND2 predecode lines are active low, and WLEN at the row gates while the address still
       settles pulses the previous row.
     - high
     - NAND2 plus inverter predecode (active-high lines); WLEN rises after clock-to-Q and
       predecode have settled.
     - benches/rowdec.sp (address changing as WLEN rises: other wordlines at most 0.21% of VDD);
       macro.sp writes rows 15 and 14 back to back. The case with the address 0.3 ns after WLEN
       fails and is listed (``rowdec_late_address``); the control keeps the address at least
       0.24 ns ahead (ctrl bench).
   * - R5
     - With SAE alone, the PMOS isolation passes a written bitline into the latch, and Q changes
       on writes.
     - high
     - Bitline select BLSEL_N, low only while a read evaluates; latch nodes precharged while SAE
       is low; SAE on reads only.
     - benches/senseamp.sp write-isolation case; macro.sp row ``q_hold`` at every corner.
   * - R6
     - ``.ic`` on every storage node holds the 0-nodes at 0 V during the solution, so VSL stays
       near 0 V, i_on is near zero and the ratio passes falsely.
     - high
     - The pattern is set by ``.nodeset`` (or ``.ic`` on 1-nodes only); the bench checks FOOT and
       VSL's steadiness (C dVSL/dt below 5% of the current) before it prints a figure, and counts
       every bit.
     - benches/leak_post.py (row ``leak_state``); planted fault ``ic_pattern``.
   * - R7
     - One VSL window for all corners cannot hold both the ratio at ff_hot and hold margin at the
       1.08 V corners if VSL climbs towards them.
     - medium
     - Per-corner windows, used as sizing targets; the clamp sized into them.
     - sbgen bench at five corners: VSL is lowest at ss_cold and highest at ff_hot, so the climb
       does not happen (doc/notes.md).
   * - R8
     - The ratio budget left out the pull-down's residue and gate tunnelling; the kit's small
       body factor cuts the off pull-down only a few times.
     - medium
     - Four-term budget, each cut measured on one cell at ff_hot; PMOS load at most 5% of the
       bias-off current.
     - benches/cell_leak.sp at ff_hot and fs_hot, each term's share printed (doc/notes.md,
       sizing round).
   * - R9
     - Five macro corners, five leak corners and 500 mismatch runs of the whole array exceed the
       CI budget.
     - medium
     - Hold and read SNM share one bench; the butterflies sweep one cell alone; faults aim at
       short benches.
     - doc/notes.md, CI budget: each line's CPU time and the whole run.
   * - R10
     - A footer sized for a 20 mV row drop leaks 15 to 60% of the bias-on current; the VSL
       wiring and the FOOT driver had no budget.
     - medium
     - Footer off-current at most 20% of the bias-on current; the drop shared between footer and
       wiring; a FOOT driver that swings the footer gate within 1 ns at ss_cold.
     - sbgen bench (drop, off-current, wake) and ctrl bench (FOOT driver); the footer budget is
       listed where missed (``footer_budget``).
   * - R11
     - The smallest bitline split is at sf_hot, not at the slowest corner.
     - medium
     - SAE set for the split at sf_hot.
     - macro.sp prints ``split_mv``, the smallest split at SAE over every read and column, at every
       corner.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - READY promised that the access at the next edge would be accepted, but a write presented
       at the edge where SLEEP rose was discarded with no sign of the loss.
     - high
     - READY means that an access at the next edge is accepted if SLEEP is low at that edge; an
       access presented with SLEEP high is discarded and must be repeated after wake.
     - macro.sp presents a write of the inverted word to row 15 at edge 13 with SLEEP high and
       reads row 15 after wake: row ``sleep_discard`` at every corner; ctrl bench.

Review of the revision after the first cut
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R12
     - The co-simulated sequencer had no reset: Icarus starts every register at X, FOOT never
       rises at wake and the first read runs on the clamp level.
     - high
     - An asynchronous active-low reset RST_N whose state is asleep; FOOT follows the registered
       sleep.
     - rtl/wake_seq.sv resets asynchronously to asleep; the macro bench holds RST_N low through the
       operating point and counts the sequencer's outputs in their reset state before release
       (row ``macro_start``) and at a known level before every clock edge (row ``seq_known``);
       the Icarus reset test (locked row ``seq_unknowns``) and fault ``seq_sync_reset``.
   * - R13
     - Two registers decide one sleep edge: the sequencer sampling the raw pin drops FOOT under
       an accepted read.
     - high
     - One register decides the sleep edge for the access decision and the sequencer.
     - The sequencer samples no pin: its input is the control's sleep register, sampled at the
       falling edge. Row ``sleep_order`` (macro bench: FOOT and the precharge hold against the
       hold-limit read's wordline) at every corner; the testbench's cases with SLEEP 0.5 ns after
       either clock edge (locked row ``seq_failures``).
   * - R14
     - A slip patched into a drawn leaf's schematic alone leaves the extracted core unchanged, so
       only LVS fails.
     - medium
     - A slip in a drawn leaf is patched into its schematic and layout/core.tcl together and aimed
       at the leak ratio at ff_hot, one short run.
     - Fault ``clamp_gate`` (the clamp's gate on VSS in the schematic and the layout together, LVS
       clean in the faulted copy). The clamp off raises VSL and the ratio, so the locked row
       ``retained`` catches it (512 bits lost at sf_hot), one short leak run a corner; its CPU time
       in doc/notes.md. Fault ``clamp_short`` (the clamp 5 um long in place of 50, schematic and
       layout together) moves the model's own figure: the model's VSL at ff_hot falls under the
       design window (row ``model_vsl_window``) while err_pct stays under 1%.
   * - R15
     - A longer load alone cannot reach the stretch ratio of 8.
     - medium
     - VSL near 0.5 V at ff_hot and the load's leakage about halved, with the cell ratio paying
       back the read margin.
     - Sizing round in doc/notes.md (one-cell terms and shares at ff_hot and fs_hot, then the
       rows).

Reading the first cut
---------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The benches drove every input from an ideal PWL source with 0.1 ns edges, where the
       specification asks for a real source impedance and real edges.
     - medium
     - Every input of the macro, power and control benches is driven through a kit buffer
       (sg13g2_buf_2, the clock sg13g2_buf_8) from its PWL source, on a bench supply of its own
       so that I(VDD) stays the macro's (benches/inc/drivers.inc).
     - The macro rows at every corner and the power rows at tt in the sign-off run; the ctrl bench
       (``ctrl_errors`` 0 at tt, and at the crossings in doc/notes.md).
   * - F2
     - ``make leak CORNER=ff VDD=1.32 TEMP=0`` and ``make sim CORNER=ff VDD=1.08 TEMP=0`` printed
       no figure: the post scripts refused a VSL outside the ff_hot design window, although the
       macro works there.
     - medium
     - The window is a sizing target, reported as ``vsl_outside_window_mv``; the benches refuse a
       state only on FOOT and on VSL's steadiness, and count lost bits as a figure.
     - Both commands print their figures (doc/notes.md, crossings).
   * - F3
     - Retention was counted for the checkerboard only.
     - medium
     - The leak bench holds the inverse pattern in a second core at its own sleeping operating
       point; ``leak.bits_lost`` counts both.
     - Row ``retained`` at every corner.
   * - F4
     - The macro bench's second sleep lasts 40 ns and never reaches the clamp level.
     - low
     - None in the bench: that phase tests the discarded write and the wake from a sleep entered
       at a read's hold limit, and says so (doc/notes.md, the macro bench). Retention at the clamp
       level is the leak bench's, from the sleeping operating point of each pattern.
     - Row ``sleep_discard``; row ``retained``.
   * - F5
     - Project files named issues, files outside the project and review numbers; long headers
       opened the sources; two documents folders.
     - low
     - Each source opens with a short title; the tables moved to doc/notes.md; one folder, doc/.
     - ``git grep`` for those names finds none outside this table.
   * - F6
     - The first cut differed from the specification's "How it is checked and built" where it
       asks for tests/cases, the two kit rules measured by the project's own script, and a word on
       stability and start-up.
     - low
     - tests/test_rules.py writes its GDS cases into tests/cases; layout/rules.py measures LU.b and
       the wide-metal spacing on the core; the README says that the design has no feedback
       amplifier and no self-biased block that could fail to start.
     - Rows ``lub_distance``, ``lub_violations`` and ``wide_space_violations`` on the drawn core;
       tests/test_rules.py.
   * - F7
     - The sequencer's testbench found that, with the access decision made from SLEEP alone, a
       reset released between a falling and a rising edge leaves READY low while the control
       accepts the access at the next edge, and its wordline rises with FOOT low.
     - high
     - The sequencer's precharge hold also holds the control's access register in reset, so no
       access starts while the sequencer is asleep or in reset.
     - tb/wake_seq_tb.sv (seven resets, locked row ``seq_failures``), which models that gate;
       the ctrl bench's ``ctrl_errors``.
   * - F8
     - Icarus sees an asynchronous reset only on an event. In the co-simulation RST_N is already
       low when Icarus starts, so the sequencer stayed unknown, and d_cosim held its outputs at
       the operating point's 0 (precharge hold off) until the first falling clock edge.
     - medium
     - The benches start the clock one period ahead of edge 1, so the sequencer takes its reset
       state at the falling edge at 10 ns, and release RST_N at 15 ns. In silicon the reset acts
       on its level.
     - The macro bench's start check (row ``macro_start``) reads the three outputs in their reset
       state before RST_N is released.

Review of the deep-sleep plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R16
     - The always-on registers were fed from the gated rail: the sleep register and the sequencer
       clocked by the control's clock buffer, reset through its tie, READY leaving through its
       driver, all on VDDP. With the header off the clock dies and DSLP low is never registered;
       as VDDP decays the reset net falls and clears the registers to awake; half-powered nets
       draw crowbar current in always-on gates; READY floats.
     - high
     - spice/aon.sp on VDD: the SLEEP and DSLP registers with their own clock buffer (buf_1) and
       reset tie, the sequencer, its drivers and READY's driver. Every input of an always-on gate
       is a pin or a net of that block.
     - The deep bench wakes from the deep-sleeping operating point at every corner (rows
       ``deep_wake_cycles``, ``deep_wake_read``, ``deep_bits``) and prints each always-on part's
       current (``i_deep_aonreg_na``, ``i_deep_aonclk_na``, ``i_deep_seqcells_na``,
       ``i_deep_seqdrv_na``).
   * - R17
     - A reset in deep sleep released the clamps while VDDP ramped: with a reset state of sleep,
       RST_N low turned the header on and released the wordline and output clamps at once, a
       wordline could pulse with both bitlines near 0 V, and Q came up at random.
     - high
     - The reset state is deep sleep (every sequencer register and output 0). The wordline clamps
       are on in every state but awake and only the clocked wake releases them, a cycle after the
       header is on; no reset path lowers the clamp enable.
     - The deep bench asserts RST_N in deep sleep and during a wake's VDDP ramp, then wakes
       through sleep and reads both rows back (rows ``deep_bits``, ``deep_wordlines``,
       ``deep_state``); tb/wake_seq_tb.sv checks the clamp enable under every reset (row
       ``seq_failures``).
   * - R18
     - The deep-sleep bench could not start in deep sleep: the benches hold RST_N low through the
       operating point, where a reset state of sleep keeps the header on, and .ic of VDD on
       nodes of the gated rail would hold VDDP up through the PMOS junctions.
     - high
     - The reset state is deep sleep, so the operating point with RST_N low and DSLP high is the
       deep-sleeping state; nodes of the gated rail get only a .nodeset (benches/deep.sp); the
       locked benches pass from it into sleep, clocked, before edge 1.
     - The deep bench prints VDDP and the bitlines' levels at its operating point
       (``vddp_deep_mv``, ``bl_deep_min_mv``, ``bl_deep_max_mv``) and wakes from them; the macro
       bench's start check (row ``macro_start``) and the sequencer's levels before edge 1.

Findings of the deep-sleep work
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - ``.ci/run`` installed pytest and NumPy with the interpreter's pip, which a Debian Python
       refuses (PEP 668, "externally-managed-environment") in a clean clone with an empty HOME
       and the system PATH; ``make plots`` imported matplotlib, which nothing installed.
     - high
     - The Makefile makes a virtual environment, build/venv, with pytest, NumPy, matplotlib and
       KLayout; the tests, the sign-off's bench commands and ``make plots`` run from it;
       ``.ci/run`` installs python3-venv where ``python3 -m venv`` fails.
     - ``bash .ci/run`` in a clean clone with an empty HOME and
       PATH=/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin (README.md, Results).
   * - D2
     - The datasheet gave no write margin.
     - medium
     - The ``wm`` bench: one cell with mismatch at the five corners, the bitline level that flips
       a stored 1 with the wordline high and the wordline level that flips it with the bitline
       low.
     - Rows ``write_bl`` and ``write_wl`` (mean - 3 sigma of 50 samples a corner); the datasheet's
       Margins table.
   * - D3
     - The supply table gave the sleep current alone, not each state at each corner.
     - medium
     - The deep bench prints awake, sleep and deep sleep with the clock stopped, each with its
       breakdown by block; doc/tables.py prints them.
     - Row ``deep_state`` (each state steady, its levels right); the datasheet's Supply current
       tables.
   * - D4
     - With the periphery's PMOS wells on VDDP the floating bitlines followed VDDP down and the
       array drew 118 nA in deep sleep at ff_hot.
     - high
     - The wells stay on VDD, the sources on VDDP.
     - Row ``deep_current``; ``i_deep_array_na`` and ``bl_deep_min_mv`` at every corner.
   * - D5
     - One header switched on at once drew 3.6 mA at tt, above an access's peak; a small weak
       leg alone let the clock's edges pull VDDP to 88% at the clamps' release.
     - medium
     - A weak leg a cycle ahead of the strong one, sized for the clock's edges (14/0.20 um).
     - Rows ``deep_vddp_use`` (every corner) and ``deepwake_vddp_use``.
   * - D6
     - The header's off current (43 nA at ff_hot) put the deep-sleep current at 216 nA, over the
       200 nA budget.
     - high
     - Both legs at longer L (0.20 and 0.30 um), which cut the off current per um by 2.3 and 4.4
       times.
     - Row ``deep_current``: 190.0 nA at ff_hot (doc/notes.md, the attempts).
   * - D7
     - d_cosim holds every output at 0 through the operating point, so no bench could start in a
       state whose outputs are not all 0; the state decks' operating points left a latch between
       its states for up to 15 ns.
     - medium
     - All-zero is the reset state and deep sleep; the sleep and awake decks drive the sequencer's
       nets from its mapped cells and average only once the current is steady.
     - Rows ``deep_state`` and ``macro_start``.
   * - D8
     - The deep bench first printed every supply terminal at every time step (14 CPU-minutes and
       more a corner); the leak bench's four cores ran on the default solver (70 s an operating
       point).
     - low
     - Deep sleep's current from a short transient of its own; KLU in the leak and model decks.
     - CI budget in doc/notes.md, measured line by line.
   * - D9
     - A fault that remapped the sequencer used a cell that the deep benches' cell lists lacked,
       and the bench stopped instead of judging.
     - low
     - Both lists name every cell that rtl/gates.py may use.
     - Fault ``seq_early_release`` caught by row ``deepwake_vddp_use``.

Review of the canary ladder
---------------------------

The plan's section on the ladder was reviewed before its circuits were drawn (R19 to R23); the
rows marked L were found while the ladder was built and measured.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R19
     - With L1 at 0.46 V at ff_hot, 264 cells draw 27 nA against the 20 nA goal; a single
       12/0.13 footer sinks 6.9 to 8.1 nA at 0.46 to 0.55 V, 25 to 38% of the array's current,
       and the window rows would judge a level they were never set for.
     - high
     - The footer is two 24/0.13 devices in series on FOOT (same on-resistance); L1 at 0.62 V at
       ff_hot; the window rows judge L0, every bypass closed, printed as ``vsl_l0_mv``.
     - Rows ``core_vsl`` and ``model_vsl_window`` on L0; ``leak.foot_share_pct``;
       ``ladder_design`` prints the footer's off current against VSL at every corner.
   * - R20
     - The ladder's banks and dummy ring do not fit the core's 3,500 um2.
     - high
     - The ladder is a block of its own, layout/ladder.tcl, with signoff/ladder.toml (DRC, LVS,
       extraction, area, one bench row); today's clamp moved into its stack.
     - Rows ``core_area`` and ``ladder_area``; ``ladder_bank_states`` on the extracted block.
   * - R21
     - A static gate on a flipped canary's low node, which sits at VSL, draws microamperes; the
       rewrite fault would pass unseen in the trim search.
     - high
     - The detector is a PMOS from VDD on each cell's high node, wired onto FAIL, which a reset
       NMOS on FOOT clears; the rewrite fault runs on the one-bank bench.
     - Row ``bank_states`` at every corner; fault ``bank_rewrite``.
   * - R22
     - A weakness that takes a fixed share of the margin fails first at ss_cold; close levels split
       the model from the benches.
     - high
     - The weakness is leakage-driven: a long load against an off leaker on Q and a short leaky load
       against a narrow pull-down stack on QB, so the banks fail first where the array's own limit
       is lowest (sf_hot and fs_hot); every nominal failure level 30 mV or more from every level.
     - Rows ``ladder_spacing``, ``guard_nominal``, ``bank_order`` (canary bench, every corner) and
       the guard rows (snm bench, 50 draws a corner).
   * - R23
     - The trim search does not fit a start state pinned by .ic, and the CI budget has no room.
     - high
     - Each command bench settles the ladder on the core and ladder alone before its own deck;
       the transient runs at ff_hot and tt only; the faults run on short benches.
     - Rows ``ladder_settle`` and ``ladder_level_agrees``; CI budget in doc/notes.md.
   * - L1
     - A canary weakness made of a leaker gated by VSL fails where wanted, but a held cell then
       draws 17 to 80 nA from VDD at L1 (a load against a half-on leaker).
     - high
     - Only off devices weaken the cell; the fight stays at leakage currents.
     - ``ladder_design`` and doc/notes.md, The canary ladder.
   * - L2
     - A latch for FAIL, held low only by its reset device's off current, floated to 0.43 V at
       ss_cold on the gate current of the inverter it drives and drew 18 nA.
     - medium
     - No latch: the flipped cell holds the state, FAIL drives only the bypass's gate, and a FAIL
       of a few hundred mV leaves the bypass off, its source being at N1 or N2.
     - Row ``bank_states`` (FAIL asleep printed as ``fail_*_asleep_mv``).
   * - L3
     - A 0.6/0.13 rewrite device left QB at 0.19 V against the on short load, and Q, behind its
       long load, stayed low: the bank was not rewritten in a 10 ns wake.
     - high
     - Rewrite 2.0/0.13 on QB on FOOT and a PMOS 0.30/0.13 from VDD on Q on FOOT_N (an NMOS there
       stopped a threshold short of VDD and left the short load fighting the rewrite for 150 ns
       after every wake).
     - Row ``bank_states`` at every corner; ``power.i_vdd_ua`` and the deep bench's wake energy.
   * - L4
     - The L1 level with two diodes in series met bank a's failure level at sf_hot (0.75 V), and
       the ladder fell to L0 there.
     - high
     - L1's add-on is one diode of 0.15/100, drawn as two 0.15/50 on one gate: L1 0.52 V at
       sf_hot.
     - Row ``ladder_spacing``.
   * - L5
     - An operating point with a bank held above its failure level has no solution, and the
       solver hunts for 15 to 30 s; per mismatch draw that would take the snm bench to 2 CPU-hours.
     - medium
     - The snm bench asks whether each level lies under its bank's failure level with VSL forced
       there and both banks flipped, then solves the level with the banks as it leaves them.
     - Row ``snm_vsl_still``; CI budget in doc/notes.md.
   * - L6
     - At ff_hot VSL rises 5 mV/us and bank b flips some microseconds after VSL passes its
       failure level: VSL overshoots to 1.04 V and bank a's FAIL lifts to 0.26 V before VSL
       falls back to L1.
     - medium
     - None needed at ff_hot: the array holds to 1.2 V there and bank a recovers. At sf_hot
       the ladder fails (L8).
     - Rows ``ladder_tr_bits`` and ``ladder_level_agrees`` at ff_hot; signoff/pending.
   * - L7
     - The extracted FAIL lines couple 4.4 fF: a FAIL_A swing lifts FAIL_B by 0.34 V, which only
       its leakage pulls back.
     - low
     - None yet: FAIL_B rises before FAIL_A in every sleep, so the swing meets a FAIL already high;
       a shield between the two lines is the fix when the block is next drawn.
     - Fault ``bank_rewrite`` shows it; signoff/pending.
   * - L8
     - At sf_hot, entered from awake, bank b flips too near VDD for its detector to raise FAIL_B;
       VSL rests at L2 and the array loses its data.
     - high
     - None yet.
     - ``ladder_tr`` at sf_hot; signoff/pending.
