# Rhivel

Rhivel is a 16-word x 16-bit synchronous SRAM macro on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V,
0 to 70 C) for the always-on data memory of a battery-powered SoC. In sleep its array's virtual
ground VSL rises to the level that a stack of diode-connected NMOS clamps holds, cutting the array's
standby current with every bit retained; a shared NMOS footer pulls VSL down before the first access
after wake. Two banks of canary cells, made weaker than every array cell by their leakage, set how
much of the stack is used: each sleep starts at the top level, and a bank whose cell flips closes a
bypass, so VSL falls to the next level down and rests at the highest one that this die, at its
supply and temperature, still holds; at sf_hot the banks act too late and the array loses its data.
In deep sleep a PMOS header also switches off the periphery's rail VDDP, and clamps hold every
wordline and Q low, so only the array and a small always-on control draw current. It is
transistor-level IP: xschem leaf cells, SPICE levels above them, a core (array and footer) and a
ladder (clamp stack and canary banks) drawn in Magic under the kit's ordinary logic rules, plain
ngspice benches, and a sign-off by `signoff`.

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

From `bash .ci/run` (which runs `make test`) in a clean clone of commit e38a27e with an empty HOME,
the system PATH (/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin) and a copy of the
lock beside it, 2026-12-26: core.toml and ladder.toml SIGNOFF PASS, rhivel.toml SIGNOFF OPEN (what
failed is on signoff/pending: the guard's goal at sf_hot and the clamp_gate fault), exit 0, 57.5
minutes and 333.6 CPU-minutes on 8 cores (doc/notes.md, CI budget). Every row of the specification
is built and met at its corners at the ladder's settled level, and so is every deep-sleep row. At
sf_hot, sleep entered from awake loses the array's data (the datasheet, The canary ladder).
signoff/pending holds, besides those two, the ladder's misses (the banks' current asleep, the sleep
entry at sf_hot, which loses the array's data, the FAIL lines' coupling, the banks' order over
mismatch, the 20 nA goal), the CI budget, the row decoder bench's listed miss and the 100 nA goal
for deep sleep.

