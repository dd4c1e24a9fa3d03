# Rhivel: design notes

Design runs, the failures met on the way (each with its cause and fix), and the CI budget. Every
figure names the run that made it: `signoff sim signoff/rhivel.toml BENCH --corner C` (the bench's
run folder is build/signoff/rhivel.sim.BENCH/, not committed). Figures of the sign-off run are in
README.md.

## Design runs of issue 2 (benches that no locked row uses)

### One cell's four sleep-leakage terms at ff_hot (design-review R8)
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
ratio: at VSL 0.5 V the load alone is 46% of the bias-on current. The next issue's lever for the
ratio-8 stretch row is a longer load (L 1 um halves I_pl) and VSL near 0.45 V at ff_hot.

### The source-bias generator with the array at five corners (R7, R10)
`signoff sim signoff/rhivel.toml sbgen --corner C` (footer 24/0.13 in 8 fingers, clamp 0.15/40,
VSL wiring estimated at 5 ohm a row and 1 ohm of spine).

| corner | VSL asleep (mV) | array current, bias on (nA) | footer off-current (nA) | footer share | wake: FOOT 50% to VSL < 30 mV (ns) | VSL, whole row reading (mV) |
|---|---|---|---|---|---|---|
| tt | 190.1 | 3.06 | 0.27 | 8.8% | 0.097 | 24.6 |
| ss_cold | 181.8 | 0.24 | 0.002 | 0.9% | 0.117 | 16.5 |
| ff_hot | 347.9 | 56.65 | 13.69 | 24.2% | 0.108 | 35.4 |
| sf_hot | 254.1 | 8.08 | 0.71 | 8.8% | 0.134 | 19.6 |
| fs_hot | 243.2 | 18.87 | 5.14 | 27.3% | 0.117 | 23.7 |

Read: VSL does not climb toward the cold and 1.08 V corners as the plan feared (R7): the clamp
works in moderate inversion, where its current falls with the array's, so VSL sits lowest where
hold is hardest (182 mV at ss_cold) and highest at ff_hot (348 mV), where the ratio needs it. The
footer's off-current is 24% of the bias-on current at ff_hot and 27% at fs_hot, over R10's 20%
budget; the footer's drop for a whole row reading (DC, bitlines held at VDD) is 35 mV at ff_hot,
over the planned 20 mV. Both are the next issue's: a footer a little narrower with the row's read
current cut (wordline off once SAE fires) moves both the right way.

Device facts met while sizing (scratch I-V runs of single devices at each corner):
- NMOS off-current at Vgs = 0 rises with L in this kit (halo implants): 10 um at VDS 0.4 V, ff_hot:
  9.9 nA at L 0.13, 31.8 nA at L 0.20, 61.8 nA at L 0.30. Footers and off NMOS stay at minimum L.
- A diode-connected clamp at 0.3 to 0.5 V is in moderate inversion: W/L = 0.15/4 sinks 503 nA at
  0.4 V at ff_hot, so the clamp needs W/L near 1/270 (0.15/40) for the array's 50 nA.

### Row decoder (R4): `signoff sim signoff/rhivel.toml rowdec --corner C`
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

### Sense amplifier (R5, R11): `signoff sim signoff/rhivel.toml senseamp --corner C`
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

### Control (R1, R4, R5, R10, R11): `signoff sim signoff/rhivel.toml ctrl --corner C`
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
standby figure leaves the periphery out, but an SoC sees it: next issue (clock gating in sleep).

## Design failures met in issue 2 (cause; fix)

Lead (integration, bitcell, sbgen, colper, benches):
1. xschem exited 10 with a good netlist: the symbol's pins were `in` where the schematic has iopin
   (inout); fix: every pin inout in both.
2. Two `--tcl` options: xschem keeps only the last, so `set top_is_subckt 1` was lost and the
   netlist came out with `**.subckt`; fix: one `--tcl 'set top_is_subckt 1; set undo_type memory'`
   (Makefile; the Makefile also fails a netlist without `.subckt`).
3. The whole macro's operating point lost every `.nodeset` to gmin stepping: cells, registers and
   output latches came out metastable at about 0.5 V, READY high, 0.93 mA from VDD; fix: `.ic` on
   the array's 1-nodes only (design-review R6 allows it; the 0-nodes and VSL stay free and settle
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
   for the next issue (longer L), see the cell_leak run above.
9. The macro bench took 15 CPU-minutes at tt with `reltol=1e-4`, and a 45 ns slice 2.4 minutes;
   `reltol=1e-3` (gear) gave the same figures at tt in 14.8 minutes, while the 1e-4 run had not
   finished after 35 minutes; the macro and power decks use 1e-3 (the other benches keep 1e-4).

Sense amplifier (helper's first cut):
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

Row decoder (helper's first cut):
16. A same-instant address race reached 10.5 to 11% at ff_hot: a falling predecode line lagged
    the enable by 60 ps; fix: NAND2 0.8/0.8 and line inverter NMOS 1.6 um: 0.21%.
17. WLEN to WL15 took 0.574 ns at ss_cold (4% inside the budget); fix: the lower two NAND3 NMOS
    0.9 um and a retapered enable buffer: 0.514 ns.
18. The decoder leaked 85 to 92 nA at ff_hot, mostly the off driver PMOS at L 0.13; fix: drivers'
    PMOS at L 0.20 and the other idle-off PMOS at 0.15: 59 nA.
19. The bench's decode sweep stepped faster than a wordline falls at ss_cold (0.86 ns); fix: 5 ns
    steps.

Control (helper's first cut):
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

## CI budget, measured (design-review R9)

Measured on this session's 8-core machine. One macro corner: `signoff sim -j 1 ... macro --corner
tt` (with reltol 1e-3) took 14.8 CPU-minutes (889 s); a 45 ns slice of it 143 s. One snm sample:
`signoff sim ... snm --corner tt --samples 2` took 29 CPU-s for the two (14.6 CPU-s a sample with
KLU, 20 s without). One leak corner: 13 to 15 s. The power bench: about 10 CPU-minutes at reltol
1e-4 (its deck now uses 1e-3). The first whole `signoff run signoff/rhivel.toml` of issue 2 took
29.0 minutes of wall time and 149.5 CPU-minutes (`time`, build/full1.log, not committed); the
last, `bash .ci/run` in a clean clone of commit 809891e with an empty HOME, 26.7 minutes and 144.4
CPU-minutes.

| line | runs | CPU-minutes, measured or from the figures above | plan (architecture.md) |
|---|---|---|---|
| pytest and netlists | 1 | under 0.5 | 2 |
| macro | 5 corners | 74 (14.8 each) | 25 |
| power | 1 | about 5 to 10 | 3 |
| leak | 5 corners | 1.2 | 10 |
| snm | 250 samples | 61 (14.6 s each) | 42 |
| faults | 2 pytest, leak at 5 corners | about 1.5 | 15 |
| core DRC, LVS, extraction; model; flow | not built | 0 | 35 |
| whole run | | 149.5 measured | about 140 |

The macro bench is three times its plan: it is a 355 ns transient of about 2,700 PSP devices, and
ngspice spends its time in device evaluation. On this machine's 8 cores the whole run takes 29
minutes; on a 2-core machine it would take about 75 minutes, inside CI's 120. Next issue: the
extracted core will add to the macro's devices, so the macro bench's time comes first there.
