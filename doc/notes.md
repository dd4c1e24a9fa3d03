# Rhivel: design notes

Design runs, the failures met on the way (each with its cause and fix), and the CI budget. Every
figure names the run that made it: `signoff sim signoff/rhivel.toml BENCH --corner C` (the run
folder is build/signoff/rhivel.sim.BENCH/ or the one given by --out, not committed). Figures of the
sign-off run are in README.md.

## The benches

Every bench runs through `signoff sim signoff/rhivel.toml BENCH --corner C` (one bench at one
corner) or the sign-off. Inputs of the macro, power and control benches come from PWL sources
through kit buffers (sg13g2_buf_2, the clock sg13g2_buf_8) on a bench supply VDDB of their own, so
the edges are real and the current from VDD is the macro's (benches/inc/drivers.inc, written by
benches/gen_stim.py).

| bench | holds | what it does | figures |
|---|---|---|---|
| macro | macro | 17 edges (below), starting in reset (deep sleep) at the sleeping array's operating point | pattern_errors, t_access_ns, wake_cycles, wake_errors, wake_vsl_mv, split_mv, q_hold_errors, discard_errors, start_errors, seq_unknowns, sleep_order_ns |
| deep | macro | from the deep-sleeping operating point: deep sleep, sleep and awake with the clock stopped, each a short transient from its own operating point with every supply terminal printed; then 16 edges through a wake from deep sleep, reads, writes, deep entry, resets and a wake through sleep (Deep sleep, below) | i_deep_na, i_sleep_na, i_awake_na and their breakdowns, deep_over_sleep_pct, wake_cycles, wake_vsl_mv, bits_lost, wl_clamped_pct, q_clamped_pct, vddp_at_use_pct, vddp_drop_mv, energies, state_errors, seq_unknowns |
| deepwake | macro | the short bench of the two deep-sleep faults: from the deep-sleeping operating point, a wake and its first accepted read | the deep bench's level figures |
| wm | one cell | the write margins of one cell with mismatch: the bitline level that flips a stored 1 with the wordline high, and the wordline level that flips it with the bitline low | wm_bl_mv, wm_wl_mv |
| model | cell, sbgen, core | the model's fits at the corner and the extracted core asleep (The leakage and retention model) | err_pct, vsl_mv, ratio, i_on_na, i_off_na, i_on_core_na, hold-SNM fit, vsl_outside_window_mv |
| seq | wake sequencer RTL | testbench and reset test in Icarus | failures, unknown_outputs |
| flow | wake sequencer RTL | the kit's OpenROAD flow and STA at its slow and fast corners | violations, worst_slack_ns and their parts |
| power | macro | starts awake with the checkerboard stored; 10 edges of alternating reads and writes, a new address and new data each cycle; mean current from VDD over edges 2 to 10 | i_vdd_ua, power_errors |
| leak | two cores, then two more | checkerboard in one core and its inverse in another, every wordline low, bitlines at VDD; bias on (FOOT low) and bias off (FOOT high), each from its own operating point, then 40 ns of transient; then, in a deck of their own (benches/leak_float.sp), the same two patterns with floating bitlines, as in deep sleep, bias on | i_on_na, i_off_na, ratio, vsl_mv, bits_lost, state_errors, foot_share_pct, i_float_na |
| snm | core, then one cell | VSL solved on the whole core asleep and with row 15 reading; the butterflies of a separate cell swept on a source at each value, two DC sweeps a butterfly | hold_snm_mv, read_snm_mv, vsl_mv, vsl_read_mv, vsl_moved_mv |
| cell_leak | one cell | one cell's four sleep-leakage terms and their shares, bias off and at three VSL values | ipd, iax, ipl, ig, k, shares |
| sbgen | core | sleeping VSL, footer off-current, whole-row drop, wake | vsl_sleep_mv, i_array_na, foot_off_na, vsl_read_mv, t_wake_ns |
| rowdec | row decoder | wordlines loaded as in the array; WLEN to WL15, the address race, wordline off, a decode sweep | t_wlen_wl15_ns, wl_off_ns, wl_other_*_pct, decode_errors, i_leak_na |
| senseamp | one sense amplifier | reads at a 100 mV split on 50 fF bitlines, write isolation, offset by bisection | t_sae_q_ns, split_mv, offset_mv, sa_errors |
| ctrl | control block | 12 edges through sleep, wake, reads and writes at the timing limits | t_wlen_ns, t_sae_ns, t_foot_ns, ctrl_errors and the margins below |

### The macro bench's sequence

The bench starts in reset, which is deep sleep: the checkerboard is set by `.ic` on the 1-nodes
only, so the 0-nodes and VSL settle where the pull-downs and the clamp put them; the nodes of the
gated rail are left to the operating point, and Q starts low under its clamps. RST_N is released at
15 ns; idle edges at 0, 20 and 40 ns with SLEEP high take the macro from deep sleep into sleep (the
header on at the falling edge at 30 ns), so that edge 1, at 60 ns, is a wake from sleep. Each read
after the wake read flips all 16 outputs; the wake read flips the eight ones of row 15's word.

| edges | operation |
|---|---|
| 1 to 3 | SLEEP low 1 ns before edge 1; read row 15 presented at each edge; the first that appears on Q gives wake_cycles |
| 4, 5 | write row 15 and row 14 inverted |
| 6, 7 | read 15, read 14 |
| 8, 9 | write them back |
| 10, 11 | read 14, read 15 |
| 12 | read 14 with SLEEP rising 0.5 ns after the edge (its hold limit) |
| 13 | write of the inverted word to row 15 presented with SLEEP high (discarded) |
| 14 | SLEEP low before edge 15: wake |
| 15 to 17 | read 15 (must be the old word), read 14 |

The second sleep lasts two cycles (40 ns), so VSL rises only a little towards the clamp level: that
phase tests the discarded write and a wake from a sleep entered at a read's hold limit, not
retention. Retention at the clamp level is the leak bench's, from each pattern's own sleeping
operating point.

### The control bench's edges

Edges e0 to e11 at 10 + 20 k ns. CE, WE and D change 0.5 ns after the previous edge, A 1 ns
before its edge; SLEEP falls 1 ns before a wake edge and rises 0.5 ns after e5.

| edge | e0 | e1 | e2 | e3 | e4 | e5 | e6 | e7 | e8 | e9 | e10 | e11 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| SLEEP | 1 | 1 | 0 | 0 | 0 | 0 | 1 | 1 | 0 | 0 | 0 | 0 |
| CE | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 0 | 1 |
| WE | 0 | 1 | 0 | 0 | 1 | 0 | 1 | 0 | 0 | 0 | 1 | 1 |
| accepted | 0 | 0 | 0 | 1 | 1 | 1 | 0 | 0 | 0 | 1 | 0 | 1 |
| operation | - | - | wake | read | write | read | - | - | wake | read | - | write |

Its figures: t_wlen_ns and t_wen_ns (CLK to wlen and wen), t_sae_ns, t_pre_off_ns (CLK to pre_n
rising), t_wl_pre_ns (wlen falling to pre_n falling, positive), m_a_wlen_ns (wlen after the last
address bit), t_foot_ns (wake edge to FOOT at 90% into 80 fF), t_wl_foot_ns (wlen falling to FOOT
falling at sleep entry), m_pre_glitch_ns, t_iso_sae_ns, i_static_na and ctrl_errors.

### Control timing

The control block (spice/ctrl.sp) is built from kit cells. Times from CLK at 50%, ss_cold / ff_hot,
from the ctrl bench of the first cut:

| signal | function | timing |
|---|---|---|
| acc_q | ce_q & !slp_q & !slp_q2, registered directly: an access needs SLEEP low at its edge and the one before | |
| pre_n | acc_q & (clkd_pre or wlen) | rises 0.86 / 0.39 ns, after acc_q has settled; falls only after wlen has fallen |
| wlen | acc_q & CLK & clkd_wl | rises 0.99 / 0.44 ns, 0.54 / 0.24 ns after the last address bit |
| wen | acc_q & we_q, wlen's timing | rises 1.07 / 0.48 ns (writes only) |
| sae | acc_q & !we_q & CLK & clkd_sae | rises 2.50 / 1.30 ns (reads only), falls with CLK |
| blsel_n | !(acc_q & !we_q & pre_n & !clkd_iso) | low on reads from precharge off until 0.29 / 0.12 ns before sae |
| READY, foot | !slp_q | foot at 90% 0.72 / 0.33 ns after wake edge 1; falls at the sleep edge, 10 ns after the last wlen fell |

The delayed clocks are taps of one chain of delay cells, so their order is fixed. pre_n must not
rise before acc_q has settled, which sets pre_n near 0.86 ns at ss_cold and wlen after it.

### The row decoder bench's timeline

Wordlines are 16-section RC ladders (1.6 um a cell at 0.1 ohm/um and 0.25 fF/um) with two real
access devices a cell; A0..A3 and WLEN come through kit buffers. The late-address cases (address
0.3 ns after WLEN) fail by design of a static decoder and are listed; the control keeps the
address ahead of WLEN.

| time (ns) | case |
|---|---|
| 2 / 10 | WLEN rises / falls, address 15 held: t_wlen_wl15_ns, wl_off_ns |
| 22 | A0 rises (14 to 15) as WLEN rises |
| 42 | every bit rises (0 to 15) as WLEN rises |
| 62 | WLEN rises, A0 0.3 ns later |
| 82 | WLEN rises, every bit 0.3 ns later |
| 100 + 5 k | decode sweep, address k |

### The sense amplifier bench's cycles

Each bitline is a source behind 1 kohm onto 50 fF. Cycles of 20 ns: read 0 with Q already 0
(no glitch), read 1, write 0 (Q must hold), read 1 again, read 0, write 1. The offset comes from
rerunning cycle 0 with a signed split under alterparam and reset, which keep the sample's
mismatch, and bisecting for the split at which the decision changes.

## The sizing round: bitcell and source-bias generator

The first cut met every locked row on schematics, but its read SNM (mean - 3 sigma 96.1 mV at
ff_hot) and its standby ratio (4.72 at ff_hot) were thin, and the footer broke both of its budgets
(off-current 24% of the bias-on current at ff_hot, 27% at fs_hot; whole-row read drop 35 mV). One
round of one-cell and generator runs chose the sizes below, and the benches checked them once.

| device | first cut | chosen | reason |
|---|---|---|---|
| MPL, MPR (load) | 0.15/0.50 | 0.15/1.0 | halves the off load's leakage (68 to 30 pA at ff_hot), which the bias does not cut |
| MNL, MNR (pull-down) | 0.40/0.15 | 0.40/0.13 | minimum L leaks 31% less (568 to 390 pA at ff_hot, bias off) and drives harder |
| MAL, MAR (access) | 0.20/0.13 | 0.15/1.2 | row read current 4x lower (79.7 to 19.8 uA a cell at ff_hot), so the footer can be narrow; read margin |
| MF (footer) | 24/0.13, 8 fingers | 12/0.13, 8 fingers of 1.5 um | whole-row drop under 20 mV with an off-current under 20% of the array's bias-on current |
| MC (clamp) | 0.15/40 | 0.15/50 | VSL 338 mV at ff_hot, bias-on current 38 nA |

Every device of the cell is one finger. Sizes are on the 5 nm grid.

### What the kit decides

The NMOS off-current at Vgs = 0 rises with L in sg13_lv (halo implants), while the PMOS
off-current falls with L. Scratch I-V runs of single 0.15 um devices at ff_hot, |Vds| = 1.32 V
(scratch decks, not committed):

| L (um) | NMOS off (pA) | NMOS on (uA) | PMOS off (pA) | PMOS on (uA) |
|---|---|---|---|---|
| 0.13 | 290 | 117.7 | 399 | 70.5 |
| 0.15 | 396 | 110.1 | 362 | 55.9 |
| 0.20 | 875 | 93.8 | 253 | 37.4 |
| 0.30 | 1986 | 71.2 | 138 | 23.7 |
| 0.50 | 3289 | 47.5 | 68 | 14.2 |
| 0.80 | 3735 | 31.5 | 39 | 9.0 |
| 1.00 | 3691 | 25.7 | 30 | 7.2 |
| 1.50 | 3336 | 17.6 | 20 | 4.9 |

Three consequences set the round:

- The pull-down, the main term of the sleeping cell, belongs at minimum L.
- The access device leaks 12 times more with the bias off once L passes 0.5 um, but in sleep
  its gate sits VSL below its source and the bias cuts it over 3,000 times. A long access
  device therefore raises the bias-off current and the ratio, and leaves the bias-on current
  alone.
- The footer's off-current and its on-resistance both scale with its width, so the product of
  the two footer budgets is fixed by the row's read current against the array's bias-on current.
  With the first cut's footer figures (0.57 nA/um off at 348 mV, about 640 ohm um on), meeting
  both budgets needs a whole row's read current of at most about 11,000 times i_on, that is 26 to
  34 uA a cell at ff_hot for i_on of 38 to 50 nA. Only a weaker access device gets there.

### Candidates

Explored with a scratch deck (not committed): one cell whose VSL current is copied 256
times into a VSL node that holds the footer and clamp, a reading cell copied 16 times on a 5 ohm
rail and 1 ohm spine, butterflies of a separate cell (50 mismatch seeds where a margin is quoted),
and a write trip (the BL level at which a stored 1 flips, WL high). It reproduced the first cut's
sbgen and leak figures to 0.1 mV and 1.5%. Nominal figures:

