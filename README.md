# Rhivel

Rhivel is a 16-word x 16-bit synchronous SRAM macro on IHP SG13G2 (sg13_lv devices, 1.08 to
1.32 V, 0 to 70 C) for the always-on data memory of a battery-powered SoC. In sleep its array's
virtual ground VSL rises to the level that a stack of diode-connected NMOS clamps holds, cutting
the array's standby current with every bit retained; a shared NMOS footer pulls VSL down before the
first access after wake. Two banks of canary cells, made weaker than every array cell by their
leakage, set how much of the stack is used: each sleep starts at the top level, and a bank whose
cell flips closes a bypass, so VSL falls to the next level down and rests at the highest one that
this die, at its supply and temperature, still holds. In deep sleep a PMOS header also switches off the periphery's rail VDDP, and
clamps hold every wordline and Q low, so only the array and a small always-on control draw
current. It is transistor-level IP: xschem leaf cells, SPICE levels above them, a core (array and
footer) and a ladder (clamp stack and canary banks) drawn in Magic under the kit's ordinary logic
rules, plain ngspice benches, and a sign-off by `signoff`.

## Block diagram

```
 CLK CE WE A[3:0] D[15:0] SLEEP DSLP RST_N           READY  Q[15:0]
   |  |  |    |      |      |     |    |               ^      ^
 +-v--v--v----v------v------v-----v----v---------------+-+    |
 | aon (spice/aon.sp, on VDD): SLEEP and DSLP registers,  |    |
 |   clock buffer, reset tie; wake_seq.sv in d_cosim:    -+--> FOOT, header legs,
 |   drivers of FOOT, READY, header, clamps               |    wordline and Q clamps
 +------+-------------------------------------------------+    |
 +------v----------------- VDDP (xschem/header.sch) ------+    |
 | ctrl (spice/ctrl.sp, kit cells): registers,            |    |
 |   access decision, WLEN/SAE delays                     |    |
 +--+--------+---------+---------+---------+-------------+    |
   aq,wlen  pre_n     wen,dq   blsel_n,sae                     |
 +--v------+ +------------------------------------+ +------+   |
 | rowdec  | | core (spice/core.sp), drawn, VDD   | |ladder|   |
 | NAND2+  |=| array 16x16 bitcells  VSL -> sbgen |=|stack,|   |
 | INV pre,| |  (spice/array.sp)     footer       | |banks |   |
 | NAND3,  | +---------+--------------------------+ +------+   |
 | INV drv,|   +-------v-------------------------------+      |
 | clamps  |   | colper x16: precharge, equalise, write |      |
 +---------+   | senseamp x16: PMOS isolation, latch,   |------+
               |   output stage with keeper, Q clamp    |
               +----------------------------------------+
```

One word a row, no column mux. Row 15 (far end of the bitlines) and column 15 (far end of the
wordlines) are the critical row and column. The leaf cells are xschem schematics (xschem/bitcell,
rowdec, colper, senseamp, sbgen, header, and the ladder's stack, canary_a and canary_b, written by
xschem/ladder_gen.py). Above them are spice/array.sp (a row of 16 cells and an array of 16 rows),
core.sp, ladder.sp, ctrl.sp, aon.sp and rhivel.sp (the macro). The row decoder, column
periphery, sense amplifiers and ctrl run from VDDP; their PMOS wells stay on VDD. layout/core.tcl draws the core and
layout/ladder.tcl the ladder, and every bench that holds either simulates its extraction.

## Pins and cycle

| pin | dir | meaning |
|---|---|---|
| CLK | in | 50 MHz; every input sampled on the rising edge (setup 1 ns, hold 0.5 ns) |
| CE, WE | in | access enable; write (1) or read (0) |
| A[3:0], D[15:0] | in | word address, write data |
| Q[15:0] | out | read data, held until the next read (writes leave it); low in deep sleep and until the first read after it; 10 fF each |
| SLEEP | in | 1: source-biased sleep, periphery powered. An access is accepted only if SLEEP and DSLP are low at its edge and at the edge before; an access presented with either high is discarded and must be repeated after wake |
| DSLP | in | 1: deep sleep, periphery's rail VDDP off, array biased as in sleep; same setup and hold as SLEEP |
| READY | out | 1: an access presented at the next edge is accepted if SLEEP and DSLP are low at that edge |
| RST_N | in | asynchronous reset of the wake sequencer, active low; the macro is in deep sleep while it is low |
| VDD, VSS | supply | one supply; VDDP is internal |