Each row says where its figure comes from. "Extracted" rows run the drawn core's and ladder's
extractions (capacitance only) with the periphery (row decoder, column periphery, sense amplifiers,
control, header, always-on control) as schematics and kit cells, which is why signoff prints "met
on the schematic" for the macro's rows; the leak rows hold the extracted core and ladder alone, and
signoff prints "met". The SNM, guard and write-margin rows run schematics with mismatch, as the
specification asks. The model row compares the model, fitted on the schematic cell, footer, stack
and banks, with the extracted core and ladder. The table is signoff's own
(build/signoff/rhivel/spec/table.md of that run; "Worst" is the worst corner's figure):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard and its inverse written and read at 50 MHz after sleep and wake, critical row and column (extracted) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Read access, clock to valid data, at the worst corner (extracted) | at most 5 | 3.036 | ns | ss_cold | 1.5223 | 3.036 | met on the schematic |
| Array standby current with bias off over bias on, ff, 1.32 V, 70 C (extracted) | at least 4 | 50.632 |  | ff_hot | 50.632 | 50.632 | met |
| Bits lost while the array sleeps at its clamp level | at most 0 | 0 | bits | tt | 0 | 0 | met |
| Sleep hold SNM at the clamp level, mean of 50 mismatch samples, tt (schematic) | at least 60 | 173.44 | mV | tt, mean of 50 samples | 173.44 | 173.44 | met on the schematic |
| Sleep hold SNM at the clamp level, sigma of 50 mismatch samples, tt; 150 mV is what mean - 4 sigma >= 60 mV allows below half the rail | at most 150 | 5.5974 | mV | tt, sigma of 50 samples | 5.5974 | 5.5974 | met on the schematic |
| Sleep hold SNM at the clamp level, mean of 50 mismatch samples, ss_cold (schematic) | at least 60 | 155.48 | mV | ss_cold, mean of 50 samples | 155.48 | 155.48 | met on the schematic |
| Sleep hold SNM at the clamp level, sigma of 50 mismatch samples, ss_cold; 150 mV is what mean - 4 sigma >= 60 mV allows below half the rail | at most 150 | 3.947 | mV | ss_cold, sigma of 50 samples | 3.947 | 3.947 | met on the schematic |
| Sleep hold SNM at the clamp level, mean of 50 mismatch samples, ff_hot (schematic) | at least 60 | 260.78 | mV | ff_hot, mean of 50 samples | 260.78 | 260.78 | met on the schematic |
| Sleep hold SNM at the clamp level, sigma of 50 mismatch samples, ff_hot; 150 mV is what mean - 4 sigma >= 60 mV allows below half the rail | at most 150 | 6.2317 | mV | ff_hot, sigma of 50 samples | 6.2317 | 6.2317 | met on the schematic |
| Sleep hold SNM at the clamp level, mean of 50 mismatch samples, sf_hot (schematic) | at least 60 | 183.93 | mV | sf_hot, mean of 50 samples | 183.93 | 183.93 | met on the schematic |
| Sleep hold SNM at the clamp level, sigma of 50 mismatch samples, sf_hot; 150 mV is what mean - 4 sigma >= 60 mV allows below half the rail | at most 150 | 9.8585 | mV | sf_hot, sigma of 50 samples | 9.8585 | 9.8585 | met on the schematic |
| Sleep hold SNM at the clamp level, mean of 50 mismatch samples, fs_hot (schematic) | at least 60 | 167.32 | mV | fs_hot, mean of 50 samples | 167.32 | 167.32 | met on the schematic |
| Sleep hold SNM at the clamp level, sigma of 50 mismatch samples, fs_hot; 150 mV is what mean - 4 sigma >= 60 mV allows below half the rail | at most 150 | 5.6793 | mV | fs_hot, sigma of 50 samples | 5.6793 | 5.6793 | met on the schematic |
| Read SNM with the footer's drop, mean - 3 sigma of 50 mismatch samples, at the worst corner (schematic) | at least 80 | 228.59 | mV | fs_hot, 3sigma of 50 samples | 228.59 | 336.91 | met on the schematic |
| Virtual ground at the clock edge that launches the first read after wake (extracted) | at most 30 | 0.444 | mV | ff_hot | 0.217 | 0.444 | met on the schematic |
| Wrong bits in the first read after wake (extracted) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Rising clock edges from the release of SLEEP to the one that launches that first correct read (extracted) | at most 3 | 2 | cycles | tt | 2 | 2 | met on the schematic |
| Supply current on alternating reads and writes at 50 MHz, typical, 1.2 V, 27 C (schematic) | at most 160 | 121.89 | uA | tt | 121.89 | 121.89 | met on the schematic |
| Python model against transistors on array standby current, same corner | at most 25 | 9.752 | % | ss_cold | 0.941 | 9.752 | met on the schematic |
| Checkerboard and its inverse written and read through sleep and wake at typical (extracted) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Self-checking bench of the wake sequencer: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Wake sequencer through the kit's OpenROAD flow: routing and DRC violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Wake sequencer through the kit's OpenROAD flow: worst setup or hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.1704 | ns | tt | 0.1704 | 0.1704 | met |
| Array standby current with bias off over bias on, ff, 1.32 V, 70 C, stretch | at least 8 | 50.632 |  | ff_hot | 50.632 | 50.632 | met (stretch) |
| Array standby current with bias on, ff, 1.32 V, 70 C, stretch | at most 60 | 22.704 | nA | ff_hot | 22.704 | 22.704 | met (stretch) |
| N+ areas of the drawn ladder with a part farther than 20 um from a substrate tie (LU.b) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Spaces of the drawn ladder beside wide Metal1 to Metal5 and TopMetal2 lines below the kit's M1.e, M1.f, Mn.e, Mn.f and TM2.bR | at most 0 | 0 |  | tt | 0 | 0 | met |
| The macro bench starts in reset, which is deep sleep, and is in sleep after deep sleep before edge 1: FOOT low, the header on, the clamps on, Q low, VDDP at 90% of VDD or more | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Each standby state is what the figures need: FOOT as intended and VSL steady | at most 0 | 0 |  | tt | 0 | 0 | met |
| The cell under test sits within 5 mV of the VSL solved on the whole core through every butterfly sweep | at most 5 | 0 | mV | tt sample 1 | 0 | 0 | met on the schematic |
| The co-simulated wake sequencer's outputs at a known level before every clock edge after RST_N is released | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| FOOT stays high and the precharge hold off until the hold-limit read's wordline is below 10% of VDD | at least 0 | 18.735 | ns | ss_cold | 18.735 | 19.495 | met on the schematic |
| Whole macro in deep sleep, clock stopped, from its operating point (extracted core) | at most 200 | 182.31 | nA | ff_hot | 182.31 | 182.31 | met on the schematic |
| Whole macro in deep sleep, clock stopped, the plan's goal (extracted core) | at most 100 | 182.31 | nA | ff_hot | 182.31 | 182.31 | missed on the schematic (stretch) |
| Deep sleep's current as a share of sleep's, both with the clock stopped from their operating points: below 100, below sleep's (extracted core) | at most 100 | 20 | % | sf_hot | 15.47 | 20 | met on the schematic |
| The deep-sleep bench's states are what its figures need: deep sleep, a plain sleep and the awake macro steady at their operating points, RST_N turning the header off | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Wrong bits read after a wake from deep sleep, deep entry at a read's hold limit, a write presented with DSLP high, a reset in deep sleep and in a wake's VDDP ramp (extracted core) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Highest wordline, as a share of VDD, while the wordline clamps are on and until the edge after their release (extracted core) | at most 5 | 1.266 | % | ss_cold | 0.912 | 1.266 | met on the schematic |
| Highest Q, as a share of VDD, while the output clamps are on, from 1 ns after each clamping edge (a high Q falls in about 0.5 ns; extracted core) | at most 5 | 2.628 | % | sf_hot | 1.414 | 2.628 | met on the schematic |
| Lowest VDDP, as a share of VDD, at each release of the wordline clamps and at each accepted access's edge (extracted core) | at least 90 | 91.06 | % | fs_hot | 91.06 | 92.69 | met on the schematic |
| VDDP's drop under an access, averaged over the high phase, the largest of the deep-sleep bench's accesses (extracted core) | at most 30 | 12.008 | mV | ss_cold | 12.008 | 12.008 | met on the schematic |
| The co-simulated wake sequencer's outputs at a known level before every clock edge after RST_N is released, deep-sleep bench | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Rising clock edges from DSLP and SLEEP low to the one that launches the first correct read after deep sleep (extracted core) | at most 4 | 3 | cycles | tt | 3 | 3 | met on the schematic |
| Virtual ground at the edge that launches the first read after deep sleep (extracted core) | at most 30 | 0.356 | mV | ff_hot | 0.162 | 0.356 | met on the schematic |
| Wrong bits in the first read after deep sleep (extracted core) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| The deep-wake bench starts in deep sleep: FOOT low, both header legs off, the sequencer's outputs at 0, Q low | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Highest wordline, as a share of VDD, in deep sleep and through the wake until the edge after the clamps' release (extracted core) | at most 5 | 1.027 | % | tt | 1.027 | 1.027 | met on the schematic |
| Lowest VDDP, as a share of VDD, at the release of the wordline clamps and at each accepted access's edge after deep sleep (extracted core) | at least 90 | 92.31 | % | tt | 92.31 | 92.31 | met on the schematic |
| Q holds through every write and every edge with no access | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| A write presented together with SLEEP high is discarded: the row reads its old word after wake | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Every read of the supply-current bench returns its word, so the current is a working macro's | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Largest distance from any part of an N+ area outside NWell to a contacted substrate tie (the kit's LU.b), drawn core | at most 20 | 12.843 | um | tt | 12.843 | 12.843 | met |
| N+ areas of the drawn core with a part farther than 20 um from a substrate tie (LU.b) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Spaces of the drawn core beside wide Metal1 to Metal5 and TopMetal2 lines below the kit's M1.e, M1.f, Mn.e, Mn.f and TM2.bR | at most 0 | 0 |  | tt | 0 | 0 | met |
| Bitline level that writes a stored 1, mean - 3 sigma of 50 mismatch samples, at the worst corner (schematic); above 100 mV, the level the write drivers pull BL below | at least 100 | 335.07 | mV | sf_hot, 3sigma of 50 samples | 335.07 | 490.73 | met on the schematic |
| Wordline margin below VDD that writes a stored 1, mean - 3 sigma of 50 mismatch samples, at the worst corner (schematic); above 0, since the wordline reaches VDD | at least 0 | 349.18 | mV | ss_cold, 3sigma of 50 samples | 349.18 | 649.16 | met on the schematic |
| An array cell's hold SNM, no mismatch, at each canary bank's nominal failure level: the least of the two (schematic banks and cell) | at least 60 | 91.27 | mV | tt | 91.27 | 130.78 | met on the schematic |
| Every bank's nominal failure level at least 30 mV from every level of the ladder on the extracted core, so that the benches and the model settle alike | at least 30 | 97.5 | mV | fs_hot | 97.5 | 188.4 | met on the schematic |
| Bank b, guarding L2, fails first: bank a's failure level above bank b's | at least 0 | 25 | mV | ss_cold | 25 | 35 | met on the schematic |
| The canary banks alone: a flipped cell raises FAIL asleep, FOOT high rewrites every cell and clears FAIL, and the banks hold at 0.3 V (schematic) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| VSL after sleep entry on the extracted core and ladder within 10 mV of the trim search's level | at most 10 | 0.63 | mV | tt | 0 | 0.63 | met on the schematic |
| The level the transient settles at is the trim search's: the banks that flip are the ones the trim search found failed | at most 0 | 0 |  | ff_hot | 0 | 0 | met on the schematic |
| From the first cell of bank b flipping to its bypass closed (FAIL_B past half the supply), extracted ladder | at most 10 | 1.3568 | us | ff_hot | 1.3568 | 1.3568 | met on the schematic |
| The checkerboard kept through sleep entry, VSL's overshoot while bank b flips and the fall to L1 | at most 0 | 0 | bits | ff_hot | 0 | 0 | met on the schematic |
| Array standby current with bias off over bias on at the ladder's settled level, every corner (extracted) | at least 4 | 10.834 |  | sf_hot | 10.834 | 215.69 | met |
| Array standby ratio at the settled level, the plan's goal of 10 at every corner (extracted) | at least 10 | 10.834 |  | sf_hot | 10.834 | 215.69 | met (stretch) |
| Array standby current with bias on at the settled level, ff_hot, the plan's goal (extracted) | at most 20 | 22.704 | nA | ff_hot | 22.704 | 22.704 | missed (stretch) |
| An array cell's hold SNM at the lower of the canary banks' failure levels, each of the same draw, mean of 50 mismatch samples, tt (schematic) | at least 60 | 97.957 | mV | tt, mean of 50 samples | 97.957 | 97.957 | met on the schematic |
| The same hold SNM, sigma of 50 mismatch samples, tt; 150 mV is what mean - 4 sigma >= 60 mV allows below half the rail | at most 150 | 7.2997 | mV | tt, sigma of 50 samples | 7.2997 | 7.2997 | met on the schematic |
| An array cell's hold SNM at the lower of the canary banks' failure levels, each of the same draw, mean of 50 mismatch samples, ss_cold (schematic) | at least 60 | 126.36 | mV | ss_cold, mean of 50 samples | 126.36 | 126.36 | met on the schematic |
| The same hold SNM, sigma of 50 mismatch samples, ss_cold; 150 mV is what mean - 4 sigma >= 60 mV allows below half the rail | at most 150 | 4.5285 | mV | ss_cold, sigma of 50 samples | 4.5285 | 4.5285 | met on the schematic |
| An array cell's hold SNM at the lower of the canary banks' failure levels, each of the same draw, mean of 50 mismatch samples, ff_hot (schematic) | at least 60 | 110.4 | mV | ff_hot, mean of 50 samples | 110.4 | 110.4 | met on the schematic |
| The same hold SNM, sigma of 50 mismatch samples, ff_hot; 150 mV is what mean - 4 sigma >= 60 mV allows below half the rail | at most 150 | 10.122 | mV | ff_hot, sigma of 50 samples | 10.122 | 10.122 | met on the schematic |
| An array cell's hold SNM at the lower of the canary banks' failure levels, each of the same draw, mean of 50 mismatch samples, sf_hot (schematic) | at least 60 | 97.501 | mV | sf_hot, mean of 50 samples | 97.501 | 97.501 | met on the schematic |
| The same hold SNM, sigma of 50 mismatch samples, sf_hot; 150 mV is what mean - 4 sigma >= 60 mV allows below half the rail | at most 150 | 9.658 | mV | sf_hot, sigma of 50 samples | 9.658 | 9.658 | met on the schematic |
| An array cell's hold SNM at the lower of the canary banks' failure levels, each of the same draw, mean of 50 mismatch samples, fs_hot (schematic) | at least 60 | 129.68 | mV | fs_hot, mean of 50 samples | 129.68 | 129.68 | met on the schematic |
| The same hold SNM, sigma of 50 mismatch samples, fs_hot; 150 mV is what mean - 4 sigma >= 60 mV allows below half the rail | at most 150 | 6.6279 | mV | fs_hot, sigma of 50 samples | 6.6279 | 6.6279 | met on the schematic |
| The model's sleeping VSL lies in the ff_hot design window, 0.30 to 0.55 V (mV outside it) | at most 0 | 0 | mV | ff_hot | 0 | 0 | met on the schematic |