| candidate | cell (load, pull-down, access) | footer, clamp | corner | VSL (mV) | i_on (nA) | i_off (nA) | ratio | footer share | row drop (mV) | read current (uA) | read SNM (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| first cut | 0.15/0.50, 0.40/0.15, 0.20/0.13 | 24 um, 0.15/40 | ff_hot | 348 | 56.7 | 264 | 4.65 | 24.1% | 35.4 | 79.7 | 137 |
| | | | fs_hot | 243 | 18.9 | 78 | 4.13 | 27.2% | 23.7 | 42.5 | 153 |
| P (the plan's levers) | 0.15/1.0, 0.60/0.13, 0.15/0.20 | 24 um, 0.15/120 | ff_hot | 432 | 40.4 | 434 | 10.7 | 38.4% | 33.0 | 74.4 | 190 |
| | | | fs_hot | 316 | 15.5 | 126 | 8.12 | 37.8% | 23.9 | 42.8 | 179 |
| C1 | 0.15/1.0, 0.50/0.13, 0.15/0.80 | 17 um, 0.15/30 | ff_hot | 311 | 51.6 | 1129 | 21.9 | 16.1% | 17.9 | 28.5 | 279 |
| | | | fs_hot | 229 | 18.4 | 335 | 18.2 | 17.4% | 13.8 | 17.4 | 247 |
| C2 | 0.15/1.0, 0.60/0.13, 0.15/0.80 | 17 um, 0.15/40 | ff_hot | 352 | 53.1 | 1166 | 21.9 | 16.8% | 18.1 | 28.8 | 283 |
| | | | fs_hot | 261 | 19.9 | 347 | 17.5 | 17.2% | 13.9 | 17.6 | 253 |
| C4 (chosen) | 0.15/1.0, 0.40/0.13, 0.15/1.2 | 12 um, 0.15/50 | ff_hot | 338 | 38.3 | 1051 | 27.5 | 14.9% | 17.8 | 19.8 | 299 |
| | | | fs_hot | 242 | 13.3 | 321 | 24.1 | 16.0% | 13.9 | 12.2 | 263 |

Write trip, lowest over the five corners (BL must fall below it): first cut 363 mV (ss_cold), P
438 mV, C1 413 mV, C4 373 mV (sf_hot and ss_cold). The write drivers pull BL below 0.1 V.

P follows the plan's levers (VSL near 0.45 V, the load halved, the cell ratio raised) and reaches
the ratio honestly, with the lowest bias-off current, but its footer carries 38% of i_on and its
row drop is 33 mV. C2 meets every aim and was checked first (below); C4 was then found by the same
explorer: with the access device weak, the cell ratio needs no extra pull-down width, and a narrow
pull-down cuts the sleeping cell's main term, so i_on falls from 53 to 38 nA with every budget still
met. C2's leak, sbgen and macro runs are kept below as its record.

One cell's terms at ff_hot and fs_hot, the cell_leak deck with each candidate's cell (chosen:
`signoff sim signoff/rhivel.toml cell_leak --corner ff_hot --out build/w-sizing/c4_cl_ff`, and
fs_hot into c4_cl_fs; the others: the same deck on each candidate's cell, by a scratch script). Currents in
pA, share of the total in parentheses:

| candidate | corner | VSL | I_pd | I_ax | I_pl | I_g | total | cell ratio |
|---|---|---|---|---|---|---|---|---|
| first cut | ff_hot | 0 | 568 (55.2%) | 238 (23.1%) | 67.9 (6.6%) | 156 (15.2%) | 1030 | |
| | | 0.35 V | 127 (57.8%) | 0.011 (0.0%) | 67.4 (30.6%) | 25.5 (11.6%) | 220 | 4.68 |
| | fs_hot | 0 | 204 (66.8%) | 77.0 (25.3%) | 2.49 (0.8%) | 21.6 (7.1%) | 305 | |
| | | 0.25 V | 64.3 (90.0%) | 0.055 (0.1%) | 2.48 (3.5%) | 4.63 (6.5%) | 71.5 | 4.26 |
| P | ff_hot | 0 | 600 (35.4%) | 875 (51.7%) | 30.2 (1.8%) | 189 (11.1%) | 1694 | |
| | | 0.35 V | 147 (70.2%) | 0.015 (0.0%) | 30.1 (14.4%) | 32.2 (15.4%) | 209 | 8.10 |
| | fs_hot | 0 | 222 (45.0%) | 245 (49.7%) | 1.11 (0.2%) | 25.1 (5.1%) | 493 | |
| | | 0.25 V | 74.5 (91.7%) | 0.090 (0.1%) | 1.10 (1.4%) | 5.54 (6.8%) | 81.2 | 6.07 |
| C2 | ff_hot | 0 | 600 (13.2%) | 3735 (82.0%) | 30.2 (0.7%) | 189 (4.1%) | 4553 | |
| | | 0.35 V | 147 (70.2%) | 0.038 (0.0%) | 30.1 (14.4%) | 32.2 (15.4%) | 209 | 21.8 |
| | fs_hot | 0 | 222 (16.4%) | 1108 (81.7%) | 1.11 (0.1%) | 25.1 (1.9%) | 1356 | |
| | | 0.25 V | 74.5 (91.5%) | 0.29 (0.4%) | 1.10 (1.4%) | 5.54 (6.8%) | 81.4 | 16.7 |
| C4 (chosen) | ff_hot | 0 | 390 (9.5%) | 3565 (86.8%) | 30.2 (0.7%) | 122 (3.0%) | 4107 | |
| | | 0.35 V | 90.8 (63.3%) | 0.035 (0.0%) | 30.1 (21.0%) | 22.5 (15.7%) | 144 | 28.6 |
| | fs_hot | 0 | 140 (11.1%) | 1098 (87.5%) | 1.10 (0.1%) | 15.9 (1.3%) | 1254 | |
| | | 0.25 V | 45.2 (89.9%) | 0.29 (0.6%) | 1.10 (2.2%) | 3.71 (7.4%) | 50.3 | 25.0 |

C1's terms lie between C2's and C4's. The bench also prints 0.3, 0.4
and 0.5 V; for C4 at ff_hot the cell ratio is 24.2, 33.6 and 45.2 there, and k_pd 3.5, 5.2 and 7.7.

### Check of the choice

All on the schematic netlists of this round (`make netlist`), with `--schematic` where a bench
holds the core, because the drawn core took the new sizes only after the round. The snm bench
includes spice/core.sp itself and needs no flag. The schematic array has no wire loads.

Generator, `signoff sim signoff/rhivel.toml sbgen --corner C --schematic --out build/w-sizing/c4s_sb_C`:

| corner | VSL asleep (mV) | array current, bias on (nA) | footer off-current (nA) | footer share | wake to VSL < 30 mV (ns) | VSL, whole row reading (mV) |
|---|---|---|---|---|---|---|
| tt | 194.5 | 2.70 | 0.109 | 4.0% | 0.139 | 14.3 |
| ss_cold | 190.7 | 0.292 | 0.0008 | 0.3% | 0.177 | 11.7 |
| ff_hot | 337.6 | 38.25 | 5.70 | 14.9% | 0.174 | 17.5 |
| sf_hot | 233.1 | 4.95 | 0.271 | 5.5% | 0.201 | 11.8 |
| fs_hot | 242.3 | 13.33 | 2.14 | 16.0% | 0.180 | 13.8 |

Standby, `signoff sim signoff/rhivel.toml leak --corner ff_hot --schematic --out build/w-sizing/c4s_leak_ff`:
i_on 38.25 nA, i_off 1051.5 nA, ratio 27.49, VSL 337.6 mV, bits_lost 0, footer share 14.9%,
state_errors 0.

Margins, `signoff sim -j 1 signoff/rhivel.toml snm --corner C --samples 50 --out build/w-sizing/c4_snm_C`
(statistics over the 50 samples' printed figures):

| corner | hold mean (mV) | sigma | mean - 4 sigma | read mean (mV) | sigma | mean - 3 sigma | VSL asleep (mV) | VSL, row reading (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 396.3 | 7.13 | 367.8 | 313.6 | 7.78 | 290.2 | 196.1 | 14.3 |
| ss_cold | 392.1 | 5.15 | 371.5 | 298.8 | 8.73 | 272.6 | 190.8 | 11.7 |
| ff_hot | 345.1 | 7.75 | 314.1 | 287.5 | 8.54 | 261.9 | 344.4 | 17.5 |
| sf_hot | 342.6 | 5.93 | 318.9 | 289.2 | 7.75 | 265.9 | 235.2 | 11.8 |
| fs_hot | 310.5 | 7.13 | 282.0 | 251.4 | 7.62 | 228.6 | 248.7 | 13.8 |

vsl_moved_mv was 0 in every sample.

Macro, `signoff sim signoff/rhivel.toml macro --corner C --schematic --out build/w-sizing/macro_C_c4`:

| corner | pattern errors | t_access (ns) | split at SAE (mV) | wake cycles | wake errors | VSL at wake edge (mV) | Q-hold errors | discarded-write errors | VSL asleep (mV) |
|---|---|---|---|---|---|---|---|---|---|
| sf_hot | 0 | 2.391 | 715.7 | 2 | 0 | 0.003 | 0 | 0 | 233.1 |
| ss_cold | 0 | 2.789 | 856.9 | 2 | 0 | 0 | 0 | 0 | 190.7 |

The split is larger than C2's below only because this array has no wire loads; C4's cell read
current is 0.7 times C2's, so on the old loads its split at sf_hot would be near 360 mV (an
estimate, not a run), still over three times the 100 mV plan.

C2's record (old array with estimated wire loads, before the core was listed with its layout):
`signoff sim signoff/rhivel.toml leak --corner ff_hot --out build/w-sizing/leak_ff` gave i_on 53.09
nA, i_off 1166.8 nA, ratio 21.98, VSL 352.2 mV, footer share 16.8%, bits_lost 0; sbgen
(build/w-sizing/sb_C) gave VSL 193 (ss_cold) to 352 mV (ff_hot), footer 8.90 nA at ff_hot and
3.41 nA at fs_hot (17.2%), row drop 18.1 mV at ff_hot; the macro (build/w-sizing/macro_sf,
macro_ss) gave pattern errors 0, t_access 2.392 ns at sf_hot and 2.792 ns at ss_cold, split 512 mV
and 590 mV, wake in 2 cycles.

### Aims of the round

| aim | result (C4) | met |
|---|---|---|
| read SNM mean - 3 sigma >= 110 mV at every corner | 228.6 mV at fs_hot, the least | yes |
| ratio >= 8 at ff_hot, i_on <= 60 nA | 27.49, 38.25 nA | yes, see the caution below |
| hold SNM mean - 4 sigma >= 60 mV (plan 90), no bit lost | 282.0 mV at fs_hot, the least; bits_lost 0 at ff_hot | yes |
| footer off-current <= 20% of i_on at ff_hot and fs_hot | 14.9% and 16.0% | yes |
| whole-row read drop <= 20 mV | 17.5 mV at ff_hot | yes |
| writes work, the read meets the macro's rows | pattern errors 0, t_access 2.79 ns at ss_cold | yes |

### The trade the ratio hides

The ratio rose from 4.72 to 27.5, but only 1.5 times of that is a smaller sleeping current (i_on
56.65 to 38.25 nA at ff_hot). The other 3.9 times is a larger bias-off current (267.6 to 1051.5
nA): the long access device leaks 3.6 nA with the bias off, 87% of the cell's current, because of
the same halo effect. At the first cut's bias-off current the new i_on would give a ratio of 7.0.
The bias-off current is what the array draws awake and idle, so an SoC that keeps the macro awake
pays 0.78 uA more at ff_hot (about 10 nA more at tt). No row of the specification bounds it, but
read the ratio with this in mind. The plan's own levers (candidate P) reach ratio 10.7 with the
bias-off current 1.6 times the first cut's, but not the footer budgets.

Other costs of the choice:

- The row read current is 4 times lower (9.8 uA a cell at sf_hot). The macro still splits the
  bitlines by 716 mV at SAE on the unloaded array; the extracted core will take part of that.
- The access device is 1.2 um long and the load 1.0 um, so the drawn cell grows; the layout's
  parameters must follow (load_l 1.0, pd_l 0.13, acc_w 0.15, acc_l 1.2, foot_w 1.5 a finger,
  clamp_l 50).
- The ratio now has a wide margin over its row (27.5 against 4), so a planted circuit fault aimed
  at it must be gross: a clamp twice as strong (0.15/25, explorer) still gives VSL 283 mV, ratio
  22.7 and i_on 46.3 nA at ff_hot, and a clamp ten times as strong (0.15/5, drawn and extracted)
  ratio 15.7 with VSL 187 mV. The planted clamp fault is aimed at retention instead.
- The clamp is 50 um long. A longer clamp raises VSL and lowers i_on further (explorer, clamp
  0.15/60: VSL 353 mV, i_on 36.3 nA, footer share 16.1% and 17.1%), at more length to draw.

### Design failures met in this round (cause; fix)

1. The first cut's pull-down at L 0.15 leaked more than at 0.13 (568 against 390 pA for 0.40 um at
   ff_hot): in this kit the NMOS threshold falls as L grows (halo implants). Fix: minimum L.
2. The plan's levers alone (VSL near 0.45 V, a halved load, a higher cell ratio) reached ratio 10.7
   but left the footer at 38% of i_on and the row drop at 33 mV: the footer's leakage and
   resistance per micrometre fix the product of the two budgets. Fix: a weak access device, which
   cuts the row's read current 4 times and lets the footer narrow from 24 to 12 um.
3. The sbgen bench stops on the drawn core: the extraction renumbers the devices, so the footer
   and clamp currents cannot be probed by name. The leak bench finds them by their terminals
   (every NMOS from VSL to VSS); the sbgen bench, a design run, is run with `--schematic`.

## The drawn core

layout/core.tcl draws the core in Magic on the kit's technology, from rectangles under the kit's
ordinary logic rules, and writes build/layout/core.gds (`make layout`). Every coordinate follows
from the device sizes at its top, so a new sizing redraws a clean cell; `CORE_SIZES=FILE` takes
the sizes from another Tcl file and `CORE_GDS` writes elsewhere.

The cell's diffusions run along the row and its gates across it. From the bottom edge: BL and BLB
contacts (shared with the mirrored row below) with Via1 to the Metal2 bitlines; the wordline, one
poly line along the row over both access devices; the pull-down strip (Q, MNL, the VSL contact in
the middle, MNR, QB), whose VSL contact goes up a Cont, Via1 and Via2 stack to the row's Metal3 VSL
rail; the cross-coupling in Metal1 on two tracks; the load strip in the NWell; the VDD Metal1 rail
shared with the mirrored row above. Rows alternate upright and mirrored, so each pair shares its
VDD rail and NWell, and neighbouring pairs share the bitline contacts.

| net | layer |
|---|---|
| WL0 to WL15 | poly along the row; port on Metal1 at the left edge |
| BL, BLB | Metal2 down each column; ports at the bottom edge |
| VSL | Metal3 rail a row, joined by a Metal2 spine on the right; port at the spine's bottom |
| VDD | Metal1 rail a row pair, Metal2 line right of the array |
| VSS | substrate ties in three tie columns with Metal2 lines, Metal1 rail along the top, Metal2 port line on the right |
| FOOT | the footer's poly gate line; port on Metal1 at the bottom right |

Tie columns (a 0.5 um substrate tie on VSS and a well tie under each VDD rail) stand left of
column 0, between columns 7 and 8 and right of column 15, so no N+ area lies farther than 20 um
from a substrate tie (LU.b). The footer's 8 fingers lie along the spine, one a row pair; the clamp
runs straight along the far edge above row 15, its drain under the spine and its gate tied to it.

The schematic that LVS compares is spice/core.sp over spice/array.sp (a `row` of 16 bitcells and an
`array` of 16 rows, no wire loads: the extraction carries them) and the xschem leaves. Cell (r, c)
is instance xarr.xr{r}.xc{c}; in the flat extracted core its nets are xarr_xr{r}_xc{c}_q and _qb.
signoff rewrites schematic names to extracted ones only where the core instance stands at the top
of a deck, so the macro's start state is written with the extracted names
(`python3 -m rhivel.gen_array --ic-ones xm.xcore.xarr --flat`).

signoff/core.toml signs the core off alone: DRC in the kit's KLayout deck, LVS, extraction
(capacitance only), its area and the leak bench on the core alone (the sleeping core keeps the
checkerboard and its inverse at its clamp level, and its VSL sits in the corner's design window).

### The rule script

layout/rules.py (KLayout's Python) measures two of the kit's rules on the core's GDS, besides the
kit's deck: LU.b (every part of an N+ area outside NWell within 20 um of a contacted substrate
tie) and the space beside wide metal (M1.e, M1.f, M2.e to M5.e, M2.f to M5.f, TM2.bR). The layers
and derivations are the kit's deck's (ihp-sg13g2.drc: `nact_fet = (Activ - (pSD + nSD.block)) &
pwell`, `ptap = Activ & pSD & pwell`). It is stricter than the deck in two places: it measures the
distance from every point of an N+ area, as the specification words LU.b, where the deck flags an
area only when no tie lies within 20 um of any part of it; and a tie must be contacted. The LU.b
distance comes from growing the ties by a 128-gon inscribed in a circle and bisecting to one
database unit (at most 0.03% long on a diagonal, never short). A layout that lacks a layer the
measure needs, or a file that can't be read, gives no figure and a non-zero exit.

tests/test_rules.py writes small GDS cases into tests/cases at run time, with known distances:
each layer class passes at its rule space and fails at half of it and at 95% of it; a run shorter
than the threshold is no violation; a missing layer, a missing file and two top cells fail. 31
deliberate edits of the script (halved and doubled spaces, widths and runs, 10 or 40 um for 20,
octagon or square growth, dropped NWell, pSD, contact or IND terms, `<` for `<=`) were each caught
by these tests (build/w-rules/mutate.sh, not committed). On a GDS of combined cases the kit's deck
(`run_drc.py --mp=1 --no_density --no_offgrid`) and the script agreed marker for marker (LU.b 2,
M1.e 1, M1.f 1, M3.f 1, M5.e 1, TM2.bR 1, none on a Metal2 pair at exactly 0.24 um).

### Design failures met while drawing (cause; fix)

1. pSD.k (least pSD area 0.25 um2) on 0.30 x 0.40 um substrate ties; fix: 0.5 um squares.
2. Act.d (least Activ area 0.122 um2) on 0.30 um well ties; fix: 0.4 um squares.
3. Gat.d: a dogbone for a contact beside a gate narrower than 0.30 um came 0.04 um from the gate
   poly at 0.11 um contact-to-gate; fix: 0.14 um wherever a dogbone is drawn.
4. An analog configuration with the area row alone ends in `ERROR spec: no binding row is measured
   by a bench`; fix: the leak bench gives the core two rows of its own (a plain hold deck first;
   the leak bench replaced it, since it already holds both patterns asleep on the extracted core).
5. A clamp of L = 80 um in one straight line needs a core at least 81 um wide (3,545 um2 with the
   longer cell); narrower tie columns, FOOT's contact inside the array's height and a tighter top
   strip brought it to 3,476 um2. The clamp fits without widening the core up to about 41 um with
   the first cut's cell.
6. Act.b and M1.b: moving the tie columns put the clamp's source contact over a row-15 bitline
   contact; fix: the clamp sits 0.45 um above the array.
7. NW.e at the array's ends: a 0.4 um well tie in a 0.8 um tie column had 0.2 um of NWell beside
   it; fix: 0.3 x 0.5 um.
8. `db.Region(...).enlarged` does not exist in KLayout 0.30 (Box has it); the rule script takes the
   substrate extent from the cell's box.

## Crossings

Each block's shortest bench was run once, outside CI, at the crossings that the specification's
ranges allow. The crossings are the base corner with one condition moved by `--at`: (1) ss, 1.08 V,
0 C, which is ss_cold itself; (2) ss, 1.08 V, 70 C; (3) ff, 1.08 V, 70 C; (4) ff, 1.32 V, 0 C. Case
(5) swaps the passives against the transistors (ff with res and cap wcs, ss with res and cap bcs).
Each run has its own folder under build/w-crossings/ (not committed). The benches with the
bitcell or the source-bias generator ran with the chosen sizes of the sizing round, which the
extracted core of the leak and macro runs has too:

| device | W/L (um) |
|---|---|
| bitcell PMOS loads MPL, MPR | 0.15/1.0 |
| bitcell pull-downs MNL, MNR | 0.40/0.13 |
| bitcell access MAL, MAR | 0.15/1.2 |
| footer MF | 12/0.13, 8 fingers |
| clamp MC | 0.15/50 |

### Commands

| crossing | arguments |
|---|---|
| 1 | `--corner ss_cold` |
| 2 | `--corner ss_cold --at temp=70` |
| 3 | `--corner ff_hot --at vdd=1.08` |
| 4 | `--corner ff_hot --at temp=0` |
| ff_hot (reference) | `--corner ff_hot` |

The periphery ran as `signoff sim signoff/rhivel.toml rowdec senseamp ctrl ARGUMENTS -j 3 --out
build/w-crossings/cN_periph`. The other benches ran one at a time as `signoff sim
signoff/rhivel.toml BENCH ARGUMENTS -j 1 --out build/w-crossings/cN_BENCH`. The sbgen bench
additionally needs `--schematic`, and snm takes `--samples 5` (seeds 1 to 5).

### Row decoder (`rowdec`)

Only decode_errors is checked by the bench. The budget is 0.6 ns from WLEN to WL15 at ss_cold.

| crossing | t_wlen_wl15_ns | wl_off_ns | wl_other_sync_pct | wl_other_late_pct | decode_errors | i_leak_na |
|---|---|---|---|---|---|---|
| 1 ss 1.08 V 0 C | 0.5139 | 0.8568 | 0.1375 | 102.8 | 0 | 0.1507 |
| 2 ss 1.08 V 70 C | 0.5211 | 0.866 | 0.1516 | 102.1 | 0 | 1.366 |
| 3 ff 1.08 V 70 C | 0.3482 | 0.5431 | 0.1831 | 103.5 | 0 | 47.72 |
| 4 ff 1.32 V 0 C | 0.2344 | 0.3668 | 0.1886 | 103.9 | 0 | 7.875 |
| ff_hot (reference) | 0.2477 | 0.3898 | 0.211 | 103.5 | 0 | 58.57 |

### Sense amplifier (`senseamp`)

Only sa_errors is checked by the bench. The budget is 0.4 ns to resolve 100 mV at ss_cold.
offset_mv is the offset of the nominal device, with no mismatch.

| crossing | t_sae_q_ns | split_mv | sl_split_mv | q_glitch_mv | write_droop_mv | i_hold_na | i_lat_na | offset_mv | sa_errors |
|---|---|---|---|---|---|---|---|---|---|
| 1 ss 1.08 V 0 C | 0.2521 | 99.76 | 86.7 | 30.23 | 0.067 | 0.008256 | 1.087 | -0.704 | 0 |
| 2 ss 1.08 V 70 C | 0.2563 | 99.55 | 86.79 | 30.91 | 0.117 | 0.1429 | 2.273 | -0.236 | 0 |
| 3 ff 1.08 V 70 C | 0.1604 | 99.14 | 89.43 | 88.72 | 0.096 | 9.969 | 31.9 | 0.845 | 0 |
| 4 ff 1.32 V 0 C | 0.1081 | 98.74 | 89.02 | 113 | 0.039 | 0.8919 | 5.793 | -0.245 | 0 |
| ff_hot (reference) | 0.1141 | 98.44 | 87.58 | 149.6 | 0.08 | 12 | 39.24 | 0.836 | 0 |

### Control (`ctrl`)

Only ctrl_errors is checked by the bench. The plan puts SAE at 2.5 ns at ss_cold.

| crossing | t_wlen_ns | t_wen_ns | t_sae_ns | t_pre_off_ns | t_wl_pre_ns | t_a_ns | m_a_wlen_ns | t_foot_ns | t_wl_foot_ns | m_pre_glitch_ns | t_iso_sae_ns | i_static_na | ctrl_errors |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 ss 1.08 V 0 C | 1.064 | 1.151 | 2.574 | 0.9369 | 0.6078 | 0.5204 | 0.5379 | 0.7961 | 10.38 | 0.1663 | 0.2919 | 56.64 | 0 |
| 2 ss 1.08 V 70 C | 1.062 | 1.149 | 2.678 | 0.9352 | 0.6015 | 0.517 | 0.5392 | 0.7963 | 10.37 | 0.1661 | 0.2888 | 94.41 | 0 |
| 3 ff 1.08 V 70 C | 0.676 | 0.7322 | 1.824 | 0.5997 | 0.3698 | 0.3279 | 0.3449 | 0.5134 | 10.23 | 0.0973 | 0.1845 | 545.7 | 0 |
| 4 ff 1.32 V 0 C | 0.4577 | 0.4939 | 1.23 | 0.408 | 0.2495 | 0.2258 | 0.2298 | 0.3516 | 10.16 | 0.0662 | 0.1192 | 162.8 | 0 |
| ff_hot (reference) | 0.4774 | 0.5154 | 1.339 | 0.4256 | 0.2584 | 0.2337 | 0.2421 | 0.3667 | 10.16 | 0.0691 | 0.1247 | 656.9 | 0 |

### Source-bias generator (`sbgen --schematic`)

| crossing | vsl_sleep_mv | i_array_na | foot_off_na | t_wake_ns | vsl_read_mv |
|---|---|---|---|---|---|
| 1 ss 1.08 V 0 C | 190.7 | 0.2916 | 0.000842 | 0.1766 | 11.69 |
| 2 ss 1.08 V 70 C | 171.4 | 0.991 | 0.06447 | 0.1698 | 10.96 |
| 3 ff 1.08 V 70 C | 309.5 | 32.15 | 5.439 | 0.2134 | 14.91 |
| 4 ff 1.32 V 0 C | 221.4 | 8.914 | 0.2008 | 0.1242 | 18.78 |
| ff_hot (reference) | 337.6 | 38.24 | 5.698 | 0.1742 | 17.53 |

### Bitcell leakage (`cell_leak`)

The table gives one cell's currents in pA at VSL 0, 0.3 and 0.4 V and the shares at VSL 0 in %. No
cell_lost was printed at any crossing.

| crossing | I total, VSL 0 | I total, 0.3 V | cell ratio, 0.3 V | I total, 0.4 V | cell ratio, 0.4 V | k_pd, 0.3 V | k_pl, 0.3 V | gate share, VSL 0 | access share, VSL 0 |
|---|---|---|---|---|---|---|---|---|---|
| 1 ss 1.08 V 0 C | 3.474 | 0.6122 | 5.675 | 0.3163 | 10.98 | 5.122 | 1.002 | 83.0 | 15.6 |
| 2 ss 1.08 V 70 C | 39.42 | 2.155 | 18.29 | 1.459 | 27.02 | 4.243 | 1.001 | 10.4 | 79.4 |
| 3 ff 1.08 V 70 C | 3853 | 129.2 | 29.83 | 94.6 | 40.73 | 3.756 | 1.002 | 1.0 | 89.3 |
| 4 ff 1.32 V 0 C | 308.2 | 23.93 | 12.88 | 14.73 | 20.93 | 4.136 | 1.001 | 25.3 | 68.6 |

### Array standby (`leak`, drawn and extracted core)

The rows are leak_state and retained at every crossing. The rows leak_ratio (at least 4),
leak_ratio_8 and i_array_standby are bound to ff, 1.32 V, 70 C. The last data row below is `make
leak CORNER=ff VDD=1.32 TEMP=0`, run as `signoff sim signoff/rhivel.toml leak --corner ff_hot --at
vdd=1.32 --at temp=0`, which prints every figure.

| crossing | state_errors | i_on_na | i_off_na | ratio | vsl_mv | vsl_inverse_mv | vsl_outside_window_mv | bits_lost | foot_share_pct | c_vsl_pf |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 ss 1.08 V 0 C | 0 | 0.2812 | 0.8839 | 3.143 | 189.5 | 189.5 | 0 | 0 | 0.3 | 1.233 |
| 2 ss 1.08 V 70 C | 0 | 0.9733 | 10.07 | 10.35 | 170.6 | 170.6 | 0 | 0 | 6.61 | 1.23 |
| 3 ff 1.08 V 70 C | 0 | 32.02 | 984.3 | 30.74 | 308.9 | 308.9 | 0 | 0 | 16.97 | 1.251 |
| 4 ff 1.32 V 0 C | 0 | 8.635 | 79.28 | 9.181 | 219.1 | 219.1 | 80.92 | 0 | 2.31 | 1.283 |
| make leak ff 1.32 V 0 C | 0 | 8.635 | 79.28 | 9.181 | 219.1 | 219.1 | 80.92 | 0 | 2.31 | 1.283 |
| ff_hot (reference) | 0 | 37.97 | 1050 | 27.66 | 336.4 | 336.4 | 0 | 0 | 14.98 | 1.27 |

### Cell SNM (`snm --samples 5`)

The hold rows need mean - 4 sigma >= 60 mV, the read row needs mean - 3 sigma >= 80 mV, and
snm_vsl_still allows at most 5 mV. Five samples only check the trend. The sigmas come from the same
five seeds.

| crossing | samples | hold mean (mV) | hold sigma | hold mean - 4 sigma | read mean (mV) | read sigma | read mean - 3 sigma | VSL asleep (mV) | VSL reading (mV) | VSL moved max (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 ss 1.08 V 0 C | 5 | 388.4 | 4.38 | 370.9 | 291.3 | 10.24 | 260.6 | 188.9 | 11.7 | 0.0000 |
| 2 ss 1.08 V 70 C | 5 | 371.4 | 4.16 | 354.7 | 287.4 | 8.96 | 260.5 | 171.5 | 11.0 | 0.0000 |
| 3 ff 1.08 V 70 C | 5 | 283.4 | 3.87 | 267.9 | 237.4 | 6.74 | 217.1 | 315.4 | 15.0 | 0.0000 |
| 4 ff 1.32 V 0 C | 5 | 393.3 | 3.57 | 379.1 | 309.8 | 6.81 | 289.4 | 221.7 | 18.8 | 0.0000 |
| ff_hot (reference) | 5 | 338.7 | 3.94 | 322.9 | 281.2 | 6.13 | 262.8 | 343.2 | 17.6 | 0.0000 |

### Whole macro (`macro`, extracted core, C only)

The rows are pattern, t_access, wake_vsl, wake_read, wake_cycles, function_tt, macro_start, q_hold
and sleep_discard. Crossing 1 is the ss_cold run `signoff sim signoff/rhivel.toml macro --corner
ss_cold --out DIR` (a run folder of its own).

| crossing | start_errors | pattern_errors | t_access_ns | wake_cycles | wake_errors | wake_vsl_mv | split_mv | q_hold_errors | discard_errors | vsl_sleep_mv | vsl_outside_window_mv | sae_count |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 ss 1.08 V 0 C | 0 | 0 | 2.815 | 2 | 0 | 0 | 377.6 | 0 | 0 | 189.5 | 0 | 9 |
| 2 ss 1.08 V 70 C | 0 | 0 | 2.919 | 2 | 0 | 0.001 | 338.7 | 0 | 0 | 170.6 | 0 | 9 |
| 4 ff 1.32 V 0 C | 0 | 0 | 1.343 | 2 | 0 | 0.004 | 446.7 | 0 | 0 | 219.1 | 80.92 | 9 |
| make sim ff 1.08 V 0 C | 0 | 0 | 1.893 | 2 | 0 | 0.004 | 410.2 | 0 | 0 | 174.7 | 125.3 | 9 |

Commands: `signoff sim signoff/rhivel.toml macro --corner ss_cold --at temp=70 -j 1 --out
build/w-crossings/c2_macro` (19.3 CPU-minutes), `... macro --corner ff_hot --at temp=0 -j 1 --out
build/w-crossings/c4_macro` (18.8 CPU-minutes) and, for `make sim CORNER=ff VDD=1.08 TEMP=0`,
`... macro --corner ff_hot --at vdd=1.08 --at temp=0 -j 1 --out build/w-crossings/make_sim_ff_1v08_0c`
(18.4 CPU-minutes). All three printed every figure, and every row was met. signoff words this as
"met on the schematic" because the periphery is still schematic. The core was the extraction of
build/layout/core.gds.

### Passives against transistors (crossing 5)

No netlist holds a kit passive. A search of build/xschem, spice/, xschem/, benches/, the extracted
core (build/extracted/core.spice and each run's netlists/core.spice) and the kit-cell netlists for
rppd, rsil, rhigh, cap_cmim, cap_rfcmim, ptap1, ntap1, Rparasitic, cparasitic and the other kit
devices finds nothing. The only devices are sg13_lv_nmos, sg13_lv_pmos and the sg13g2_* cells, plus
plain R and C (bench wiring and the extracted capacitances). The kit's res and cap corners set only
rsh_*, res_* and cap_* parameters, which are read by resistors_mod.lib and capacitors_mod.lib alone.
The diode corner follows the process.

The check used scratch configurations made from signoff/rhivel.toml with the include replaced by
corners: build/w-crossings/cfg/passives.toml (ff_hot, ss_cold, ff_rcwcs, ss_rcbcs), ff_rcwcs.toml
(the name ff_hot with res and cap wcs) and ss_rcbcs.toml (the name ss_cold with res and cap bcs).
Each pair below gives identical figures. The decks differ only in the cornerRES, cornerCAP and cornerHBT lines.

| bench, command | ff_hot against ff with res and cap wcs | ss_cold against ss with res and cap bcs |
|---|---|---|
| rowdec, senseamp, ctrl: `signoff sim build/w-crossings/cfg/passives.toml rowdec senseamp ctrl --corner ff_hot,ff_rcwcs,ss_rcbcs -j 3` (ss_cold from crossing 1) | every figure equal (for example t_wlen_wl15_ns 0.24766, t_sae_ns 1.3393) | every figure equal (t_wlen_wl15_ns 0.51389, t_sae_ns 2.5741) |
| leak: `signoff sim build/w-crossings/cfg/ff_rcwcs.toml leak --corner ff_hot` and `.../ss_rcbcs.toml leak --corner ss_cold`, against `.../passives.toml leak --corner ff_hot,ss_cold` | i_on_na 37.965, i_off_na 1050, ratio 27.658, vsl_mv 336.38 in both | i_on_na 0.2812, i_off_na 0.8839, ratio 3.1434, vsl_mv 189.54 in both |

### What the crossings found

No bench check and no row that applies at a crossing was missed, so no block needed mending and
no case became a row. The rowdec_late_address case (other wordline at 102 to 104% with the address
0.3 ns late) stays listed at every crossing, as at the five corners. Found on the way, and mended:

1. The leak bench stopped at a corner name other than the five, because the VSL design windows were
   keyed by corner name and a missing name raised an error. The window is now reported only for a
   corner that has one, at that corner's own supply and temperature (at ff, 1.32 V, 0 C the ff_hot
   window would have flagged a VSL of 219 mV that gives a ratio of 9.2).
2. The hold SNM's sigma, 3.6 to 4.4 mV over five samples, fell under signoff's guess at a missing
   unit prefix (150 mV x 10^-1.5 = 4.74 mV), so those rows read "not measured"; the snm bench now
   lists hold_snm_mv under as_printed, since it is printed in mV. The 50-sample sigmas of the
   sign-off run are 5.1 to 7.8 mV.
3. The sbgen bench probes the footer and the clamp by name, which the extraction renumbers; it is
   a design run on the schematic core (`--schematic`) and says so.

Two facts for the datasheet, not misses:

- The slowest read is at ss, 1.08 V, 70 C (2.919 ns against 2.815 ns at ss_cold; limit 5 ns): the
  control's SAE chain of kit delay cells is 0.10 ns slower hot while WLEN does not move, and the
  split at SAE falls from 378 to 339 mV. SAE is past the plan's 2.5 ns at both ss crossings (a
  budget, not a row).
- The standby ratio is 3.14 at ss_cold, where gate tunnelling is 83% of a cell's bias-off current
  and the bias cuts it only about 3.6 times. The ratio row binds at ff, 1.32 V, 70 C (27.7); the
  fourfold cut is not a promise at every corner.

The control figures above were taken with the kit buffers on the bench's inputs; the first cut's
control table below predates them (ss_cold t_wlen 0.985 against 1.064 ns now, t_sae 2.495 against
2.574 ns).

## Design runs of the first cut (benches that no locked row uses)

### One cell's four sleep-leakage terms at ff_hot
`signoff sim signoff/rhivel.toml cell_leak --corner ff_hot`. One bitcell holding Q=1, WL low, both
bitlines at VDD; VSL from a source. Currents in pA; k = bias-off current / bias-on current.

| VSL | I_pd (off pull-down) | I_ax (0-side access) | I_pl (off load) | I_g (rest: gate) | total | k_pd | k_ax | k_pl | k_g | cell ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| 0 (bias off) | 568.2 | 238.0 | 67.9 | 156.1 | 1030.2 | | | | | |
| 0.30 V | 155.9 | 0.044 | 67.5 | 33.7 | 257.2 | 3.65 | 5360 | 1.01 | 4.63 | 4.01 |
| 0.40 V | 103.9 | 0.0025 | 67.4 | 19.0 | 190.3 | 5.47 | 94600 | 1.01 | 8.22 | 5.41 |
| 0.50 V | 69.7 | 0.0001 | 67.2 | 10.4 | 147.3 | 8.16 | ~10^6 | 1.00 | 15.0 | 6.99 |

Read: the access term is gone once VSL is above 0.3 V; the pull-down's cut k_pd (3.6 to 8) is larger
than the plan's 2 to 4; the PMOS load (0.15/0.50) is not cut at all (k_pl = 1.0: a long PMOS has no
DIBL to lose) and is 6.6% of the bias-off current, over the 5% budget. It sets the ceiling of the
ratio: at VSL 0.5 V the load alone is 46% of the bias-on current. The lever for the ratio-8
stretch row is a longer load (L 1 um halves I_pl) together with VSL near 0.45 V at ff_hot.

### The source-bias generator with the array at five corners
`signoff sim signoff/rhivel.toml sbgen --corner C` (footer 24/0.13 in 8 fingers, clamp 0.15/40,
VSL wiring estimated at 5 ohm a row and 1 ohm of spine).

| corner | VSL asleep (mV) | array current, bias on (nA) | footer off-current (nA) | footer share | wake: FOOT 50% to VSL < 30 mV (ns) | VSL, whole row reading (mV) |
|---|---|---|---|---|---|---|
| tt | 190.1 | 3.06 | 0.27 | 8.8% | 0.097 | 24.6 |
| ss_cold | 181.8 | 0.24 | 0.002 | 0.9% | 0.117 | 16.5 |
| ff_hot | 347.9 | 56.65 | 13.69 | 24.2% | 0.108 | 35.4 |
| sf_hot | 254.1 | 8.08 | 0.71 | 8.8% | 0.134 | 19.6 |
| fs_hot | 243.2 | 18.87 | 5.14 | 27.3% | 0.117 | 23.7 |

Read: VSL does not climb toward the cold and 1.08 V corners as the plan feared: the clamp
works in moderate inversion, where its current falls with the array's, so VSL sits lowest where
hold is hardest (182 mV at ss_cold) and highest at ff_hot (348 mV), where the ratio needs it. The
footer's off-current is 24% of the bias-on current at ff_hot and 27% at fs_hot, over the 20%
budget; the footer's drop for a whole row reading (DC, bitlines held at VDD) is 35 mV at ff_hot,
over the planned 20 mV. A footer a little narrower with the row's read current cut (wordline off
once SAE fires) moves both the right way.

Device facts met while sizing (scratch I-V runs of single devices at each corner):
- NMOS off-current at Vgs = 0 rises with L in this kit (halo implants): 10 um at VDS 0.4 V, ff_hot:
  9.9 nA at L 0.13, 31.8 nA at L 0.20, 61.8 nA at L 0.30. Footers and off NMOS stay at minimum L.
- A diode-connected clamp at 0.3 to 0.5 V is in moderate inversion: W/L = 0.15/4 sinks 503 nA at
  0.4 V at ff_hot, so the clamp needs W/L near 1/270 (0.15/40) for the array's 50 nA.

### Row decoder: `signoff sim signoff/rhivel.toml rowdec --corner C`
192 devices. Wordlines loaded as in the array (16-section RC, real access devices on WL0, 14, 15).

| corner | WLEN to WL15 at column 15 (ns) | WLEN fall to WL15 < 10% (ns) | other WL, address with WLEN (%) | other WL, address 0.3 ns late (%) | decode errors | decoder leakage (nA) |
|---|---|---|---|---|---|---|
| ss_cold | 0.514 | 0.857 | 0.14 | 102.8 | 0 | 0.15 |
| tt | 0.336 | 0.540 | 0.16 | 104.0 | 0 | 2.16 |
| sf_hot | 0.423 | 0.681 | 0.16 | 103.3 | 0 | 16.3 |
| fs_hot | 0.429 | 0.691 | 0.16 | 101.7 | 0 | 8.08 |
| ff_hot | 0.248 | 0.390 | 0.21 | 103.5 | 0 | 58.6 |

The case "address 0.3 ns after WLEN" fails at every corner and stays in the bench as a listed miss
(signoff/pending, `rowdec_late_address`): a static decoder cannot tell a stale address from a new
one, so the old row rises for as long as the address lags; it absorbs about 45 ps at ff_hot. The
control block meets the requirement this sets: its WLEN comes 0.24 ns (ff_hot) to 0.54 ns (ss_cold)
after the last address bit (ctrl bench, `m_a_wlen_ns`).

### Sense amplifier: `signoff sim signoff/rhivel.toml senseamp --corner C`
25 devices; offset from `--samples 20` (seeds 1 to 20) at tt and ss_cold.

| corner | SAE to Q, 100 mV split, 10 fF (ns) | errors (reads, write isolation) |
|---|---|---|
| ss_cold | 0.252 | 0 |
| tt | 0.161 | 0 |
| sf_hot | 0.206 | 0 |
| ff_hot | 0.114 | 0 |
| fs_hot | 0.199 | 0 |

Offset sigma 6.94 mV at tt and 6.84 mV at ss_cold (20 samples each; budget 10 mV). During a read the
latch node rides on the bitline and adds about 10 fF to it (0.86 fF with BLSEL_N high).

### Control: `signoff sim signoff/rhivel.toml ctrl --corner C`
50 kit cells. ctrl_errors = 0 at all five corners over a 12-edge sequence (wake, reads and writes,
SLEEP at the hold limit, a write with SLEEP high rejected). A planted fault in a copy (the term
"SLEEP low at the edge before" removed) gave 8 errors, all at the wake edges.

| figure (ns) | ss_cold | tt | sf_hot | ff_hot | fs_hot |
|---|---|---|---|---|---|
| CLK to wlen | 0.985 | 0.619 | 0.781 | 0.441 | 0.787 |
| CLK to sae | 2.495 | 1.689 | 2.147 | 1.303 | 2.141 |
| CLK to pre_n rising | 0.858 | 0.543 | 0.684 | 0.389 | 0.688 |
| wlen falling to pre_n falling | 0.608 | 0.375 | 0.459 | 0.259 | 0.487 |
| last address bit to wlen | 0.537 | 0.335 | 0.435 | 0.242 | 0.423 |
| wake edge to FOOT at 90% (80 fF) | 0.716 | 0.459 | 0.566 | 0.330 | 0.587 |

The control block leaks 0.66 uA at ff_hot asleep (56 nA at ss_cold); the specification's array
standby figure leaves the periphery out, but an SoC sees it (clock gating in sleep is open).

## Design failures met in the first cut (cause; fix)

Integration, bitcell, sbgen, colper and benches:
1. xschem exited 10 with a good netlist: the symbol's pins were `in` where the schematic has iopin
   (inout); fix: every pin inout in both.
2. Two `--tcl` options: xschem keeps only the last, so `set top_is_subckt 1` was lost and the
   netlist came out with `**.subckt`; fix: one `--tcl 'set top_is_subckt 1; set undo_type memory'`
   (Makefile; the Makefile also fails a netlist without `.subckt`).
3. The whole macro's operating point lost every `.nodeset` to gmin stepping: cells, registers and
   output latches came out metastable at about 0.5 V, READY high, 0.93 mA from VDD; fix: `.ic` on
   the array's 1-nodes only (the 0-nodes and VSL stay free and settle
   at the clamp level: VSL 190 mV at tt, the same as the leak bench), `.ic` on the registers'
   slave nodes and the output latches. The leak and snm benches keep `.nodeset`, and their post
   scripts check every bit.
4. Control-section vectors are lost when an analysis makes a new plot, and `{vdd}` is not expanded
   inside `.control`; fix: values carried in `set` variables, the supply read from `v(vdd)`.
5. SNM refused real butterflies as non-monotone: the simulator's last digits wiggle by microvolts;
   fix: rises under 1 mV are flattened (rhivel/measure.py, MONOTONE_TOL_V), larger ones refused.
6. A monostable butterfly (gain under one) scored a margin: the rotated curves still differ on both
   sides of their single crossing; fix: a margin needs the metastable crossing where curve A passes
   from above curve B to below it; without it the SNM is 0 (known-answer test).
7. The footer's first sizing at L 0.2 to 0.3 um leaked 3 to 6 times more than at 0.13 um (the kit's
   halo implants); fix: minimum L.
