# Rhivel

Rhivel is a 16-word x 16-bit synchronous SRAM macro on IHP SG13G2 (sg13_lv devices, 1.08 to
1.32 V, 0 to 70 C) for the always-on data memory of a battery-powered SoC. In sleep its array's
virtual ground VSL rises to the level that a diode-connected NMOS clamp holds, cutting the array's
standby current with every bit retained; a shared NMOS footer pulls VSL down before the first
access after wake. In deep sleep a PMOS header also switches off the periphery's rail VDDP, and
clamps hold every wordline and Q low, so only the array and a small always-on control draw
current. It is transistor-level IP: xschem leaf cells, SPICE levels above them, a core (array,
footer and clamp) drawn in Magic under the kit's ordinary logic rules, plain ngspice benches, and a
sign-off by `signoff`.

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
 +--v------+ +------------------------------------+           |
 | rowdec  | | core (spice/core.sp), drawn, VDD   |           |
 | NAND2+  |=| array 16x16 bitcells  VSL -> sbgen |           |
 | INV pre,| |  (spice/array.sp)     footer, clamp|           |
 | NAND3,  | +---------+--------------------------+           |
 | INV drv,|   +-------v-------------------------------+      |
 | clamps  |   | colper x16: precharge, equalise, write |      |
 +---------+   | senseamp x16: PMOS isolation, latch,   |------+
               |   output stage with keeper, Q clamp    |
               +----------------------------------------+