Per corner, from the same run's bench output (post.log and command.log of each run, printed by
doc/tables.py; the margin statistics over the 50 mismatch samples of each corner).

Timing:

| figure | from | tt (1.2 V, 27 C) | ss_cold (1.08 V, 0 C) | ff_hot (1.32 V, 70 C) | sf_hot (1.08 V, 70 C) | fs_hot (1.08 V, 70 C) |
|---|---|---|---|---|---|---|
| Read access, clock to Q (ns) | extracted | 2.011 | 3.036 | 1.522 | 2.573 | 2.568 |
| Wake, SLEEP low to first accepted read (cycles) | extracted | 2 | 2 | 2 | 2 | 2 |
| VSL at the first read's edge (mV) | extracted | 0.266 | 0.217 | 0.444 | 0.286 | 0.231 |
| Smallest bitline split at SAE (mV) | extracted | 389.1 | 379.4 | 385 | 316.9 | 379.8 |
| Hold-limit read's wordline off to FOOT falling (ns) | extracted | 19.26 | 18.73 | 19.5 | 18.99 | 18.99 |
| Pattern errors (bits) | extracted | 0 | 0 | 0 | 0 | 0 |
| Wake from deep sleep, DSLP and SLEEP low to first accepted read (cycles) | extracted | 3 | 3 | 3 | 3 | 3 |
| VSL at the first read's edge after deep sleep (mV) | extracted | 0.199 | 0.162 | 0.356 | 0.219 | 0.174 |
| VDDP at that edge (% of VDD) | extracted | 100 | 100 | 99.99 | 100 | 100 |