8. The PMOS load's leakage is not cut by the bias at all (k_pl = 1.0) and caps the ratio; recorded
   for the sizing round (longer L), see the cell_leak run above.
9. The macro bench took 15 CPU-minutes at tt with `reltol=1e-4`, and a 45 ns slice 2.4 minutes;
   `reltol=1e-3` (gear) gave the same figures at tt in 14.8 minutes, while the 1e-4 run had not
   finished after 35 minutes; the macro and power decks use 1e-3 (the other benches keep 1e-4).

Sense amplifier:
10. A precharge PMOS gated by SAE alone fed about 1 uA into the falling bitline during evaluation
    and cost 18 mV of a 100 mV split at ss_cold; fix: each precharge is two PMOS in series, gated
    by SAE and by BLSEL (the inverse of BLSEL_N).
11. A NAND SR output latch took 0.55 ns from SAE to Q at ss_cold (the winning node dips and
    recovers slowly); fix: an output stage driven straight from the latch nodes through skewed
    inverters, with a weak keeper: 0.25 ns.
12. A long-channel latch (L 0.4) regenerated slowly (79 ps at ss_cold); fix: the same area at
    L 0.25 to 0.30.
13. Offset sigma 8.5 mV at tt with a 2.4/0.25 pair; fix: 3.0/0.30 pair and 1.6/0.30 loads: 6.9 mV.
14. 0.5 um isolation let the latch nodes lag the bitlines by about 15 mV; fix: 1.0 um.
15. A `.nodeset` on Q did not hold under mismatch in one sample; fix: `.ic` on Q and QB in the bench.