Clock high is the access: the wordline rises about 1 ns after the edge, a write drives one bitline
of each column low, a read fires the sense amplifiers and Q changes within the high phase. Clock
low: wordlines off, then precharge. Asleep, every wordline is low, the precharge holds the
bitlines at VDD and the footer is off, so VSL rises over milliseconds to the clamp's level. The
wake sequencer (rtl/wake_seq.sv, co-simulated in every macro bench) moves FOOT, READY and the
precharge hold at the falling clock edge after the control's sleep register changes. Wake: SLEEP
low at edge 1 releases the footer at the falling edge of cycle 1 (VSL below 30 mV within a few
nanoseconds) and raises READY; the first access is launched at edge 2. Deep sleep: DSLP high at
edge N enters sleep at the falling edge of cycle N and turns the header off one falling edge later;
DSLP and SLEEP low at edge 1 turn the header's weak leg on at the falling edge of cycle 1 and
release the clamps, FOOT and READY (with the strong leg) at the falling edge of cycle 2, so the
first access is launched at edge 3. RST_N low is deep sleep. doc/datasheet.md is the user's guide
to the pins, the cycle and the modes.

## Devices

| block | device | W/L (um) |
|---|---|---|
| bitcell | load PMOS | 0.15/1.0 |
| bitcell | pull-down NMOS (source on VSL) | 0.40/0.13 |
| bitcell | access NMOS | 0.15/1.2 |
| sbgen | footer, two NMOS in series on FOOT | 24/0.13 each, 16 fingers of 1.5 |
| stack | L0 diode (today's clamp), N1 to VSS | 0.15/50 |
| stack | L1 diode, N2 to N1, two on one gate | 0.15/50 each |
| stack | L2 diodes, VSL to N2, three in series | 0.15/50 each |
| stack | bypasses across L1's and L2's diodes | 0.30/0.13 |
| canary bank, a cell | load on Q, four in series | 0.15/25 each |
| canary bank, a cell | load on QB; pull-down on QB, three in series | 0.50/0.13; 0.15/0.13 each |
| canary bank, a cell | off leaker Q to VSS, bank a / bank b | 0.15/0.13 / 0.50/0.13 |
| canary bank b, a cell | off PMOS leaker VDD to QB | 1.0/0.13 |
| canary bank, a cell | rewrite on QB (to VSL), on Q (from VDD), gates on FOOT | 2.0/0.13, 0.30/0.13 |
| canary bank, a cell | detector PMOS, VDD to FAIL, gate Q | 0.15/1.0 |
| canary bank | FAIL reset NMOS, gate FOOT | 2.0/0.13 |
| header | weak leg PMOS (on first at a deep wake) | 14/0.20 in 2 fingers |
| header | strong leg PMOS | 48/0.30 in 8 fingers |
| rowdec | wordline clamp NMOS, one a row | 0.50/0.13 |
| senseamp | output clamp NMOS | 0.30/0.13 |

The access device is long and weak on purpose: it keeps read margin high and cuts a row's read
current four times, so a narrow footer meets both its off-current and its drop budgets. Because an
NMOS of this kit leaks more with longer L, the weak access device also raises the bias-off current,
which inflates the standby ratio (doc/notes.md, The sizing round).

## Stability and start-up

The design holds no feedback amplifier and no self-biased block that could fail to start. The
sense amplifier is a latch, reset in every low phase. Each level of the clamp stack is a chain of
diode-connected transistors whose operating point is the single crossing of its current with the
array's leakage. The ladder's only loop runs from a canary cell's flip to its bypass, and it can
only lower VSL: a random state at power-up closes bypasses, never opens one. A level above a held
bank's failure level has no operating point with that bank held, so every bench that starts asleep
first settles the ladder by a trim search on the core and ladder alone (the top level with every
bank held, then down while a bank's cell no longer holds) and pins that state in its start. The header is a switch
driven from the always-on control; at power-up RST_N holds the macro in deep sleep, and every
bench starts from that operating point and wakes by the clocked sequence.

## Layout

The core measures 60.2 um x 56.9 um, 3,424.9 um2 (signoff's `core.area_um2`, from signoff/core.toml;
the area budget is 3,500 um2): the array, its tie columns, the VSL spine and the stacked footer in 16
fingers along it. The bitcell is tiled at 3.39 um x 3.50 um, 11.9 um2 (layout/core.tcl's own
print), over the 10 um2 budget because of the 1.2 um access devices. The ladder is a block of its
own, 43.6 um x 55.4 um, 2,415.4 um2 (`ladder.area_um2`, signoff/ladder.toml): the six 50 um stack
diodes standing side by side, the canary cells' long loads, and the two banks in a ring of 28 dummy
bitcells whose every terminal is on VSS; its VSS, VSL, VDD and FOOT pins run the full height of its
left edge, to abut the core's VSL spine. doc/core_layout.png, doc/bitcell_layout.png and
doc/ladder_layout.png are written by layout/plot.py from build/layout/core.gds and ladder.gds
(`make plots`).

![core](doc/core_layout.png)

![bitcell](doc/bitcell_layout.png)

![ladder](doc/ladder_layout.png)

## Results

From `bash .ci/run` (which runs `make test`) in a clean clone of commit 3d4f31d with an empty HOME,
the system PATH (/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin) and a copy of the
lock beside it, 2026-12-25: core.toml SIGNOFF PASS, rhivel.toml SIGNOFF PASS, exit 0, 29.3
minutes and 173.9 CPU-minutes on 8 cores (doc/notes.md, CI budget). The same run on c69668d (the
sequencer's unknown-output count shared by the macro and deep benches, no other change) gave the
same table and per-corner figures in 31.9 minutes and 193.3 CPU-minutes: every line ran 4 to 22%
slower on the same machine, so the 180 CPU-minute budget is met in one of the two runs and missed
by 13 CPU-minutes in the other. Every row of the specification
is built and met at its corners, and so is every deep-sleep row; signoff/pending holds the canary
cell (later work of the specification), the row decoder bench's listed miss, and the plan's 100 nA
goal for deep sleep (a stretch row: 190.0 nA at ff_hot against the 200 nA row, which is met).

Each row says where its figure comes from. "Extracted" rows run the drawn core's extraction
(capacitance only) with the periphery (row decoder, column periphery, sense amplifiers, control,
header, always-on control) as schematics and kit cells, which is why signoff prints "met on the
schematic" for the macro's rows; the leak rows hold the extracted core alone, and signoff prints
"met". The SNM and write-margin rows run schematics with mismatch, as the specification asks. The
model row compares the model, fitted on the schematic cell and source-bias generator, with the
extracted core. The table is signoff's own (build/signoff/rhivel/spec/table.md of that run;
"Worst" is the worst corner's figure):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard and its inverse written and read at 50 MHz after sleep and wake, critical row and column (extracted) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Read access, clock to valid data, at the worst corner (extracted) | at most 5 | 3.0353 | ns | ss_cold | 1.5223 | 3.0353 | met on the schematic |
| Array standby current with bias off over bias on, ff, 1.32 V, 70 C (extracted) | at least 4 | 27.658 |  | ff_hot | 27.658 | 27.658 | met |
| Bits lost while the array sleeps at its clamp level | at most 0 | 0 | bits | tt | 0 | 0 | met |
| Sleep hold SNM at the clamp level, mean of 50 mismatch samples, tt (schematic) | at least 60 | 396.3 | mV | tt, mean of 50 samples | 396.3 | 396.3 | met on the schematic |
| Sleep hold SNM at the clamp level, sigma of 50 mismatch samples, tt; 150 mV is what mean - 4 sigma >= 60 mV allows below half the rail | at most 150 | 7.1349 | mV | tt, sigma of 50 samples | 7.1349 | 7.1349 | met on the schematic |
| Sleep hold SNM at the clamp level, mean of 50 mismatch samples, ss_cold (schematic) | at least 60 | 392.1 | mV | ss_cold, mean of 50 samples | 392.1 | 392.1 | met on the schematic |
| Sleep hold SNM at the clamp level, sigma of 50 mismatch samples, ss_cold; 150 mV is what mean - 4 sigma >= 60 mV allows below half the rail | at most 150 | 5.146 | mV | ss_cold, sigma of 50 samples | 5.146 | 5.146 | met on the schematic |
| Sleep hold SNM at the clamp level, mean of 50 mismatch samples, ff_hot (schematic) | at least 60 | 345.08 | mV | ff_hot, mean of 50 samples | 345.08 | 345.08 | met on the schematic |
| Sleep hold SNM at the clamp level, sigma of 50 mismatch samples, ff_hot; 150 mV is what mean - 4 sigma >= 60 mV allows below half the rail | at most 150 | 7.755 | mV | ff_hot, sigma of 50 samples | 7.755 | 7.755 | met on the schematic |
| Sleep hold SNM at the clamp level, mean of 50 mismatch samples, sf_hot (schematic) | at least 60 | 342.57 | mV | sf_hot, mean of 50 samples | 342.57 | 342.57 | met on the schematic |
| Sleep hold SNM at the clamp level, sigma of 50 mismatch samples, sf_hot; 150 mV is what mean - 4 sigma >= 60 mV allows below half the rail | at most 150 | 5.9278 | mV | sf_hot, sigma of 50 samples | 5.9278 | 5.9278 | met on the schematic |
| Sleep hold SNM at the clamp level, mean of 50 mismatch samples, fs_hot (schematic) | at least 60 | 310.46 | mV | fs_hot, mean of 50 samples | 310.46 | 310.46 | met on the schematic |
| Sleep hold SNM at the clamp level, sigma of 50 mismatch samples, fs_hot; 150 mV is what mean - 4 sigma >= 60 mV allows below half the rail | at most 150 | 7.1267 | mV | fs_hot, sigma of 50 samples | 7.1267 | 7.1267 | met on the schematic |
| Read SNM with the footer's drop, mean - 3 sigma of 50 mismatch samples, at the worst corner (schematic) | at least 80 | 228.57 | mV | fs_hot, 3sigma of 50 samples | 228.57 | 336.91 | met on the schematic |
| Virtual ground at the clock edge that launches the first read after wake (extracted) | at most 30 | 0.169 | mV | ff_hot | 0.07 | 0.169 | met on the schematic |
| Wrong bits in the first read after wake (extracted) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Rising clock edges from the release of SLEEP to the one that launches that first correct read (extracted) | at most 3 | 2 | cycles | tt | 2 | 2 | met on the schematic |
| Supply current on alternating reads and writes at 50 MHz, typical, 1.2 V, 27 C (schematic) | at most 160 | 120.01 | uA | tt | 120.01 | 120.01 | met on the schematic |
| Python model against transistors on array standby current, same corner | at most 25 | 3.405 | % | ss_cold | 0.839 | 3.405 | met on the schematic |
| Checkerboard and its inverse written and read through sleep and wake at typical (extracted) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Self-checking bench of the wake sequencer: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Wake sequencer through the kit's OpenROAD flow: routing and DRC violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Wake sequencer through the kit's OpenROAD flow: worst setup or hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.1704 | ns | tt | 0.1704 | 0.1704 | met |
| Array standby current with bias off over bias on, ff, 1.32 V, 70 C, stretch | at least 8 | 27.658 |  | ff_hot | 27.658 | 27.658 | met (stretch) |
| Array standby current with bias on, ff, 1.32 V, 70 C, stretch | at most 60 | 37.965 | nA | ff_hot | 37.965 | 37.965 | met (stretch) |
| The macro bench starts in reset, which is deep sleep, and is in sleep after deep sleep before edge 1: FOOT low, the header on, the clamps on, Q low, VDDP at 90% of VDD or more | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Each standby state is what the figures need: FOOT as intended and VSL steady | at most 0 | 0 |  | tt | 0 | 0 | met |
| The cell under test sits within 5 mV of the VSL solved on the whole core through every butterfly sweep | at most 5 | 0 | mV | tt sample 1 | 0 | 0 | met on the schematic |
| The co-simulated wake sequencer's outputs at a known level before every clock edge after RST_N is released | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| FOOT stays high and the precharge hold off until the hold-limit read's wordline is below 10% of VDD | at least 0 | 18.736 | ns | ss_cold | 18.736 | 19.495 | met on the schematic |
| Whole macro in deep sleep, clock stopped, from its operating point (extracted core) | at most 200 | 190.04 | nA | ff_hot | 190.04 | 190.04 | met on the schematic |
| Whole macro in deep sleep, clock stopped, the plan's goal (extracted core) | at most 100 | 190.04 | nA | ff_hot | 190.04 | 190.04 | missed on the schematic (stretch) |
| Deep sleep's current as a share of sleep's, both with the clock stopped from their operating points: below 100, below sleep's (extracted core) | at most 100 | 24.38 | % | ss_cold | 18.87 | 24.38 | met on the schematic |
| The deep-sleep bench's states are what its figures need: deep sleep, a plain sleep and the awake macro steady at their operating points, RST_N turning the header off | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Wrong bits read after a wake from deep sleep, deep entry at a read's hold limit, a write presented with DSLP high, a reset in deep sleep and in a wake's VDDP ramp (extracted core) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Highest wordline, as a share of VDD, while the wordline clamps are on and until the edge after their release (extracted core) | at most 5 | 1.252 | % | ss_cold | 0.917 | 1.252 | met on the schematic |
| Highest Q, as a share of VDD, while the output clamps are on, from 1 ns after each clamping edge (a high Q falls in about 0.5 ns; extracted core) | at most 5 | 2.634 | % | sf_hot | 1.416 | 2.634 | met on the schematic |
| Lowest VDDP, as a share of VDD, at each release of the wordline clamps and at each accepted access's edge (extracted core) | at least 90 | 91.06 | % | fs_hot | 91.06 | 92.69 | met on the schematic |
| VDDP's drop under an access, averaged over the high phase, the largest of the deep-sleep bench's accesses (extracted core) | at most 30 | 12.008 | mV | ss_cold | 12.008 | 12.008 | met on the schematic |
| The co-simulated wake sequencer's outputs at a known level before every clock edge after RST_N is released, deep-sleep bench | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Rising clock edges from DSLP and SLEEP low to the one that launches the first correct read after deep sleep (extracted core) | at most 4 | 3 | cycles | tt | 3 | 3 | met on the schematic |
| Virtual ground at the edge that launches the first read after deep sleep (extracted core) | at most 30 | 0.057 | mV | ff_hot | 0 | 0.057 | met on the schematic |
| Wrong bits in the first read after deep sleep (extracted core) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| The deep-wake bench starts in deep sleep: FOOT low, both header legs off, the sequencer's outputs at 0, Q low | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Highest wordline, as a share of VDD, in deep sleep and through the wake until the edge after the clamps' release (extracted core) | at most 5 | 1.025 | % | tt | 1.025 | 1.025 | met on the schematic |
| Lowest VDDP, as a share of VDD, at the release of the wordline clamps and at each accepted access's edge after deep sleep (extracted core) | at least 90 | 92.32 | % | tt | 92.32 | 92.32 | met on the schematic |
| Q holds through every write and every edge with no access | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| A write presented together with SLEEP high is discarded: the row reads its old word after wake | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Every read of the supply-current bench returns its word, so the current is a working macro's | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Largest distance from any part of an N+ area outside NWell to a contacted substrate tie (the kit's LU.b), drawn core | at most 20 | 12.843 | um | tt | 12.843 | 12.843 | met |
| N+ areas of the drawn core with a part farther than 20 um from a substrate tie (LU.b) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Spaces of the drawn core beside wide Metal1 to Metal5 and TopMetal2 lines below the kit's M1.e, M1.f, Mn.e, Mn.f and TM2.bR | at most 0 | 0 |  | tt | 0 | 0 | met |
| Bitline level that writes a stored 1, mean - 3 sigma of 50 mismatch samples, at the worst corner (schematic); above 100 mV, the level the write drivers pull BL below | at least 100 | 335.07 | mV | sf_hot, 3sigma of 50 samples | 335.07 | 490.73 | met on the schematic |
| Wordline margin below VDD that writes a stored 1, mean - 3 sigma of 50 mismatch samples, at the worst corner (schematic); above 0, since the wordline reaches VDD | at least 0 | 349.18 | mV | ss_cold, 3sigma of 50 samples | 349.18 | 649.16 | met on the schematic |
| The model's sleeping VSL lies in the ff_hot design window, 0.30 to 0.55 V (mV outside it) | at most 0 | 0 | mV | ff_hot | 0 | 0 | met on the schematic |

Per corner, from the same run's bench output (post.log and command.log of each run, printed by
doc/tables.py; the margin statistics over the 50 mismatch samples of each corner).

Timing:

| figure | from | tt (1.2 V, 27 C) | ss_cold (1.08 V, 0 C) | ff_hot (1.32 V, 70 C) | sf_hot (1.08 V, 70 C) | fs_hot (1.08 V, 70 C) |
|---|---|---|---|---|---|---|
| Read access, clock to Q (ns) | extracted | 2.011 | 3.035 | 1.522 | 2.573 | 2.568 |
| Wake, SLEEP low to first accepted read (cycles) | extracted | 2 | 2 | 2 | 2 | 2 |
| VSL at the first read's edge (mV) | extracted | 0.087 | 0.07 | 0.169 | 0.088 | 0.094 |
| Smallest bitline split at SAE (mV) | extracted | 390.3 | 379.9 | 385.6 | 317.5 | 380.6 |
| Hold-limit read's wordline off to FOOT falling (ns) | extracted | 19.26 | 18.74 | 19.5 | 18.99 | 18.99 |
| Pattern errors (bits) | extracted | 0 | 0 | 0 | 0 | 0 |
| Wake from deep sleep, DSLP and SLEEP low to first accepted read (cycles) | extracted | 3 | 3 | 3 | 3 | 3 |
| VSL at the first read's edge after deep sleep (mV) | extracted | 0.001 | 0 | 0.057 | 0.003 | 0.022 |
| VDDP at that edge (% of VDD) | extracted | 100 | 100 | 99.99 | 100 | 100 |

Standby current (the ratio row binds at ff_hot only):

| figure | from | tt (1.2 V, 27 C) | ss_cold (1.08 V, 0 C) | ff_hot (1.32 V, 70 C) | sf_hot (1.08 V, 70 C) | fs_hot (1.08 V, 70 C) |
|---|---|---|---|---|---|---|
| Whole macro asleep, clock stopped (nA) | extracted | 32.49 | 2.305 | 1007 | 213.7 | 150.4 |
| Array, bias on (nA) | extracted | 2.628 | 0.2812 | 37.97 | 4.872 | 13.28 |
| Array, bias off (nA) | extracted | 19.52 | 0.8839 | 1050 | 36.44 | 320.9 |
| Ratio, bias off over bias on | extracted | 7.428 | 3.143 | 27.66 | 7.479 | 24.16 |
| VSL asleep (mV) | extracted | 193 | 189.5 | 336.4 | 232 | 241.9 |
| Bits lost asleep, both patterns | extracted | 0 | 0 | 0 | 0 | 0 |
| Array, bias on (nA) | model | 2.67 | 0.2716 | 38.36 | 4.927 | 13.39 |
| Ratio, bias off over bias on | model | 7.522 | 3.845 | 27.27 | 7.459 | 23.89 |
| VSL asleep (mV) | model | 194.5 | 188.8 | 337.3 | 232.6 | 242 |
| Model against the extracted core, bias on (%) | model | 1.61 | 3.405 | 1.053 | 1.118 | 0.839 |

Deep sleep:

| figure | from | tt (1.2 V, 27 C) | ss_cold (1.08 V, 0 C) | ff_hot (1.32 V, 70 C) | sf_hot (1.08 V, 70 C) | fs_hot (1.08 V, 70 C) |
|---|---|---|---|---|---|---|
| VDDP in deep sleep (mV) | extracted | 18.86 | 54.86 | 18.79 | 59.48 | 14.7 |
| Bitlines in deep sleep, lowest (mV) | extracted | 114.2 | 106.8 | 136.9 | 98.01 | 145.8 |
| Bitlines in deep sleep, highest (mV) | extracted | 116.2 | 115 | 138.2 | 104 | 146.6 |
| VSL in deep sleep (mV) | extracted | 190.8 | 189.4 | 313.9 | 221.8 | 231.6 |
| VSL's rise at the wake's precharge, before FOOT rises (mV) | extracted | 61.62 | 56.03 | 66.66 | 55.66 | 53.54 |
| Highest wordline while clamped (% of VDD) | extracted | 1.025 | 1.252 | 0.961 | 1.031 | 0.917 |
| Highest Q while clamped (% of VDD) | extracted | 1.856 | 1.484 | 2.083 | 2.634 | 1.416 |
| Lowest VDDP at a clamp release or an accepted edge (% of VDD) | extracted | 92.32 | 91.17 | 92.69 | 91.88 | 91.06 |
| VDDP's drop under an access, high-phase mean (mV) | extracted | 11.91 | 12.01 | 12.51 | 12.27 | 13.61 |
| Wrong bits in the deep bench's reads | extracted | 0 | 0 | 0 | 0 | 0 |
| Energy of a deep entry, 2 cycles (pJ) | extracted | 2.959 | 2.307 | 3.831 | 2.387 | 2.38 |
| Energy of a deep wake to the first accepted edge (pJ) | extracted | 4.155 | 3.165 | 5.399 | 3.416 | 3.397 |
| Break-even time of deep sleep against sleep (us) | extracted | 233.3 | 2907 | 8.555 | 31.43 | 45.36 |

Supply current by state, clock stopped (the breakdowns are in doc/datasheet.md):

| state, whole macro (nA) | tt (1.2 V, 27 C) | ss_cold (1.08 V, 0 C) | ff_hot (1.32 V, 70 C) | sf_hot (1.08 V, 70 C) | fs_hot (1.08 V, 70 C) |
|---|---|---|---|---|---|
| Awake, clock stopped | 49.56 | 2.929 | 2022 | 244.9 | 459.4 |
| Sleep, clock stopped | 32.49 | 2.305 | 1007 | 213.7 | 150.4 |
| Deep sleep, clock stopped | 7.087 | 0.562 | 190 | 42.74 | 32.46 |

Margins, schematic cell with mismatch, 50 samples a corner:

| figure | from | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|---|
| Hold SNM at the clamp level, mean / sigma / mean - 4 sigma (mV) | schematic | 396.3 / 7.13 / 367.8 | 392.1 / 5.15 / 371.5 | 345.1 / 7.75 / 314.1 | 342.6 / 5.93 / 318.9 | 310.5 / 7.13 / 282.0 |
| Read SNM with the footer's drop, mean - 3 sigma (mV) | schematic | 290.2 | 272.6 | 261.9 | 265.9 | 228.6 |
| Write, bitline level that flips a stored 1, mean / sigma / mean - 3 sigma (mV) | schematic | 453.5 / 12.39 / 416.4 | 374.5 / 12.36 / 337.4 | 441.1 / 15.08 / 395.9 | 373.7 / 12.89 / 335.1 | 451.7 / 12.36 / 414.6 |
| Write, wordline below VDD that still flips it, mean / sigma / mean - 3 sigma (mV) | schematic | 495.7 / 13.43 / 455.3 | 386.7 / 12.51 / 349.2 | 603.7 / 15.14 / 558.3 | 396.7 / 13.38 / 356.5 | 513.9 / 12.73 / 475.7 |

Read the ratio with care. Against the first cut (i_on 56.65 nA, i_off 267.6 nA at ff_hot), the
sleeping current fell 1.5 times, and the rest of the rise comes from a larger bias-off current:
the 1.2 um access devices leak more with the bias off. At the first cut's bias-off current the new
i_on would give a ratio near 7 (doc/notes.md, The sizing round). The ratio is also low when cold
(3.14 at ss_cold, where gate tunnelling is most of a cell's bias-off current), so the fourfold cut
holds where the row binds it, at ff, 1.32 V, 70 C, and not at every corner. In sleep the whole
macro draws far more than its array at the hot corners (1,007 nA against 38 nA at ff_hot):
the periphery is not source-biased. Deep sleep switches it off: 190.0 nA at ff_hot, 19% of
sleep's.

Supply current at tt, 1.2 V, 27 C, with the extracted core: 120.0 uA on alternating reads and
writes at 50 MHz (limit 160 uA).

The wake sequencer: its testbench and reset test give 0 failures and 0 unknown outputs (2958
checks); through the kit's OpenROAD flow it is routed with 0 DRC, antenna or unrouted violations,
26 cells and 324.78 um2, with worst slack +0.170 ns (hold at the fast corner; setup +8.465 ns slow,
+8.782 ns fast; 5% derates). In every macro and deep run its outputs were at a known level before
every clock edge, and in the macro runs FOOT fell 18.7 ns or more after the hold-limit read's
wordline.

The drawn core alone (signoff/core.toml): DRC 0 errors in the kit's KLayout deck, LVS match,
extraction, area 3,434.7 um2 (budget 3,500), no bit lost asleep at tt, ss_cold and ff_hot, VSL
inside each corner's design window; its two layout faults caught (LVS and DRC). The rule script on
the core: farthest N+ point 12.8 um from a substrate tie (LU.b, 20 um), no wide-metal spacing
violation.

Each block's shortest bench was also run once at the crossings that the ranges allow (ss 1.08 V at
0 and 70 C, ff at 1.08 V and 70 C and at 1.32 V and 0 C, and the passives against the transistors):
no block stopped working and no row was missed. The slowest read was 2.919 ns at ss, 1.08 V, 70 C
(doc/notes.md, Crossings). Those runs predate the wake sequencer, deep sleep and the ladder. The
deep and deepwake benches, which hold the sequencer, deep sleep and the ladder, were run at the
three crossings beyond the corners: every deep-sleep row met, wake in 3 cycles, no bit lost, deep
sleep 3.6 to 155 nA (doc/notes.md, Deep sleep at the crossings). The macro bench was not rerun at
the crossings with the sequencer and the ladder.

Planted faults in rhivel.toml, all caught in the run: halved_margin and swapped_edge (known-answer
tests), model_halved_term and model_swapped_sign (the model's tests), ic_pattern (the leak bench
refuses a pattern set by .ic on every node), clamp_gate (the clamp's gate on VSS in the schematic
and the layout: bits lost, row `retained`), clamp_short (the clamp 5 um long in the schematic and
the layout: the model's VSL at ff_hot under its window, row `model_vsl_window`), seq_sync_reset (the
sequencer's reset left out of its flip-flops' event lists: row `seq_unknowns`), seq_early_release
(the clamps, FOOT and READY released at the same edge as the header turns on: VDDP far below 90%
at the release, row `deepwake_vddp_use`), wl15_clamp (row 15's wordline clamp left out of the row
decoder: WL15 above 5% of VDD in deep sleep, row `deepwake_wordlines`).

## Use

```
make sim                                  # the macro bench at typical: writes and reads across sleep and wake
make sim CORNER=ss VDD=1.08 TEMP=0        # the same at the ss process, 1.08 V, 0 C
make leak CORNER=ff VDD=1.32 TEMP=70      # array standby current with bias on and off, and the ratio
make yield VSL=0.30 BITS=8192             # expected failing bits of a bank from the model (CORNER, TEMP optional)
make flow                                 # the wake sequencer through the kit's OpenROAD flow, build/flow
make layout                               # the core's and the ladder's GDS, build/layout/core.gds and ladder.gds
make plots                                # doc/*.png: layout plots and the datasheet's curves
make test                                 # known-answer tests, the sign-off of every configuration, the pending list
```

`make sim` takes about 12 minutes at tt on one free core (about 19 at the ss and ff processes), nearly
all of it one ngspice transient that prints nothing; benches/progress.py, started beside signoff by
the target, first says what runs and how long it takes, then prints a line a minute with ngspice's
CPU time against that, and ends with signoff.

One bench at one corner runs through the sign-off command, for example the deep-sleep bench:
`signoff sim signoff/rhivel.toml deep --corner tt --out build/deep_tt` (with build/venv/bin first
on PATH, after `make venv netlist rtl layout`).

`make sim` and `make test` are the two commands. The first sets up (netlists the leaf cells with
xschem, draws the core) and runs the main bench; the second passes the tests on a fresh machine
(`.ci/run` installs what they use and runs it). `make yield` fits the hold margin of 200 mismatch
draws of the cell at the corner and prints the bank's expected failing bits and the chance of any;
a VSL outside the fitted 0 to 0.6 V, a BITS that is not a whole number of one or more, or an
unknown CORNER stops it with an error. The Makefile makes a virtual environment, build/venv, with
the Python packages that the project imports (pytest, NumPy, matplotlib, KLayout), and runs the tests, the
benches and `make plots` from it. The macro bench names the extracted core's and ladder's storage
nodes in its start state, and so does the bank bench, so they run on the drawn blocks, not with
`--schematic`.

## Sign-off

The project needs `signoff`, the sign-off command of this machine (`signoff help`). `make test` runs
`signoff run` on each configuration in signoff/: rhivel.toml judges every locked row of the
specification (signoff/rhivel.limits.toml, a copy of the locked file) at its corners and mismatch
samples, the project's own rows and the planted faults; core.toml signs the drawn core off alone
(DRC in the kit's KLayout deck, LVS, extraction, its area and the leak bench on the core with the
ladder's schematic leaves), and ladder.toml the drawn ladder (DRC, LVS, extraction, its area and the
bank bench on the extracted block). The last line of
each run is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in signoff/pending with its reason and best figure; the list also holds every part
of the specification not built yet.

## Repository

| folder | holds |
|---|---|
| xschem/ | leaf schematics and symbols (rowdec.sch is written by rowdec_gen.py; stack.sch, canary_a.sch and canary_b.sch by ladder_gen.py) |
| spice/ | the levels above the leaves |
| layout/ | core.tcl and ladder.tcl (Magic), rules.py (the two kit rules), plot.py |
| benches/ | decks, post scripts and command benches; inc/ holds generated stimuli and start states (`make generated`) |
| rhivel/ | Python: measurements, the leakage and retention model, raw reader, ngspice runner, sequences, start-state writer, the ladder's trim search (ladder.py) |
| rtl/ | the wake sequencer (SystemVerilog) and gates.py, which maps it onto the kit's cells and proves the two equal |
| tb/ | the wake sequencer's testbench and reset test (bench `seq`, benches/seq_run.py) |
| flow/ | the wake sequencer through the kit's OpenROAD flow (bench `flow`, flow/flow.py) |
| tests/ | known-answer tests, planted faults (faults/), cases the tests write (cases/) |
| signoff/ | configurations and the pending list |
| doc/ | the datasheet, design notes, the design review, plots and their generators (curves.py, tables.py) |