Standby current (the ratio row binds at ff_hot only):

| figure | from | tt (1.2 V, 27 C) | ss_cold (1.08 V, 0 C) | ff_hot (1.32 V, 70 C) | sf_hot (1.08 V, 70 C) | fs_hot (1.08 V, 70 C) |
|---|---|---|---|---|---|---|
| Whole macro asleep, clock stopped (nA) | extracted | 30.42 | 1.939 | 1002 | 216.7 | 141.3 |
| Array, bias on, current out of VSL (nA) | extracted | 0.4739 | 0.0133 | 22.7 | 5.003 | 3.256 |
| Array, bias off (nA) | extracted | 30.19 | 2.859 | 1150 | 54.21 | 337.3 |
| Ratio of the current out of VSL, bias off over bias on | extracted | 63.7 | 215.7 | 50.63 | 10.83 | 103.6 |
| VSL asleep, the ladder's settled level (mV) | extracted | 746 | 673.2 | 641.9 | 555.4 | 622.6 |
| Settled level (0, 1 or 2) | extracted | 2 | 2 | 1 | 1 | 2 |
| VSL at L0, every bypass closed (mV) | extracted | 195.9 | 190.8 | 354.5 | 254.8 | 242.7 |
| Bits lost asleep, both patterns | extracted | 0 | 0 | 0 | 0 | 0 |
| Array, bias on, current out of VSL (nA) | model | 0.499 | 0.0145 | 22.93 | 5.051 | 3.35 |
| Ratio of the current out of VSL, bias off over bias on | model | 59.85 | 212.3 | 49.61 | 10.78 | 99.97 |
| VSL asleep (mV) | model | 750.5 | 684.5 | 640.2 | 556.8 | 617.2 |
| Model against the extracted core, bias on (%) | model | 5.306 | 9.752 | 1.008 | 0.941 | 2.892 |