Row decoder:
16. A same-instant address race reached 10.5 to 11% at ff_hot: a falling predecode line lagged
    the enable by 60 ps; fix: NAND2 0.8/0.8 and line inverter NMOS 1.6 um: 0.21%.
17. WLEN to WL15 took 0.574 ns at ss_cold (4% inside the budget); fix: the lower two NAND3 NMOS
    0.9 um and a retapered enable buffer: 0.514 ns.
18. The decoder leaked 85 to 92 nA at ff_hot, mostly the off driver PMOS at L 0.13; fix: drivers'
    PMOS at L 0.20 and the other idle-off PMOS at 0.15: 59 nA.
19. The bench's decode sweep stepped faster than a wordline falls at ss_cold (0.86 ns); fix: 5 ns
    steps.

Control:
20. pre_n rose after wlen at tt (0.686 against 0.684 ns) through a nand4 and inv_4; fix: tapered
    drivers and the access decision registered (`acc_q = FF(CE & !SLEEP & !slp_q)`, equal at every
    edge to ce_q & !slp_q & !slp_q2), so pre_n passes one nand2 and an inv_8.
21. An and3 after the registers raced the delay taps; fix: the same decision computed before the
    flip-flop (as above).
22. The sleep register's Q_N was slowed by the READY and FOOT buffers; fix: both driven from Q
    through inverters.