```

One word a row, no column mux. Row 15 (far end of the bitlines) and column 15 (far end of the
wordlines) are the critical row and column. The leaf cells are xschem schematics (xschem/bitcell,
rowdec, colper, senseamp, sbgen, header). Above them are spice/array.sp (a row of 16 cells and an
array of 16 rows), core.sp, ctrl.sp, aon.sp and rhivel.sp (the macro). The row decoder, column
periphery, sense amplifiers and ctrl run from VDDP; their PMOS wells stay on VDD. layout/core.tcl draws the core, and every
bench that holds the core simulates its extraction.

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
| sbgen | footer NMOS | 12/0.13 in 8 fingers of 1.5 |
| sbgen | clamp NMOS, diode-connected | 0.15/50 |
| header | weak leg PMOS (on first at a deep wake) | 10/0.15 in 2 fingers |
| header | strong leg PMOS | 34/0.15 in 8 fingers |
| rowdec | wordline clamp NMOS, one a row | 0.50/0.13 |
| senseamp | output clamp NMOS | 0.30/0.13 |

The access device is long and weak on purpose: it keeps read margin high and cuts a row's read
current four times, so a narrow footer meets both its off-current and its drop budgets. Because an
NMOS of this kit leaks more with longer L, the weak access device also raises the bias-off current,
which inflates the standby ratio (doc/notes.md, The sizing round).

## Stability and start-up

The design holds no feedback amplifier and no self-biased block that could fail to start. The
sense amplifier is a latch, reset in every low phase. The clamp is a diode-connected transistor
whose operating point is the single crossing of its current with the array's leakage, and the
leak and macro benches start each sleep phase from that operating point. The header is a switch
driven from the always-on control; at power-up RST_N holds the macro in deep sleep, and every
bench starts from that operating point and wakes by the clocked sequence.

## Layout

The core measures 59.6 um x 57.6 um, 3,434.7 um2 (signoff's `core.area_um2`, from signoff/core.toml;
the area budget is 3,500 um2). The bitcell is tiled at 3.39 um x 3.50 um, 11.9 um2 (layout/core.tcl's
own print), over the 10 um2 budget because of the 1.2 um access devices.
doc/core_layout.png and doc/bitcell_layout.png are written by layout/plot.py from
build/layout/core.gds (`make plots`).

![core](doc/core_layout.png)

![bitcell](doc/bitcell_layout.png)

## Results

From `bash .ci/run` (which runs `make test`) in a clean clone of commit c5f4739 with an empty HOME
and a copy of the lock beside it, 2026-12-25: core.toml SIGNOFF PASS, rhivel.toml SIGNOFF PASS,
exit 0, 25.7 minutes and 160.8 CPU-minutes on 8 cores. The same run on 70cc9fe (documents only
on top) gave the same table in 27.0 minutes and 168.0 CPU-minutes, and on 0afe700 (the bench
scripts share one ngspice runner) the same table and per-corner figures in 26.4 minutes and 165.8
CPU-minutes. Every row of the specification is built
and met at its corners; signoff/pending holds only the canary cell (later work of the
specification) and the row decoder bench's listed miss.

Each row says where its figure comes from. "Extracted" rows run the drawn core's extraction
(capacitance only) with the periphery (row decoder, column periphery, sense amplifiers, control) as
schematics, which is why signoff prints "met on the schematic" for the macro's rows; the leak rows
hold the extracted core alone, and signoff prints "met". The SNM rows run schematics with mismatch,
as the specification asks. The model row compares the model, fitted on the schematic cell and
source-bias generator, with the extracted core. The table is signoff's own
(build/signoff/rhivel/spec/table.md of that run; "Worst" is the worst corner's figure):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Checkerboard and its inverse written and read at 50 MHz after sleep and wake, critical row and column (extracted) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Read access, clock to valid data, at the worst corner (extracted) | at most 5 | 2.8055 | ns | ss_cold | 1.4296 | 2.8055 | met on the schematic |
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
| Virtual ground at the clock edge that launches the first read after wake (extracted) | at most 30 | 0.057 | mV | ff_hot | 0 | 0.057 | met on the schematic |
| Wrong bits in the first read after wake (extracted) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Rising clock edges from the release of SLEEP to the one that launches that first correct read (extracted) | at most 3 | 2 | cycles | tt | 2 | 2 | met on the schematic |
| Supply current on alternating reads and writes at 50 MHz, typical, 1.2 V, 27 C (schematic) | at most 160 | 120.41 | uA | tt | 120.41 | 120.41 | met on the schematic |
| Python model against transistors on array standby current, same corner | at most 25 | 3.405 | % | ss_cold | 0.839 | 3.405 | met on the schematic |
| Checkerboard and its inverse written and read through sleep and wake at typical (extracted) | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Self-checking bench of the wake sequencer: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Wake sequencer through the kit's OpenROAD flow: routing and DRC violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Wake sequencer through the kit's OpenROAD flow: worst setup or hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.5883 | ns | tt | 0.5883 | 0.5883 | met |
| Array standby current with bias off over bias on, ff, 1.32 V, 70 C, stretch | at least 8 | 27.658 |  | ff_hot | 27.658 | 27.658 | met (stretch) |
| Array standby current with bias on, ff, 1.32 V, 70 C, stretch | at most 60 | 37.965 | nA | ff_hot | 37.965 | 37.965 | met (stretch) |
| The macro bench starts from the sleeping state: FOOT low, Q at the complement of row 15's word | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Each standby state is what the figures need: FOOT as intended and VSL steady | at most 0 | 0 |  | tt | 0 | 0 | met |
| The cell under test sits within 5 mV of the VSL solved on the whole core through every butterfly sweep | at most 5 | 0 | mV | tt sample 1 | 0 | 0 | met on the schematic |
| The co-simulated wake sequencer's outputs at a known level before every clock edge after RST_N is released | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| FOOT stays high and the precharge hold off until the hold-limit read's wordline is below 10% of VDD | at least 0 | 18.934 | ns | ss_cold | 18.934 | 19.572 | met on the schematic |
| The macro asleep with the clock stopped stays asleep: FOOT low, the sequencer asleep, Q and VSL still | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Q holds through every write and every edge with no access | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| A write presented together with SLEEP high is discarded: the row reads its old word after wake | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Every read of the supply-current bench returns its word, so the current is a working macro's | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| Largest distance from any part of an N+ area outside NWell to a contacted substrate tie (the kit's LU.b), drawn core | at most 20 | 12.843 | um | tt | 12.843 | 12.843 | met |
| N+ areas of the drawn core with a part farther than 20 um from a substrate tie (LU.b) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Spaces of the drawn core beside wide Metal1 to Metal5 and TopMetal2 lines below the kit's M1.e, M1.f, Mn.e, Mn.f and TM2.bR | at most 0 | 0 |  | tt | 0 | 0 | met |
| The model's sleeping VSL lies in the ff_hot design window, 0.30 to 0.55 V (mV outside it) | at most 0 | 0 | mV | ff_hot | 0 | 0 | met on the schematic |

Per corner, from the same run's bench output (post.log and command.log of each run, printed by
doc/tables.py; the SNM statistics over the 50 mismatch samples of each corner).

Timing:

| figure | from | tt (1.2 V, 27 C) | ss_cold (1.08 V, 0 C) | ff_hot (1.32 V, 70 C) | sf_hot (1.08 V, 70 C) | fs_hot (1.08 V, 70 C) |
|---|---|---|---|---|---|---|
| Read access, clock to Q (ns) | extracted | 1.873 | 2.805 | 1.43 | 2.398 | 2.378 |
| Wake, SLEEP low to first accepted read (cycles) | extracted | 2 | 2 | 2 | 2 | 2 |
| VSL at the first read's edge (mV) | extracted | 0.001 | 0 | 0.057 | 0.003 | 0.022 |
| Smallest bitline split at SAE (mV) | extracted | 390.8 | 376 | 387.8 | 318.1 | 379.9 |
| Hold-limit read's wordline off to FOOT falling (ns) | extracted | 19.38 | 18.93 | 19.57 | 19.13 | 19.15 |
| Pattern errors (bits) | extracted | 0 | 0 | 0 | 0 | 0 |

Standby current (the ratio row binds at ff_hot only):

| figure | from | tt (1.2 V, 27 C) | ss_cold (1.08 V, 0 C) | ff_hot (1.32 V, 70 C) | sf_hot (1.08 V, 70 C) | fs_hot (1.08 V, 70 C) |
|---|---|---|---|---|---|---|
| Whole macro asleep, clock stopped (nA) | extracted | 29.25 | 2.28 | 913 | 193 | 138.1 |
| Array, bias on (nA) | extracted | 2.628 | 0.2812 | 37.97 | 4.872 | 13.28 |
| Array, bias off (nA) | extracted | 19.52 | 0.8839 | 1050 | 36.44 | 320.9 |
| Ratio, bias off over bias on | extracted | 7.428 | 3.143 | 27.66 | 7.479 | 24.16 |
| VSL asleep (mV) | extracted | 193 | 189.5 | 336.4 | 232 | 241.9 |
| Bits lost asleep, both patterns | extracted | 0 | 0 | 0 | 0 | 0 |
| Array, bias on (nA) | model | 2.67 | 0.2716 | 38.36 | 4.927 | 13.39 |
| Ratio, bias off over bias on | model | 7.522 | 3.845 | 27.27 | 7.459 | 23.89 |
| VSL asleep (mV) | model | 194.5 | 188.8 | 337.3 | 232.6 | 242 |
| Model against the extracted core, bias on (%) | model | 1.61 | 3.405 | 1.053 | 1.118 | 0.839 |

Static noise margins, schematic cell with mismatch, 50 samples a corner:

| figure | from | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|---|
| Hold SNM at the clamp level, mean / sigma / mean - 4 sigma (mV) | schematic | 396.3 / 7.13 / 367.8 | 392.1 / 5.15 / 371.5 | 345.1 / 7.75 / 314.1 | 342.6 / 5.93 / 318.9 | 310.5 / 7.13 / 282.0 |
| Read SNM with the footer's drop, mean - 3 sigma (mV) | schematic | 290.2 | 272.6 | 261.9 | 265.9 | 228.6 |

Read the ratio with care. Against the first cut (i_on 56.65 nA, i_off 267.6 nA at ff_hot), the
sleeping current fell 1.5 times, and the rest of the rise comes from a larger bias-off current:
the 1.2 um access devices leak more with the bias off. At the first cut's bias-off current the new
i_on would give a ratio near 7 (doc/notes.md, The sizing round). The ratio is also low when cold
(3.14 at ss_cold, where gate tunnelling is most of a cell's bias-off current), so the fourfold cut
holds where the row binds it, at ff, 1.32 V, 70 C, and not at every corner. The whole macro asleep
draws far more than its array at the hot corners (913 nA against 38 nA at ff_hot): the periphery
is not source-biased, so the source bias cuts the whole macro's sleep current about twofold at
ff_hot.

Supply current at tt, 1.2 V, 27 C, with the extracted core: 120.4 uA on alternating reads and
writes at 50 MHz (limit 160 uA).

The wake sequencer: its testbench and reset test give 0 failures and 0 unknown outputs (413 checks
over 79 edges); through the kit's OpenROAD flow it is routed with 0 DRC, antenna or unrouted
violations, 9 cells and 107 um2, with worst slack +0.588 ns (hold at the fast corner; setup
+8.479 ns slow, +8.788 ns fast; 5% derates). In every macro run its outputs were at a known level
before every clock edge and FOOT fell 18.9 ns or more after the hold-limit read's wordline.

The drawn core alone (signoff/core.toml): DRC 0 errors in the kit's KLayout deck, LVS match,
extraction, area 3,434.7 um2 (budget 3,500), no bit lost asleep at tt, ss_cold and ff_hot, VSL
inside each corner's design window; its two layout faults caught (LVS and DRC). The rule script on
the core: farthest N+ point 12.8 um from a substrate tie (LU.b, 20 um), no wide-metal spacing
violation.

Each block's shortest bench was also run once at the crossings that the ranges allow (ss 1.08 V at
0 and 70 C, ff at 1.08 V and 70 C and at 1.32 V and 0 C, and the passives against the transistors):
no block stopped working and no row was missed. The slowest read is 2.919 ns at ss, 1.08 V, 70 C
(doc/notes.md, Crossings). Those runs predate the wake sequencer and were not repeated with it.

Planted faults in rhivel.toml, all caught in the run: halved_margin and swapped_edge (known-answer
tests), model_halved_term and model_swapped_sign (the model's tests), ic_pattern (the leak bench
refuses a pattern set by .ic on every node), clamp_gate (the clamp's gate on VSS in the schematic
and the layout: bits lost, row `retained`), clamp_short (the clamp 5 um long in the schematic and
the layout: the model's VSL at ff_hot under its window, row `model_vsl_window`), seq_sync_reset (the
sequencer's reset left out of its flip-flop's event list: row `seq_unknowns`).

## Use

```
make sim                                  # the macro bench at typical: writes and reads across sleep and wake
make sim CORNER=ss VDD=1.08 TEMP=0        # the same at the ss process, 1.08 V, 0 C
make leak CORNER=ff VDD=1.32 TEMP=70      # array standby current with bias on and off, and the ratio
make yield VSL=0.30 BITS=8192             # expected failing bits of a bank from the model (CORNER, TEMP optional)
make flow                                 # the wake sequencer through the kit's OpenROAD flow, build/flow
make layout                               # the core's GDS, build/layout/core.gds
make plots                                # doc/*.png: layout plots and the datasheet's curves
make test                                 # known-answer tests, the sign-off of every configuration, the pending list
```

`make sim` and `make test` are the two commands. The first sets up (netlists the leaf cells with
xschem, draws the core) and runs the main bench; the second passes the tests on a fresh machine
(`.ci/run` installs what they use and runs it). `make yield` fits the hold margin of 200 mismatch
draws of the cell at the corner and prints the bank's expected failing bits and the chance of any;
a VSL outside the fitted 0 to 0.6 V, a BITS that is not a whole number of one or more, or an
unknown CORNER stops it with an error. The Makefile makes a virtual environment, build/venv, with
the Python packages that the project imports (pytest, NumPy, matplotlib, KLayout), and runs the tests, the
benches and `make plots` from it. The macro bench names the extracted core's storage nodes in its start state, so
it runs on the drawn core, not with `--schematic`.

## Sign-off

The project needs `signoff`, the sign-off command of this machine (`signoff help`). `make test` runs
`signoff run` on each configuration in signoff/: rhivel.toml judges every locked row of the
specification (signoff/rhivel.limits.toml, a copy of the locked file) at its corners and mismatch
samples, the project's own rows and the planted faults; core.toml signs the drawn core off alone
(DRC in the kit's KLayout deck, LVS, extraction, its area and the leak bench on the core alone). The last line of
each run is its verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed stands in signoff/pending with its reason and best figure; the list also holds every part
of the specification not built yet.

## Repository

| folder | holds |
|---|---|
| xschem/ | leaf schematics and symbols (rowdec.sch is written by rowdec_gen.py) |
| spice/ | the levels above the leaves |
| layout/ | core.tcl (Magic), rules.py (the two kit rules), plot.py |
| benches/ | decks, post scripts and command benches; inc/ holds generated stimuli and start states (`make generated`) |
| rhivel/ | Python: measurements, the leakage and retention model, raw reader, ngspice runner, sequences, start-state writer |
| rtl/ | the wake sequencer (SystemVerilog) |
| tb/ | the wake sequencer's testbench and reset test (bench `seq`, benches/seq_run.py) |
| flow/ | the wake sequencer through the kit's OpenROAD flow (bench `flow`, flow/flow.py) |
| tests/ | known-answer tests, planted faults (faults/), cases the tests write (cases/) |
| signoff/ | configurations and the pending list |
| doc/ | the datasheet, design notes, the design review, plots and their generators (curves.py, tables.py) |