The canary ladder:

| figure | from | tt (1.2 V, 27 C) | ss_cold (1.08 V, 0 C) | ff_hot (1.32 V, 70 C) | sf_hot (1.08 V, 70 C) | fs_hot (1.08 V, 70 C) |
|---|---|---|---|---|---|---|
| L0, today's clamp (mV) | schematic | 196 | 191 | 354.6 | 254.9 | 242.8 |
| L1 (mV) | schematic | 403.7 | 403.8 | 642 | 555.5 | 412.6 |
| L2 (mV) | schematic | 745.9 | 673.1 | 1198 | 964.6 | 622.5 |
| Bank b's failure level (mV) | schematic | 895 | 795 | 975 | 720 | 720 |
| Bank a's failure level (mV) | schematic | 930 | 820 | 1010 | 750 | 750 |
| An array cell's hold SNM at the higher failure level (mV) | schematic | 91.27 | 130.8 | 98.01 | 92.26 | 122.5 |
| Least distance from a failure level to a level (mV) | schematic | 149.1 | 121.9 | 188.4 | 164.5 | 97.5 |
| Settled level (0, 1 or 2) | extracted | 2 | 2 | 1 | 1 | 2 |
| Array and banks, bias on, current out of VSL, at the settled level (nA) | extracted | 0.4739 | 0.0133 | 22.7 | 5.003 | 3.256 |
| Ratio of the current out of VSL at the settled level | extracted | 63.7 | 215.7 | 50.63 | 10.83 | 103.6 |
| Model's settled level (mV) | model | 750.5 | 684.5 | 640.2 | 556.8 | 617.2 |