23. SAE came at 2.72 ns at ss_cold against the plan's 2.5 ns; fix: one dlygate4sd3 replaced by an
    sd2: 2.495 ns.

## The SNM known answer (tests/test_measure.py)

Two equal piecewise-linear inverters with rails 0 and V, trip at V/2 and slope -g (g > 1), flat
outside [x_a, x_b] = [V/2 - V/(2g), V/2 + V/(2g)]. In the lobe with Q low, a square [a, a+s] x
[b, b+s] fits when its top-right corner lies under curve A, b + s <= f(a + s), and its bottom-left
corner right of curve B, a >= f(b) (the other two corners follow for monotone curves). With the
bottom-left corner on the vertical part of B (a = 0, b >= x_b) the top-right corner gives
s <= V - b <= x_a while s <= x_a, and s(1 + g) <= V - b + g x_a <= x_a (1 + g) beyond it; on the
sloped part of B the bound grows with b up to b = x_b, the same point. So the SNM is
x_a = (V/2)(1 - 1/g): V/2 for ideal inverters, 0 at g = 1. The test checks g = 2, 4, 10 and 50,
and a halved margin fails it (fault `halved_margin`).

## The wake sequencer

rtl/wake_seq.sv holds three state registers on the falling clock edge with an asynchronous
active-low reset (RST_N): awake, powered and q_open (Deep sleep, The sequencer, below). Its inputs
are the always-on SLEEP and DSLP registers, the one register each that decides a sleep or
deep-sleep edge; it samples no pin. FOOT, READY, the precharge release and the wordline clamps'
release follow awake, so a sleep edge N drops READY and FOOT and clamps the wordlines at the falling
edge of cycle N, when every wordline has been off since the falling edge of N-1, and a wake edge 1
raises them at the falling edge of cycle 1, 10 ns ahead of the first accepted access at edge 2.
The precharge hold resets the control's access register (sg13g2_dfrbp_1 RESET_B through an
inverter), so no access starts while the sequencer is asleep or in reset.

In the macro, power, deep and ctrl decks the sequencer runs in d_cosim under Icarus (spice/aon.sp,
compiled by `make rtl` into build/rtl/wake_seq.vvp): one input vector (the always-on clock, RST_N,
slp_q, dslp_q) through adc_bridge at VDD/2 with 10 ps delays, d_cosim's own delay 0.2 ns (about
the hardened register's clock-to-Q), one output vector of seven through dac_bridge at 0 and VDD
with 0.1 ns edges and an unknown at VDD/2. FOOT, READY and the precharge hold leave through buf_1
drivers, the header's gates and the clamps' enables through inv_1, all on VDD.

| figure | bench | what it shows |
|---|---|---|
| seq_unknowns | macro | outputs of the sequencer at neither level 0.2 ns before every clock edge after RST_N is released (an unknown sits at VDD/2) |
| sleep_order_ns | macro | from the hold-limit read's wordline (WL14 after edge 12) below 10% of VDD to the first of FOOT below 90% and the precharge hold above 10% |
| start_errors | macro | includes the three outputs in their reset state 0.5 ns before RST_N is released |
| state_errors, seq_unknowns | deep | the deep bench's states and the sequencer's outputs at a known level before every clock edge after RST_N is released |

The macro and power benches start the clock three periods ahead of edge 1 (idle edges at 0, 20 and
40 ns), so that the sequencer takes its reset state at the falling edge at 10 ns, turns the header
on at 30 ns and, in the power bench, wakes at 50 ns; RST_N is released at 15 ns. The deep bench's
operating point is deep sleep itself, with RST_N released at 45 ns.

### The sequencer's benches (`seq`)

benches/seq_run.py compiles tb/wake_seq_tb.sv and tb/wake_seq_reset_tb.sv with rtl/wake_seq.sv in
Icarus (iverilog -g2012) and runs them with vvp. The testbench holds the control's sleep register
(not reset) and its access decision (CE and SLEEP at the edge, SLEEP at the edge before, the access
register held reset by the precharge hold, as in spice/ctrl.sp).

| bench | what it does | figures |
|---|---|---|
| wake_seq_tb | the macro bench's SLEEP timings, SLEEP 0.5 ns after either clock edge, a SLEEP pulse over a falling edge only, SLEEP toggling at the hold and the setup limit, every mode change between active, sleep and deep sleep with SLEEP and DSLP moving alone, together and 0.5 ns after either edge, resets asleep, awake, in deep sleep, mid-cycle, across edges and during a wake; 2958 checks | checks, failures |
| wake_seq_reset_tb | SLEEP high, DSLP low, no clock, reset held then released; deep sleep in reset, the weak leg alone after the first falling edge, awake after the second | unknown_outputs, reset_failures |

The checks: deep sleep at once in reset; before each edge, every output against a reference model
of the three states fed by the registered SLEEP and DSLP; READY against the access decision; FOOT
never falls with a wordline on; every wordline sees FOOT high and the precharge released; Q never
released in deep sleep; the header's strong leg never on in deep sleep or in the clamped cycles
after it; no X or Z after reset. Run: `signoff sim signoff/rhivel.toml seq flow -j 1` on this tree
(build/r5/seqflow): 2958 checks, 0 failures, 0 unknown outputs. Planted fault `seq_sync_reset`
(the reset left out of the flip-flops' event list) gave failures 97 and unknown outputs 53 in a
copy of the tree; `seq_early_release` (the wake no longer waits a cycle for the header) 146
failures. In the first cut of the single-register sequencer, other slips tried in a scratch copy,
none kept: state sampled on the rising edge (33 failures), `pre_hold = awake` (146),
`ready = !sleep_q` (29).

### The sequencer through the OpenROAD flow (`flow`)

flow/flow.py takes rtl/wake_seq.sv through the kit's stock ORFS flow (ihp-sg13g2, work in
build/flow/) and judges the final layout in its own OpenROAD session at each corner (flow/judge.tcl):
the kit's nominal extraction rules with capacitance x1.12 (slow) and x0.88 (fast), the SDC
(flow/wake_seq.sdc), 5% derates, one corner's Liberty loaded at a time (slow 1.08 V 125 C, fast
1.32 V -40 C). RST_N, sleep_q and dslp_q have the pins' 1 ns setup and 0.5 ns hold as input
delays at the falling edge that samples them; each of the seven outputs drives its driver's input
as its load.

| figure (`signoff sim signoff/rhivel.toml seq flow -j 1`, build/r5/seqflow) | value |
|---|---|
| DRC, antenna, unrouted | 0, 0, 0 |
| setup slack slow / fast | 8.465 / 8.782 ns |
| hold slack slow / fast | 0.404 / 0.170 ns |
| cells, area | 26, 324.78 um2 |
| run time (seq and flow) | 71 s wall, 0.8 CPU-minute |

The three-register sequencer's worst slack, 0.170 ns hold at the fast corner, is the path from
powered to awake, two registers on the same falling edge. The single-register first cut had 9
cells, 107 um2 and 0.588 ns (its worst hold, against the SDC's 0.5 ns input budget).

What the flow needed: both corners repaired (CORNERS = slow fast, HOLD_SLACK_MARGIN 0.1), the SDC
read again after the tree (SKIP_CTS_REPAIR_TIMING with flow/post_cts.tcl), tracks of 0.48 x 0.42
and a routing layer adjustment of 0.3, fill with no decaps, clusters of 8. The tree builder skips
the clock (one sink): the inverter that Yosys puts ahead of the falling-edge register is the whole
tree, 0.044 ns of mean arrival in the first cut, which the SDC adds to its port budgets; sleep_q
and dslp_q really change a clock-to-Q after the rising edge, about 10 ns ahead of the falling edge.

### Design failures met with the sequencer (cause; fix)

- PDN-0185 on the first floorplan: a 39 um core is too narrow for the platform's TopMetal1 straps
  (75.6 um pitch, 13.6 um offset). Fix: a 60.5 x 60.5 um core (16 rows); the cells fill 3% of it.
- Access decision from SLEEP alone. With a sleep register that reset does not touch, a reset
  released between a falling and a rising edge with SLEEP low left READY low while the access was
  accepted, and the wordline rose with FOOT low (4 failed checks of the testbench). Fix: the
  control holds its access register reset by the sequencer's precharge hold.
- Icarus sees an asynchronous reset only on an event. RST_N already low when the co-simulation
  starts was never seen: the sequencer stayed unknown and d_cosim kept its outputs at the
  operating point's 0, with the precharge hold off (sleep bench, first run: state_errors 1). Fix:
  the clock starts one period ahead of edge 1, so the sequencer takes its reset state at the
  falling edge at 10 ns; the macro bench checks that state before RST_N is released.
- Time reversal in the co-simulation. With d_cosim's delay at 10 ps, the first clean-clone CI run
  (commit b2f0c03) voided the macro bench at ss_cold and sf_hot and the sleep bench at ss_cold:
  "Error: time reversal (3.0306e-08->3.029941388e-08) in Icarus Shim VPI!", 3 to 6 times a run,
  each at a falling clock edge. d_cosim runs Icarus only over accepted time steps, but when Icarus
  answers an input with an output more than d_cosim's delay before the end of the step, d_cosim
  cuts the step back to that output; the solver then retried a shorter step than the cut asked for,
  ending behind the time Icarus had reached. Fix: d_cosim's delay of 0.2 ns, longer than the steps
  around an edge, so the output is scheduled forward and no step is cut (sleep bench at ss_cold: no
  reversal, state_errors 0; macro bench at ss_cold and sf_hot, below).
- $isunknown in Icarus 12 and 13 returns 1 for a concatenation of known bits. Fix: the testbenches
  test each output by reduction XOR (^v === 1'bx).
- fork/join_none inside an automatic task: Icarus 13 ran two consecutive calls with the second
  call's values. Fix: the cycle task has no fork; timed resets are forked inline.

## The leakage and retention model

rhivel/model.py is fitted at each corner by the `model` bench (benches/model_run.py) on one cell
(operating points at VSL 0 to 0.55 V in 110 mV steps, benches/model_cell.sp), the sbgen block
alone (DC sweeps of its VSL pin with the footer off and on, benches/model_sbgen.sp), and 200
separate bitcells with the kit's mismatch section and the seed SNM_SEED = 101 (hold butterflies at
VSL 0 to 0.6 V in 150 mV steps). The bench also runs the extracted core asleep with the
checkerboard (operating point, then 40 ns, benches/model_core.sp) and prints err_pct against it.

| corner (`signoff sim signoff/rhivel.toml model --corner C`) | err_pct | VSL model / core (mV) | i_on model / core (nA) | ratio (model) | hold SNM mean / sigma (mV) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 1.61 | 194.5 / 193.0 | 2.670 / 2.628 | 7.52 | 399.6 / 7.96 | 37.6 |
| ss_cold | 3.41 | 188.8 / 189.5 | 0.2716 / 0.2812 | 3.85 | 391.5 / 5.27 | 46.2 |
| ff_hot | 1.05 | 337.3 / 336.4 | 38.37 / 37.97 | 27.27 | 348.4 / 9.34 | 43.9 |
| sf_hot | 1.12 | 232.6 / 232.0 | 4.927 / 4.872 | 7.46 | 342.5 / 5.98 | 39.5 |
| fs_hot | 0.84 | 242.0 / 241.9 | 13.39 / 13.28 | 23.89 | 315.4 / 8.58 | 38.9 |

Planted circuit fault `clamp_short` (the clamp 0.15/5 in place of 0.15/50, in the schematic and
the layout, LVS clean): the model's VSL at ff_hot falls to 187.6 mV, 112 mV under the window's
0.30 V (own row model_vsl_window), while err_pct stays 0.88%. The pytest faults
`model_halved_term` and `model_swapped_sign` fail 3 and 9 of the 47 tests of tests/test_model.py.

`make yield VSL=0.30 BITS=8192` (tt, 1.2 V, 27 C, 200 draws, seed SNM_SEED): hold SNM 372.1 /
6.72 mV (55.4 sigma), expected failing bits 5.14e-665, about 32 s. Margins of 50 sigma and more are
far beyond 200 draws: read them as no failing bit, not as a rate (the command says so).

### Design failures met while building the model (cause; fix)

1. A DC sweep of the cell's VSL gave 0.383 pA at 0.33 V, ss_cold, against 0.508 pA from an
   operating point: each sweep point starts from its neighbour and stops within reltol of QB, and
   the on pull-down turns that into picoamperes. Tighter tolerances sent the point at 0.44 V
   through gmin stepping to the metastable state. Fix: an operating point at each VSL, as
   cell_leak does.
2. The subthreshold diode form did not fit the clamp: at ff_hot the 0.15/50 device's threshold is
   about 40 mV and its current is square-law across the window (1.0 nA at 60 mV, 24.9 nA at
   300 mV). Fix: the EKV form, Is, Vt and n fitted on a refined grid; worst point 2.7% on the
   clamp and 6.9% on the footer's off current.
3. The first retention check of the cell run used VDD/2; at ss, 1.08 V and VSL 0.55 V a held cell
   has only 0.53 V across it, so a good cell was refused. Fix: (VDD - VSL)/2.
4. The model's bias-off current at ss_cold is 18% over the leak bench's (1.045 against 0.884 nA):
   gate tunnelling, 83% of the cell there, is not one exponential in VSL. The bias-on current,
   which the row judges, is 3.4% low. Left as it is.

The hold-SNM sigma from 200 draws runs 10 to 20% above the snm bench's 50 samples (tt 7.96 against
7.13 mV, ff_hot 9.34 against 7.76), one to two standard errors; no row uses it.

## Datasheet curves (`make plots`)

doc/curves.py writes doc/standby.png, retention.png, butterflies.png and waveforms.png into doc/
(build/plots holds its runs): the model fitted at tt 1.2 V 0, 27 and 70 C and ff 1.32 V 70 C
beside the cell run's transistor points; the hold-SNM fit at tt and fs 1.08 V 70 C; the snm bench
at tt with no mismatch; and the macro bench at tt, from the last sign-off run's folder when it is
there (build/signoff/rhivel), else from its own `signoff sim`. doc/tables.py prints the datasheet's
per-corner tables from a sign-off run's folders.

## Deep sleep

Deep sleep switches the periphery off while the array keeps its data. A PMOS header (xschem/header.sch)
feeds the periphery from a gated rail VDDP: row decoder, column periphery, sense amplifiers and the
control's registers, delay chain and gates. On VDD stay the array with its footer and clamp, and the
always-on control (spice/aon.sp): the SLEEP and DSLP registers with their own clock buffer and reset
tie, the wake sequencer and its drivers, READY's driver. NMOS clamps hold the wordlines (in the row
decoder) and Q (in the sense amplifiers) low while VDDP is off or ramping.

### Sleep current by block, measured first