Deep sleep:

| figure | from | tt (1.2 V, 27 C) | ss_cold (1.08 V, 0 C) | ff_hot (1.32 V, 70 C) | sf_hot (1.08 V, 70 C) | fs_hot (1.08 V, 70 C) |
|---|---|---|---|---|---|---|
| VDDP in deep sleep (mV) | extracted | 18.96 | 54.93 | 18.87 | 59.31 | 14.83 |
| Bitlines in deep sleep, lowest (mV) | extracted | 116 | 109.3 | 137.7 | 99.01 | 147.3 |
| Bitlines in deep sleep, highest (mV) | extracted | 118.1 | 117.6 | 138.9 | 104.8 | 148.1 |
| VSL in deep sleep (mV) | extracted | 709.7 | 669 | 565.5 | 515.9 | 524.7 |
| VSL's rise at the wake's precharge, before FOOT rises (mV) | extracted | 107.8 | 171.3 | 61.73 | 68.02 | 56.43 |
| Highest wordline while clamped (% of VDD) | extracted | 1.027 | 1.266 | 0.937 | 1.007 | 0.912 |
| Highest Q while clamped (% of VDD) | extracted | 1.854 | 1.483 | 2.08 | 2.628 | 1.414 |
| Lowest VDDP at a clamp release or an accepted edge (% of VDD) | extracted | 92.31 | 91.17 | 92.69 | 91.88 | 91.06 |
| VDDP's drop under an access, high-phase mean (mV) | extracted | 11.91 | 12.01 | 12.51 | 12.27 | 13.62 |
| Wrong bits in the deep bench's reads | extracted | 0 | 0 | 0 | 0 | 0 |
| Energy of a deep entry, 2 cycles (pJ) | extracted | 3.068 | 2.394 | 3.966 | 2.476 | 2.464 |
| Energy of a deep wake to the first accepted edge (pJ) | extracted | 5.498 | 4.246 | 6.847 | 4.439 | 4.18 |
| Break-even time of deep sleep against sleep (us) | extracted | 281.5 | 3751 | 9.994 | 36.94 | 52.57 |

Supply current by state, clock stopped (the breakdowns are in doc/datasheet.md):