Before any circuit changed, the sleep bench was made a command (benches/sleep_run.py of commit
05f273a) that prints the current of every transistor terminal on the supply at the run's end, summed
by block (rhivel/supply.py, tests/test_supply.py); the blocks must add up to the supply pin's
current within 2%. PSP prints a transistor's terminal currents in its own frame (its drain is the
higher end of an NMOS, the lower end of a PMOS, and a PMOS's signs are an NMOS's), so the script
prints each transistor's drain and source voltages too. Runs: `signoff sim signoff/rhivel.toml sleep
--corner ff_hot` and `--corner tt` on 05f273a, the macro asleep with the clock stopped.

| block | ff_hot (nA) | tt (nA) |
|---|---|---|
| array with footer and clamp | 38.3 | 2.65 |
| row decoder | 57.3 | 2.29 |
| 16 column peripheries | 39.0 | 1.77 |
| 16 sense amplifiers | 270.1 | 6.46 |
| control's kit cells | 471.7 | 14.87 |
| sequencer's drivers (FOOT buf_8, READY buf_2, hold inverter) | 35.9 | 0.90 |
| whole macro, supply pin, mean over 30 to 60 ns | 913.0 | 29.25 |

The co-simulated sequencer itself draws nothing from the supply. In the control at ff_hot the 21
registers take about 280 nA (dfrbpq_1 12.7 nA, dfrbp_1 13 to 19 nA), the clock buffer (buf_8) 26.4,
the precharge and SAE drivers (inv_8) 22.2 each, the seven delay cells 46, the reset tie 6.0. Of the
913 nA, 838 nA are in blocks that a header can switch off; the array's 38 nA and an always-on part
remain. An always-on set of two dfrbpq_1 registers, a buf_1 clock buffer, a tie and small drivers
comes to about 60 nA at ff_hot before the sequencer's own cells, which left 60 nA for the header's
off current and a goal of 100 nA for the whole macro in reach, the budgets of the plan.

### The circuits

| part | where | devices | why these sizes |
|---|---|---|---|
| header, weak leg | xschem/header.sch | PMOS 10/0.15 um, 2 fingers, gate HDRW_N | about 1.2 mA into the wake's 1.8 pC (VDDP and 32 bitlines, tt), under an access's 2.4 mA peak; alone through the cycle after deep sleep it also feeds the gated control's clock edges |
| header, strong leg | xschem/header.sch | PMOS 34/0.15 um, 8 fingers, gate HDRS_N | VDDP's drop on an access at ss_cold (30 mV over the high phase) with 44 um in all; L 0.15 halves the off current at ff_hot for 15% of drive |
| wordline clamps | xschem/rowdec.sch (rowdec_gen.py) | 16 NMOS 0.50/0.13 um, WLk to VSS, gate CLAMP | a quarter of the wordline driver's NMOS: wins against a half-powered driver PMOS, adds under 1 fF to a wordline |
| output clamps | xschem/senseamp.sch | NMOS 0.30/0.13 um, Q to VSS, gate CLAMP_Q | overpowers the keeper (0.15/0.50) so the output latch comes up at 0 when VDDP returns |
| always-on control | spice/aon.sp | SLEEP and DSLP registers (dfrbpq_1), clock buffer (buf_1), reset tie (tiehi), the sequencer, FOOT, READY and precharge-hold drivers (buf_1), header and clamp drivers (inv_1) | the smallest kit cells that meet their edges: each leaks in every state |

The periphery's PMOS keep their wells on VDD and their sources on VDDP (row decoder, column
periphery, sense amplifiers; the kit cells of the gated control have their wells on their own
supply pin, which is VDDP). The gated control's inputs from the always-on part are the SLEEP and
DSLP registers' outputs and the precharge hold (pre_en), whose drivers sit on VDD. An access needs
CE, SLEEP and DSLP low at its edge and both registers low (spice/ctrl.sp: acc_d = CE and not
(SLEEP or DSLP) and not (slp_q or dslp_q)).

### The sequencer

rtl/wake_seq.sv holds three registers on the falling clock edge, each reset to 0 by RST_N: awake,
powered (the header's weak leg) and q_open (Q released, the header's strong leg). All at 0 is
deep sleep, which is the reset state and also the level that d_cosim holds every output at through
the operating point, so every bench's operating point is deep sleep.

| state | awake | powered | q_open | FOOT, READY, precharge and wordline release | header | Q |
|---|---|---|---|---|---|---|
| deep sleep, reset | 0 | 0 | 0 | off | off | clamped |
| sleep after deep sleep | 0 | 1 | 0 | off | weak leg | clamped |
| sleep after active | 0 | 1 | 1 | off | both legs | held |
| awake | 1 | 1 | 1 | on | both legs | driven |

Next state, from the SLEEP and DSLP registers (sleep_q, dslp_q) of the rising edge before:
powered = not (dslp_q and not awake); awake = powered and not dslp_q and not sleep_q (the old
powered: the header has had a whole cycle); q_open = powered_next and (awake_next or q_open). So
deep entry from active takes two falling edges (clamps, then the header) and one from sleep; a
wake from deep sleep takes two (header, then clamps, FOOT and READY). rtl/gates.py maps the RTL
onto the kit's cells (three dfrbpq_1 and six gates, four output buffers) and proves the cell
netlist equal to the RTL by SAT induction; the macro benches simulate that netlist beside the
co-simulation for its leakage and load, and the state decks of the deep bench let it drive the
sequencer's nets instead.

The testbench (tb/wake_seq_tb.sv) adds every mode change, SLEEP and DSLP moving together and 0.5 ns
after either edge, reset in deep sleep and during a wake; the reset test starts with DSLP low and
SLEEP high and expects deep sleep, then the weak leg alone, then awake.

### Deep sleep at the crossings

The deep and deepwake benches, with the ladder, once each at the crossings that the specification's
ranges allow beyond the five corners (`signoff sim signoff/rhivel.toml deep --corner ss_cold --at
temp=70`, `--corner ff_hot --at vdd=1.08`, `--corner ff_hot --at temp=0`, and the same for
deepwake; design runs on the tree of this issue's work, with the ladder drawn). The design holds no
kit passive, so the passives crossing equals ff_hot and ss_cold. No block stopped and every
deep-sleep row was met; only the plan's 100 nA goal (a stretch row) is missed at ff 1.08 V 70 C.

| crossing | level | deep (nA) | deep / sleep (%) | wake (cycles) | VSL at the first access (mV) | highest WL clamped (%) | lowest VDDP in use (%) | VDDP drop (mV) | bits lost |
|---|---|---|---|---|---|---|---|---|---|
| ss, 1.08 V, 70 C | L2 | 3.60 | 28.5 | 3 | 0.148 | 1.11 | 91.0 | 13.7 | 0 |
| ff, 1.08 V, 70 C | L1 | 155.2 | 19.3 | 3 | 0.289 | 0.92 | 92.1 | 12.2 | 0 |
| ff, 1.32 V, 0 C | L2 | 18.3 | 15.7 | 3 | 0.267 | 0.96 | 93.2 | 10.8 | 0 |

The deepwake bench met its three rows at all three (highest wordline 0.92 to 1.11% of VDD, VDDP at
use 91.1 to 93.2%).

### The deep bench

From the operating point with RST_N low and DSLP high, which is the deep-sleeping state, with the
canary banks pinned as the trim search settles the ladder on the core and ladder alone, the bench
stops the whole run at 29 ns to print every transistor terminal on VDD and VDDP, summed by block
(deep sleep, mean current over 10 to 29 ns), then resumes it; sleep and awake are two short
transients of their own (60 ns, mean over 40 to 60 ns), where the sequencer's cells drive its nets
with their registers set by `.ic` (nodes of the gated rail free), the banks as the trim search left
them asleep and held awake. The whole run has edge 1 at 50 ns after an idle edge at 30 ns, RST_N
released at 45 ns:

| edges | operation |
|---|---|
| 1 to 4 | DSLP and SLEEP low 1 ns before edge 1; read row 15 presented at each edge; the first that appears on Q gives wake_cycles |
| 5 | read 14 |
| 6, 7 | write rows 15 and 14 inverted |
| 8, 9 | read 14, read 15; DSLP rises at edge 9's hold limit |
| 10 | write presented with DSLP high: discarded; FOOT off and the clamps on at its falling edge |
| 11 | header off at its falling edge; RST_N low from 2 ns after it to 5 ns after edge 12 (reset in deep sleep) |
| 12 | DSLP low, SLEEP high: the header turns on at its falling edge; RST_N low again from 2 ns after it to 4 ns before edge 13, while VDDP ramps: deep sleep again |
| 13 | the header on again at its falling edge: sleep after deep sleep |
| 14 to 16 | SLEEP low 1 ns before edge 14 (the wake edge), read 15 and read 14 back (the inverted words) |

The run's largest time step is 0.5 ns (the macro bench's is 0.2 ns, for its access times); its
figures are levels and words.
The deepwake bench is its first three edges alone (row 15's read presented at each), edge 1 at
20 ns, through the header's turn-on, the clamps' release and the first accepted access: the short
bench on which the two deep-sleep faults run, at tt.

### Design failures met in deep sleep (cause; fix)

- The bitlines followed VDDP down. With the periphery's PMOS wells on VDDP, the precharge and
  write devices' drain junctions pulled the floating bitlines to about VDDP's level (84 mV at
  ff_hot), and every stored 1 leaked into them through its access device: the array drew 118 nA in
  deep sleep against 38 nA in sleep. Fix: the wells stay on VDD, only the sources are on VDDP; the
  bitlines now float at 137 to 141 mV at ff_hot and the array draws 50.6 nA.
- The wake's rush. One header switched on at once drew 3.6 mA at tt into VDDP and the 32 bitlines,
  more than an access's 2.4 to 2.6 mA peak. Fix: a weak leg turns on a cycle ahead of the strong
  one (xschem/header.sch).
- Clock edges on the weak leg. With a 4 um weak leg alone through the cycle after deep sleep, the
  gated control's clock edges pulled VDDP to 88 to 89% of VDD at the clamps' release (deepwake at
  tt, ss_cold and ff_hot). Fix: a 10 um weak leg (92.1% at tt, 91.1% at ss_cold, 92.8% at ff_hot),
  later 14/0.20 (attempt 2 below).
- d_cosim holds every output at 0 through the operating point, whatever the RTL's reset says. Fix:
  the sequencer's encoding makes all-zero the reset state and deep sleep, so every bench's
  operating point is deep sleep; the state decks of sleep and awake drive the sequencer's nets from
  its mapped cells, whose registers they set by `.ic`.
- VSL's bump at the wake. The bitlines' precharge at a wake from deep sleep couples into VSL before
  the footer turns on: 56 to 67 mV (ss_cold to ff_hot, deepwake runs). No bit is lost and the
  footer pulls VSL to under 0.1 mV by the first access's edge; the deep bench prints it as
  `vsl_bump_mv`.
- The sums of ss_cold. At ss_cold the transistors' printed static terminal currents added up to
  0.380 nA in deep sleep against the supply's 0.561 nA (build/r5/deep_ss_cold), and to 2.438 nA
  awake against 2.929 nA (build/r6/deep_ss_cold); the supply's extra current is there from the
  first time step and stays flat, and its path was not found (a tighter abstol, 1e-15, gave the
  same sums; a .nodeset of the checkerboard in place of the .ic left some cells between their
  states, 36 nA in the array). Fix: the check allows 1 nA as well as 2%, which still finds a block
  left out at tt and ff_hot; the rows and tables use the supply's own current.
- The state decks' operating points are not quiet. Sleep's and awake's operating points, with the
  sequencer's registers set by .ic, leave a latch of the gated control between its states: the
  macro drew 8.7 uA at ss_cold and 140 uA at ff_hot until the transient settled it, at 8 to 15 ns,
  inside the 10 to 30 ns window, so sleep at ss_cold read 2,324 nA (build/r6/deep_ss_cold). Fix:
  those decks run to 60 ns and average over 40 to 60 ns, and every window must hold the supply's
  current within 2% (or 1 nA), else the state is refused.
- The deep bench's first form printed every supply terminal's current at every time step of the
  whole run: 14 CPU-minutes and more a corner under load. Fix: deep sleep's current comes from a
  short transient of its own, to 29 ns; the whole run saves only what its figures read.
- The leak bench's four cores ran on ngspice's default solver: its operating point took 70 s at
  ff_hot against 6 s with two cores. Fix: KLU, as in the other large decks (18 s); the floating
  cores in a deck of their own with the bias on only (deep sleep never has the footer on), so the
  bias-off pass solves two cores.
- Q clamped at an edge. The deep bench counted Q's fall after the clamping edge (98.8% of VDD at
  tt): a high Q takes about 0.5 ns to fall. Fix: Q is held to the limit from 1 ns after each
  clamping edge.
- In the leak bench's cores the floating bitlines settle at 339 mV at ff_hot, just above VSL, with
  no periphery to pull them down; in the macro they float at 137 to 141 mV. The leak bench's
  floating-bitline current (37.96 nA) is therefore sleep's, and the deep bench's array figure is the
  one that counts.
- ngspice's transient caps its largest step at the print step when none is given: 20 ps in the
  macro and power benches. Fix: a largest step of 0.2 ns; the macro bench at tt gave the same
  figures in 7.9 CPU-minutes against 14.3 (a design run before deep sleep).
- The mapped sequencer may use any of its allowed cells: a fault that changed the RTL mapped onto
  sg13g2_nor2b_1, which the deep benches' cell list lacked, and the bench stopped. Fix: both lists
  name every allowed cell.

### Deep-sleep figures

Every corner's deep-sleep figures, the supply current of each state with its breakdown, the
energies and the break-even times are the clean-clone CI run's, in README.md (Results) and
doc/datasheet.md (Supply current, Deep sleep), printed by doc/tables.py. The design runs before
it: deep and deepwake at tt, ff_hot and ss_cold, then sf_hot and fs_hot (build/r4 to build/r8, not
committed), each `signoff sim signoff/rhivel.toml BENCH --corner C` on the tree of its day; the
faults in patched copies of the tree (seq_early_release: VDDP at 3.1% of VDD at the clamps'
release at tt; wl15_clamp: WL15 at 7.1% of VDD at tt, 7.0% after the header's change).

### Deep-sleep current at ff_hot: the attempts

Row `deep_current` holds the whole macro in deep sleep at ff_hot to 200 nA (the plan's goal 100 nA).
Each attempt is `signoff sim signoff/rhivel.toml deep --corner ff_hot` on the tree of its day.

| attempt | change | whole macro | array | into VDDP (header off) | SLEEP and DSLP registers | sequencer's cells | drivers | clock buffer and tie |
|---|---|---|---|---|---|---|---|---|
| 0 | first cut: the periphery's PMOS wells on VDDP, no sequencer cells | 226 | 118 | 43 | 36 | (not simulated) | 24 | 4.5 |
| 1 | wells on VDD (bitlines float higher); the sequencer's mapped cells simulated | 216.1 | 50.6 | 43.1 | 36.1 | 63.8 | 17.0 | 4.5 |
| 2 | header legs at longer L: weak 14/0.20 (was 10/0.15), strong 48/0.30 (was 34/0.15) | 190.0 | 51.3 | 16.4 | 36.1 | 63.8 | 17.1 | 4.5 |

Attempt 0 ran on the first cut (not committed), attempt 1 in build/r5/deep_ff_hot (the bench's
18-edge version; the deep-sleep figures come from the operating point, before any edge), attempt 2
in build/r6/deep_ff_hot; the clean-clone CI run of 3d4f31d gives the same 190.0 nA (README.md,
Results). Attempt 2 meets the row; the plan's 100 nA goal (row `deep_current_goal`,
a stretch) is not met. A PMOS's off current per um at ff_hot, 70 C, with 1.28 V across it (single
devices, this session's scratch run): 1.27 nA at L 0.15, 0.56 at 0.20, 0.29 at 0.30, for 80% and
59% of L 0.15's drive in the linear region at ss_cold. What remains is the always-on part: the
sequencer's three registers (11.4 to 11.6 nA each) and its four output buffers (3.6 nA each), the
SLEEP and DSLP registers (18.1 nA each), seven drivers (0.9 to 3.6 nA each), and the array. The header's off current is what the
gated blocks draw from VDDP (the gated control 45.8 nA, the other blocks about nil); the array draws
12 nA more than in sleep because its bitlines float at 137 to 141 mV and the stored 1s leak into
them through the access devices.

## The canary ladder

The diode clamp alone is sized for the worst corner, so most of the hold margin above its level is
never used. The ladder (spice/ladder.sp, drawn as layout/ladder.tcl) stacks two add-on levels on
today's clamp, each with an NMOS bypass, and gives each add-on a bank of four canary cells that
close its bypass when any of them flips. Bank b guards L2 and is the weaker; bank a guards L1. The
banks are rewritten while FOOT is high, so every sleep starts at L2 and falls at most twice.

### Measured first

Run: `signoff sim signoff/rhivel.toml ladder_design --corner C` at each corner (benches/
ladder_design.py on the schematic leaves): one held cell's current into VSL (bitlines at VDD), the
hold SNM of 40 mismatch draws of the cell on a raised VSL, the stacked footer's off current, the
levels with the bypasses forced, and each bank's failure level (its first cell to flip in a DC sweep
of VSL, bank alone). The weakness and the stack were chosen with the same decks in scratch form;
the table is the committed bench's at the final sizes.

One cell's sleep current (pA) against VSL:

| VSL (V) | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| 0 | 76.2 | 3.47 | 4,107 | 143 | 1,254 |
| 0.22 | 9.32 | 0.972 | 229 | 20.0 | 57.8 |
| 0.44 | 3.14 | 0.234 | 108 | 13.0 | 22.2 |
| 0.66 | 1.06 | 0.029 | 61.2 | 10.5 | 8.88 |
| 0.88 | 0.454 | 0.002 | 41.8 | 9.74 | 3.55 |

The hold SNM of 40 draws, mean / sigma (mV):

| VSL (V) | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| 0 | 429 / 10.7 | 453 / 8.6 | 385 / 11.5 | 404 / 9.6 | 356 / 11.1 |
| 0.30 | 372 / 6.7 | 345 / 3.6 | 354 / 10.0 | 317 / 4.3 | 300 / 8.2 |
| 0.60 | 250 / 3.7 | 193 / 4.5 | 283 / 5.1 | 165 / 5.6 | 186 / 4.8 |
| 0.75 | 175 / 4.0 | 133 / 3.7 | 220 / 3.9 | 85 / 6.0 | 117 / 4.0 |
| 0.90 | 100 / 4.6 | 119 / 6.2 | 147 / 4.6 | 8 / 4.9 | 47 / 3.4 |

So the array's own limit, where mean - 4 sigma falls to 90 mV, is near 0.90 V at tt, 0.97 at
ff_hot, 0.70 at sf_hot and 0.76 at fs_hot: the slow NMOS against the fast PMOS sets it at sf_hot,
and ss_cold flattens above 0.8 V on the on devices' gate current. A plain cell flips, in the same DC
sweep, at 1.12 V at tt, 1.21 at ff_hot, 0.93 at sf_hot and 1.01 at fs_hot (none at ss_cold), about
0.24 V above where its margin reaches 90 mV at every corner. The canary must fail about that much
earlier, tracking the corners the same way.

The stacked footer's off current (nA) at VSL 0.2 / 0.4 / 0.6 V: 0.093 / 0.109 / 0.121 at tt,
0.0007 / 0.0010 / 0.0013 at ss_cold, 3.81 / 4.41 / 4.83 at ff_hot, 0.217 / 0.252 / 0.276 at sf_hot,
1.68 / 1.95 / 2.14 at fs_hot. The single 12/0.13 footer it replaces leaked 6.9 and 8.1 nA at 0.46
and 0.55 V at ff_hot.

### The weakness

Three families were swept, each on one cell of the bitcell's devices in a DC sweep of VSL, at the
five corners (scratch decks, this session's, on the kit's corner models; failure level in V):

| weakness | tt | ss_cold | ff_hot | sf_hot | fs_hot | held cell's current |
|---|---|---|---|---|---|---|
| none (the array's cell) | 1.118 | none | 1.208 | 0.927 | 1.012 | leakage |
| NMOS 0.15/100 from Q to VSS, gate on VSL | 0.751 | 0.599 | 0.923 | 0.705 | 0.643 | 17 to 80 nA at L1 |
| off PMOS 16/0.13 from VDD to QB | 0.927 | 0.829 | 1.009 | 0.730 | 0.859 | 43 nA at ff_hot |
| long load 0.15/100 on Q, off NMOS 0.15/0.13 on Q, short load 0.5/0.13 and 3 x 0.15/0.13 pull-down on QB | 0.919 | 0.817 | 0.985 | 0.745 | 0.743 | 0.03 to 1.7 nA |

A leaker gated by VSL fails early but fights the load at near-threshold currents, tens of
nanoamperes a cell, more than the array at L1. Leakers that are off cost their own leakage and
shift the failure level about 35 mV for each fourfold width, too little. The chosen cell weakens
both nodes: Q's long load against an off NMOS to VSS tracks fs_hot, QB's narrow pull-down against a
short leaky load tracks sf_hot, so the banks fail 0.2 to 0.3 V below the array's cell at every
corner, with leakage currents only. Bank b adds a 1.0/0.13 PMOS leaker on QB and a 0.5/0.13 NMOS on
Q, which put it 30 to 35 mV under bank a.

### Levels and failure levels

From the same run (mV); the levels are VSL with the bypasses forced, each bank as the level
leaves it:

| | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| L0 | 196 | 192 | 339 | 234 | 242 |
| L1 | 404 | 405 | 622 | 534 | 412 |
| L2 | 748 | 677 | 1,189 | 961 | 623 |
| bank b fails | 890 | 790 | 955 | 715 | 715 |
| bank a fails | 920 | 820 | 985 | 750 | 745 |
| settled | L2 | L2 | L1 | L1 | L2 |

Every failure level is 94 mV or more from every level (canary bench). L1 with two diodes in series
sat at 0.75 V at sf_hot, on bank a's failure level, and the ladder fell to L0 there; L1's add-on is
one 0.15/100 diode, drawn as two 0.15/50 on one gate.

### Design failures (cause; fix)

- A latch for FAIL, held low only by its reset device's off current, floated to 0.43 V at ss_cold
  on the gate current of its own inverter and drew 18 nA. The flipped cell itself now holds the
  state; FAIL drives only the bypass's gate, which stays off with FAIL up to some hundred mV
  because its source sits at N1 or N2.
- A 0.6/0.13 rewrite device left a flipped cell's QB at 0.19 V against the on short load, and Q,
  behind its long load, never rose in a 10 ns wake. The rewrite on QB became 2.0/0.13, with an NMOS
  from VDD on Q, both on FOOT (bank bench).
- That NMOS lifts Q only to a threshold under VDD, where the short load on QB stays half on
  against the rewrite device while the macro is awake: a flipped bank drew microamperes after the
  wake (0.76 uA at tt and 3.2 uA at ff_hot 300 ns after the edge, a 130 to 190 ns time constant, in
  a deep-bench run), and the power bench read 129.2 uA at tt even with the banks held, against
  120.0 uA with a single diode in the ladder's place (design runs at tt, same core). Q's rewrite is
  now a PMOS 0.30/0.13 on FOOT_N, from a small inverter in each bank, which takes Q to VDD: 121.9 uA
  (design run at tt). Its off current on Q in sleep raises the failure levels by 5 to 25 mV.
- An operating point with a bank held above its failure level has no solution: the solver hunts
  through gmin and source stepping for 15 to 30 s. The snm bench, which settles the ladder for each
  of its 250 draws, asks instead whether each level lies under its bank's failure level with VSL
  forced there and both banks flipped, then solves the settled level with the banks as it leaves
  them: two core decks a draw.
- The snm bench first asked whether a level lies under its bank's failure level from the current
  through a 1 mohm switch that forced VSL there. That current, under a nanoampere, drops a voltage
  far under the solver's voltage tolerance across the switch: the answers were noise, 5 of the 50
  draws at ss_cold settled at L1, the hold SNM's sigma there came out 52 mV and its locked goal
  -29.7 mV (clean-clone CI run of b0113fe). Read as the forcing source's own current, the answers
  still went astray where the operating point needed gmin stepping, which loses a .nodeset's
  pattern. The bench now solves L2 with the array's 1-nodes and the banks' high nodes pinned (the
  operating point of a one-step tran), compares it with this draw's failure level of bank b, and
  solves L1, where needed, from an operating point seeded by .nodeset with both banks as L1 leaves
  them, which converges without stepping.
- An .ic on a canary's low node pins it at VSS, under VSL, and pulls VSL down with it; only the high
  nodes are pinned (benches/macro_run.py).
- The ladder transient stalled at ff_hot as VSL passed 1.03 V (timestep too small on an array node)
  with its largest step at a 200th of the run; at a 2000th it runs through.
- In the macro bench, the banks seeded by .nodeset alone came up flipped in the operating point that
  the array's .ic sets, and the macro slept at L0. The macro bench is now a command: the trim search
  runs first and its level is pinned by .ic on the banks' high nodes.

- Sleep and awake were to come from the clocked run's own states rather than from decks of their
  own. With the clock stopped for 300 ns after an idle edge and after a plain sleep entry, VSL had
  reached 40 mV at tt and 123 mV at ff_hot (194 and 337 mV settled, before the ladder) and still rose
  2 to 3 mV in 20 ns; awake, the canary cells that the wake rewrites drew 0.76 uA at tt and 3.2 uA at
  ff_hot 300 ns after the edge, falling with a 130 to 190 ns time constant; and the run took 836 CPU-s
  at tt against 832. Neither state settles in a window a simulation can afford, so sleep and awake
  keep their own operating points; deep sleep is printed at a stop in the run itself (26 CPU-s less
  at tt, every figure equal).

### Open

- The bank's current asleep is 7 nA (bank a) and 15 nA (bank b) at ff_hot at VSL 0.6 V, against the
  plan's 2 nA (one attempt; the weakness is made of leakage, and what shifts the failure level is
  that leakage).
- Bank b flips some microseconds after VSL passes its failure level at ff_hot: VSL overshoots to
  1.04 V and bank a's FAIL lifts to 0.26 V before VSL falls to L1. At sf_hot, entered from awake,
  bank b flips only when VSL is too close to VDD for its detector to raise FAIL_B, neither bypass
  closes, VSL rests at L2 and the array loses its data (ladder_tr at sf_hot).
- The FAIL lines of the drawn ladder couple 4.4 fF; a FAIL_A swing lifts FAIL_B by 0.34 V.

## CI budget, measured

With the canary ladder, from `bash .ci/run` in a clean clone of e38a27e with an empty HOME, the
system PATH and a copy of the lock beside it (2026-12-26): exit 0, core.toml and ladder.toml SIGNOFF
PASS, rhivel.toml SIGNOFF OPEN, 57.5 minutes of wall time and 333.6 CPU-minutes (`time`'s user
time), against the plan's 30 minutes and 180 CPU-minutes: missed, and listed in signoff/pending.
Spans as below (a run's span from its folder's file times; with more runs than cores a span holds
waiting too):

| line | runs | span, minutes |
|---|---|---|
| core.toml: DRC, LVS, extraction, leak at 3 corners with the trim search, 2 layout faults | 1 | 6.6 |
| ladder.toml: DRC, LVS, extraction, bank bench at 3 corners, 2 layout faults | 1 | 0.9 |
| macro, now a command with the trim search first | 5 corners | 65.1 |
| deep, with the trim search; deep sleep at a stop of its own run | 5 corners | 66.6 |
| power, extracted core and ladder | tt | 37.3 |
| snm: the banks' sweeps, L2 pinned, L1 where needed, the guard's butterflies | 250 samples | 128.9 |
| leak: trim searches for both patterns, bias on and off in decks of their own, floating cores | 5 corners | 11.1 |
| model, canary, bank, ladder_tr, deepwake, wm, flow, seq, rules | | 14.9 |
| faults, 16 (spans summed) | 60 | 54.4 |

The trim searches and the ladder's decks are most of the growth: the snm bench's two core decks a
draw (each about 3 s of parsing 1,700 devices with mismatch and an operating point), the leak
bench's six trim operating points a corner, run again by the clamp_gate and ic_pattern faults at five
corners each, and the power bench, whose run with the ladder took 37 minutes against 16. The next
cuts: the faults aimed at one-corner rows on short benches (the canary bench is 20 s a corner), the
snm bench's L2 and reading in one deck, and the power bench's steps.


Measured on this session's 8-core machine from `bash .ci/run` in a clean clone of 3d4f31d with an
empty HOME, the system PATH and a copy of the lock beside it: exit 0, core.toml and rhivel.toml
both SIGNOFF PASS, 29.3 minutes of wall time and 173.9 CPU-minutes (`time`'s user time). A line's
figure is the sum over its runs of each run's span, read from the run folders' file times; with
more runs than cores at once a span holds waiting too, so the spans add up to more than the user
time.

| line | runs | span, minutes |
|---|---|---|
| venv, pytest (150 tests), netlists, rtl, layout | 1 | under 1 |
| core.toml: DRC, LVS, extraction, leak bench at 3 corners, 2 layout faults | 1 | 1.7 |
| macro, extracted core, sequencer in d_cosim | 5 corners | 69.3 (13.5 to 14.5 each) |
| deep: deep sleep, sleep and awake from their operating points, then 16 edges | 5 corners | 61.7 (12.0 to 12.9 each) |
| deepwake: three edges, the faults' short bench | tt | 2.1 |
| power, extracted core | tt | 16.4 |
| leak: two cores on and off, two floating cores on | 5 corners | 2.5 |
| snm: VSL on the core, then one cell | 250 samples | 17.8 |
| wm: one cell | 250 samples | 1.9 |
| model: cell, sbgen, 200 draws, extracted core | 5 corners | 3.0 |
| flow: ORFS and two corners of STA; seq; rules | 1 each | 0.8 |
| faults: clamp_gate 4.6, ic_pattern 4.2 (the leak bench at 5 corners each), seq_early_release 2.4, wl15_clamp 2.2 (deepwake at tt), clamp_short 0.6, five pytest and Icarus faults | 10 | 14.0 |
| whole run | | 173.9 (user time) |

The same run on c69668d (one sequencer-unknowns count shared by the macro and deep benches, same
figures) took 31.9 minutes and 193.3 CPU-minutes, every line 4 to 22% longer: macro 79.6, deep
64.4, power 18.5, snm 21.8, faults 15.1 minutes. Identical work on this machine spreads by that
much from run to run, so 173.9 CPU-minutes meets the 180 budget with no margin to that spread, and
the second run misses it by 13; the next cuts would be the deep bench's sleep and awake decks
(two 60 ns transients a corner) and the macro and power benches' three idle edges.

The macro and deep benches set the wall time: ten runs of 12 to 15 minutes on eight cores. The
run before it, on 929319e, took 34.2 minutes and 197.4 CPU-minutes: its leak bench solved the
floating-bitline cores in the bias-off pass too (clamp_gate 8.2 and ic_pattern 7.3 minutes), and
its deepwake bench ran five edges (4.0 minutes, and 4.5 and 4.3 in the two faults); the leak
bench's floating cores moved to a deck of their own with the bias on, and deepwake was cut to the
three edges its rows read. Against the table before deep sleep (c5f4739, 160.8 CPU-minutes): the
old sleep bench's 64.7 minutes went (sleep's current now comes from a short transient in the deep
bench), the macro and power benches' largest time step of 0.2 ns cut them from 111.9 to 69.3 and
from 22.6 to 16.4 minutes, and the deep bench, deepwake, wm and two faults came in. On a 2-core
machine the same CPU time would take about 90 minutes, inside CI's 120.

The same run on 70cc9fe (documents only on top of c5f4739) gave the same table in 27.0 minutes and
168.0 CPU-minutes, and on 0afe700 (the bench scripts share one ngspice runner) the same table and
per-corner figures in 26.4 minutes and 165.8 CPU-minutes.

The first run of the sequencer and the model (commit b2f0c03) took 25.3 minutes and 155.7
CPU-minutes and failed on the co-simulation's time reversal (The wake sequencer, Design failures).
The previous table, before the sequencer, the model and the sleep bench: 19.7 minutes and 120.1
CPU-minutes (commit 9c80e26).