| state, whole macro (nA) | tt (1.2 V, 27 C) | ss_cold (1.08 V, 0 C) | ff_hot (1.32 V, 70 C) | sf_hot (1.08 V, 70 C) | fs_hot (1.08 V, 70 C) |
|---|---|---|---|---|---|
| Awake, clock stopped | 60.62 | 4.94 | 2128 | 263.1 | 477.2 |
| Sleep, clock stopped | 30.42 | 1.939 | 1002 | 216.7 | 141.3 |
| Deep sleep, clock stopped | 5.057 | 0.3 | 182.3 | 43.35 | 24.27 |

Margins, schematic cell with mismatch, 50 samples a corner:

| figure | from | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|---|
| Hold SNM at the settled level, mean / sigma / mean - 4 sigma (mV) | schematic | 173.4 / 5.60 / 151.1 | 155.5 / 3.95 / 139.7 | 260.8 / 6.23 / 235.9 | 183.9 / 9.86 / 144.5 | 167.3 / 5.68 / 144.6 |
| Hold SNM at the banks' higher failure level (guard), mean / sigma / mean - 4 sigma (mV) | schematic | 98.0 / 7.30 / 68.8 | 126.4 / 4.53 / 108.2 | 110.4 / 10.12 / 69.9 | 97.5 / 9.66 / 58.9 | 129.7 / 6.63 / 103.2 |
| Read SNM with the footer's drop, mean - 3 sigma (mV) | schematic | 290.3 | 272.7 | 261.9 | 265.9 | 228.6 |
| Write, bitline level that flips a stored 1, mean / sigma / mean - 3 sigma (mV) | schematic | 453.5 / 12.39 / 416.4 | 374.5 / 12.36 / 337.4 | 441.1 / 15.08 / 395.9 | 373.7 / 12.89 / 335.1 | 451.7 / 12.36 / 414.6 |
| Write, wordline below VDD that still flips it, mean / sigma / mean - 3 sigma (mV) | schematic | 495.7 / 13.43 / 455.3 | 386.7 / 12.51 / 349.2 | 603.7 / 15.14 / 558.3 | 396.7 / 13.38 / 356.5 | 513.9 / 12.73 / 475.7 |

The ladder settles at L2 at tt, ss_cold and fs_hot (746, 673 and 623 mV) and at L1 at ff_hot (642
mV), where bank b fails. At sf_hot it fails (below). The array's standby ratio at the settled level
is 10.8 (sf_hot) to 216 (ss_cold), at least the plan's goal of 10 at every corner, against 3.1 to
27.7 with today's clamp alone. At ff_hot the ratio is 50.6 and 22.7 nA leaves VSL (the plan's goal,
20 nA, is a stretch row). The ratio's bias-off current grows with the long access devices
(doc/notes.md, The sizing round); against a cell of the kit macros' proportions with no bias, the
biased cell at the settled level draws 9 times less at sf_hot and 17 to 38 times less at the other
corners (doc/datasheet.md, The canary ladder). The model settles at the core's level at every corner
and agrees within 9.8% on the array's current. In sleep the whole macro draws far more than its
array at the hot corners (1,002 nA against the 22.7 nA out of VSL at ff_hot): the periphery is not
source-biased. Deep sleep switches it off: 182.3 nA at ff_hot, 18% of sleep's.

The ladder transient on the extracted core and ladder, sleep entry from awake: at ff_hot VSL rises
past bank b's failure level to 1.05 V, bank b flips at 111 us and closes its bypass 1.4 us later,
and VSL settles at 641.9 mV against the trim search's 641.9 mV; at tt it settles at L2, 745.4 mV
against 746.0 mV; no bit lost. The canary banks alone (bank bench, every corner, and on the drawn
block in signoff/ladder.toml): a flipped cell raises FAIL asleep, FOOT rewrites every cell and
clears FAIL, the banks hold at 0.3 V. At sf_hot, entered from awake, neither bypass closes, VSL
rests at L2 and the array loses its data; it stands in signoff/pending.

Supply current at tt, 1.2 V, 27 C, with the extracted core and ladder: 121.9 uA on alternating
reads and writes at 50 MHz (limit 160 uA; 120.0 uA before the ladder).

The wake sequencer: its testbench and reset test give 0 failures and 0 unknown outputs (2958
checks); through the kit's OpenROAD flow it is routed with 0 DRC, antenna or unrouted violations,
26 cells and 324.78 um2, with worst slack +0.170 ns (hold at the fast corner; 5% derates). In every
macro and deep run its outputs were at a known level before every clock edge, and in the macro runs
FOOT fell 18.7 ns or more after the hold-limit read's wordline.

The drawn core alone (signoff/core.toml): DRC 0 errors in the kit's KLayout deck, LVS match,
extraction, area 3,424.9 um2 (budget 3,500), no bit lost asleep at tt, ss_cold and ff_hot, L0 inside
each corner's design window; its two layout faults caught (LVS and DRC). The drawn ladder alone
(signoff/ladder.toml): DRC 0 errors, LVS match (302 devices), area 2,415.4 um2, the bank bench met
at tt, ss_cold and ff_hot; its two layout faults caught (DRC and LVS). The rule script: on the core,
farthest N+ point 12.8 um from a substrate tie (LU.b, 20 um); on the ladder 9.8 um; no wide-metal
spacing violation on either.

Each block's shortest bench was also run once at the crossings that the ranges allow (ss 1.08 V at
0 and 70 C, ff at 1.08 V and 70 C and at 1.32 V and 0 C, and the passives against the transistors):
no block stopped working and no row was missed. The slowest read was 2.919 ns at ss, 1.08 V, 70 C
(doc/notes.md, Crossings). Those runs predate the wake sequencer, deep sleep and the ladder. The
deep and deepwake benches, which hold the sequencer, deep sleep and the ladder, were run at the
three crossings beyond the corners: every deep-sleep row met, wake in 3 cycles, no bit lost, deep
sleep 3.6 to 155 nA (doc/notes.md, Deep sleep at the crossings). The macro bench was not rerun at
the crossings with the sequencer and the ladder.

Planted faults in rhivel.toml: halved_margin and swapped_edge (known-answer tests),
model_halved_term and model_swapped_sign (the model's tests), ic_pattern (the leak bench refuses a
pattern set by .ic on every node), clamp_short (the stack's bottom diode 5 um long: the model's L0 at
ff_hot under its window, row `model_vsl_window`), seq_sync_reset (row `seq_unknowns`),
seq_early_release (row `deepwake_vddp_use`), wl15_clamp (row 15's wordline clamp left out: row
`deepwake_wordlines`), ladder_weak_b (bank b's two leakers left out, schematic and layout, LVS clean:
bank b holds above bank a, row `bank_order`) and bank_rewrite (bank a's rewrite device on Q: the
wake writes the bank into the failed state, row `bank_states`) are caught in the run. clamp_gate
(the stack's bottom diode's gate on VSS) is a listed miss: its patch reaches the stack's schematic
only, and every bench that judges its row simulates the drawn ladder (signoff/pending).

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
| xschem/ | leaf schematics and symbols (rowdec.sch is written by rowdec_gen.py; stack.sch, canary_a.sch and canary_b.sch by ladder_gen.py; both write devices through schgen.py) |
| spice/ | the levels above the leaves |
| layout/ | core.tcl and ladder.tcl (Magic) with bitcell.tcl and draw.tcl, the bitcell and the drawing procs both share; rules.py (the two kit rules), plot.py |
| benches/ | decks, post scripts and command benches; inc/ holds generated stimuli and start states (`make generated`) |
| rhivel/ | Python: measurements, the leakage and retention model, raw reader, ngspice runner, sequences, start-state writer, the ladder's trim search (ladder.py) |
| rtl/ | the wake sequencer (SystemVerilog) and gates.py, which maps it onto the kit's cells and proves the two equal |
| tb/ | the wake sequencer's testbench and reset test (bench `seq`, benches/seq_run.py) |
| flow/ | the wake sequencer through the kit's OpenROAD flow (bench `flow`, flow/flow.py) |
| tests/ | known-answer tests, planted faults (faults/), cases the tests write (cases/) |
| signoff/ | configurations and the pending list |
| doc/ | the datasheet, design notes, the design review, plots and their generators (curves.py, tables.py) |
