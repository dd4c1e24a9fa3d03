# Rhivel datasheet

Rhivel is a 16-word x 16-bit synchronous SRAM macro on IHP SG13G2 for the always-on memory of a
battery-powered SoC. It runs from one supply of 1.08 to 1.32 V over 0 to 70 C, at 50 MHz. While
it sleeps, the array's virtual ground VSL rises to the level that a diode-connected clamp holds,
which cuts the array's standby current and keeps every bit. A shared footer pulls VSL back down
before the first access after wake. In deep sleep a header also switches off the periphery's rail
VDDP, while clamps hold every wordline and Q low. A small sequencer in synthesisable
SystemVerilog orders the footer, the header, the clamps, the precharge and READY.

Every figure below names where it comes from: **extracted** (the drawn core's extraction,
capacitance only, with the periphery as schematics), **schematic** (transistor schematics) or
**model** (the Python model of leakage and retention, fitted at the same corner). The per-corner
tables are from the clean-clone CI run of commit c5f4739 (`bash .ci/run`, 2026-12-25; both configurations SIGNOFF PASS), printed by doc/tables.py from its run folders.

## Block diagram

```
 CLK CE WE A[3:0] D[15:0] SLEEP DSLP RST_N            READY  Q[15:0]
   |  |  |    |      |      |     |    |                ^      ^
 +-v--v--v----v------v------v-----v----v----------------+-+    |
 | always-on control on VDD: SLEEP and DSLP registers,       |    |
 |   clock buffer, reset tie; wake sequencer               --+--> FOOT, header, clamps
 +------+--------------------------------------------------+    |
 +------v---------------------- VDDP (header) -------------+    |
 | control (kit cells): registers, access decision,        |    |
 |   WLEN/SAE delays                                       |    |
 +--+--------+---------+---------+---------+--------------+    |
   aq,wlen  pre_n     wen,dq   blsel_n,sae                      |
 +--v------+ +------------------------------------+           |
 | row     | | core (drawn): 16 x 16 bitcells,    |           |
 | decoder |=| VSL -> footer and clamp; on VDD    |           |
 | + clamps| +---------+--------------------------+           |
 +---------+   +-------v-------------------------------+      |
               | 16 x column periphery: precharge,     |      |
               |   equalise, write drivers             |      |
               | 16 x sense amplifier, output latch    |------+
               |   and output clamp                    |
               +---------------------------------------+
```

The row decoder, column periphery, sense amplifiers and the gated control run from VDDP; their
PMOS wells stay on VDD.

One word is one row; there is no column mux.

## Pins

| pin | direction | function |
|---|---|---|
| CLK | in | clock, 50 MHz; every input is sampled on the rising edge |
| CE | in | 1: access at this edge |
| WE | in | 1: write, 0: read |
| A[3:0] | in | word address |
| D[15:0] | in | write data |
| Q[15:0] | out | read data, held until the next read (a write leaves it); low in deep sleep and until the first read after it; rated into 10 fF |
| SLEEP | in | 1: sleep with the source bias on, the periphery powered |
| DSLP | in | 1: deep sleep, the array source-biased as in sleep and the periphery's rail VDDP off; registered with SLEEP, same setup and hold |
| RST_N | in | asynchronous reset of the wake sequencer, active low; the macro is in deep sleep while it is low |
| READY | out | 1: an access presented at the next edge is accepted if SLEEP and DSLP are low at that edge |
| VDD, VSS | supply | one supply; the periphery's rail VDDP is internal, switched from VDD; VSS is also the NMOS body |

## The cycle

Present CE, WE, A and D 1 ns before a rising edge and hold them 0.5 ns after it. The clock's high
phase is the access: the wordline rises about 1 ns after the edge, a write drives one bitline of
each column low, and a read fires the sense amplifiers, so Q changes within the high phase. In the
low phase the wordline is off and the bitlines are precharged. Q keeps the last word read.

| parameter | value | note |
|---|---|---|
| clock | 50 MHz (20 ns) | duty cycle 50% |
| input setup / hold | 1 ns / 0.5 ns | CE, WE, A, D, SLEEP, DSLP; the benches change inputs at these limits |
| read access, clock to Q | 1.43 ns (ff_hot) to 2.81 ns (ss_cold); at most 5 ns | extracted, into 10 fF, see Timing |
| wake, SLEEP low at edge 1 to the first accepted access | edge 2 | extracted, every corner |
| wake from deep sleep, SLEEP and DSLP low at edge 1 to the first accepted access | edge 3; at most edge 4 | extracted, every corner |
| deep entry, DSLP high at edge N to the header off | falling edge of cycle N + 1 | the clock must run until then |
| RST_N release | at least 1 ns before a falling clock edge | the sequencer follows the registered SLEEP from that edge |

## Modes

| mode | SLEEP | DSLP | RST_N | array | periphery (VDDP) | wordlines | Q | READY | wake to first access |
|---|---|---|---|---|---|---|---|---|---|
| active | 0 | 0 | 1 | VSL at 0 V (footer on) | on | decoded | last word read | 1 | |
| sleep | 1 | 0 | 1 | VSL at the clamp level | on | clamped low | held (low after deep sleep) | 0 | edge 2 |
| deep sleep | any | 1 | 1 | VSL at the clamp level | off | clamped low | clamped low | 0 | edge 3 |
| reset | any | any | 0 | as deep sleep | off | clamped low | clamped low | 0 | as deep sleep, from the first falling edge after RST_N rises |

**Active.** SLEEP and DSLP low at this edge and at the edge before: the access presented with CE
high is accepted. READY is high.

**Sleep.** Raise SLEEP before an edge (edge N). The access presented at edge N is refused, READY
falls and the precharge is held at the falling edge of cycle N, and the footer turns off and the
wordline clamps turn on at that same falling edge, when every wordline has been off for a full
half cycle. VSL then rises over milliseconds to the clamp's level, set by the array's own
leakage. The clock may stop.

**Wake.** Lower SLEEP before an edge (edge 1). The footer turns on and the wordline clamps release
at the falling edge of cycle 1, and the footer pulls VSL below 30 mV within a few nanoseconds;
READY rises and the precharge hold is released with it. The first accepted access is the one
presented at edge 2.

**Deep sleep.** Raise DSLP before an edge (edge N), with SLEEP at either level. At the falling edge
of cycle N the macro enters sleep as above (from sleep it is already there); at the falling edge of
cycle N + 1 the header turns off and Q is clamped low. The clock may stop after that edge; stopped
earlier, the macro rests in sleep until the clock runs again. With VDDP off, VDDP and the bitlines
float down to where leakage holds them (tens of millivolts and about 0.1 V, see Deep sleep); the
array keeps its data at the clamp level as in sleep.

**Wake from deep sleep.** Lower DSLP and SLEEP before an edge (edge 1). The header's weak leg turns
on at the falling edge of cycle 1 and charges VDDP and the bitlines through cycle 2, so the wake's
rush stays below an access's peak; at the falling edge of cycle 2 the strong leg turns on, the
wordline and output clamps release, the footer turns on and READY rises. The first accepted access
is the one presented at edge 3. Lowering DSLP with SLEEP high wakes the periphery only: the macro
is in sleep from the falling edge of cycle 1 (header on, clamps on, Q still low), and a later wake
from sleep takes its usual two edges.

**Q.** Q holds the last word read through sleep. It is clamped low in deep sleep and in reset, and
stays low after a wake from deep sleep until the first read, which takes about 2 ns after its edge
as any read.

**An access presented together with SLEEP or DSLP high is discarded and must be repeated after
wake.** So is an access at a wake's edges before the first accepted one. READY tells you in
advance: an access at the next edge is accepted when READY is high and SLEEP and DSLP are low at
that edge. DSLP rising at the hold limit of an accepted access leaves that access to complete.

**Reset.** While RST_N is low the macro is in deep sleep (header off, footer off, clamps on, READY
low), whatever SLEEP, DSLP and the clock do; RST_N low during a wake sends it back. Release RST_N
with the clock running or stopped; the sequencer follows the registered SLEEP and DSLP from the
next falling clock edge. With both low the macro wakes as from deep sleep: the header turns on at
the first falling edge and READY rises at the second.

## Supply current

| state | current | from |
|---|---|---|
| Active, alternating reads and writes at 50 MHz, new address and data each cycle, tt | 120.4 uA (2.9 pJ a cycle); at most 160 uA | extracted core, power bench |
| Asleep, clock stopped, whole macro | 2.3 nA (ss_cold) to 913 nA (ff_hot), see Standby | extracted core, sleep bench |
| Asleep, array alone (bias on) | 0.28 nA (ss_cold) to 38 nA (ff_hot) | extracted core, leak bench |

The source bias acts on the array only. At the hot corners the periphery's leakage (registers,
decoder, column circuits and drivers, all at full supply) is most of the macro's sleep current:
at ff_hot the array draws 38 nA of the macro's 913 nA, and with the bias off it would draw
1,050 nA, so the source bias cuts the whole macro's sleep current about twofold there and the
array's 27.7-fold.

## Timing

| figure | from | tt (1.2 V, 27 C) | ss_cold (1.08 V, 0 C) | ff_hot (1.32 V, 70 C) | sf_hot (1.08 V, 70 C) | fs_hot (1.08 V, 70 C) |
|---|---|---|---|---|---|---|
| Read access, clock to Q (ns) | extracted | 1.873 | 2.805 | 1.43 | 2.398 | 2.378 |
| Wake, SLEEP low to first accepted read (cycles) | extracted | 2 | 2 | 2 | 2 | 2 |
| VSL at the first read's edge (mV) | extracted | 0.001 | 0 | 0.057 | 0.003 | 0.022 |
| Smallest bitline split at SAE (mV) | extracted | 390.8 | 376 | 387.8 | 318.1 | 379.9 |
| Hold-limit read's wordline off to FOOT falling (ns) | extracted | 19.38 | 18.93 | 19.57 | 19.13 | 19.15 |
| Pattern errors (bits) | extracted | 0 | 0 | 0 | 0 | 0 |

## Standby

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

The ratio is lowest when cold (3.1 at ss_cold), where gate tunnelling, which the bias cuts least,
is most of a cell's current; the specification binds it at ff, 1.32 V, 70 C. The model's bias-off
current at ss_cold is 18% high for the same reason (gate tunnelling is not one exponential in VSL),
so its ratio there reads 3.8.

## Margins

| figure | from | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|---|
| Hold SNM at the clamp level, mean / sigma / mean - 4 sigma (mV) | schematic | 396.3 / 7.13 / 367.8 | 392.1 / 5.15 / 371.5 | 345.1 / 7.75 / 314.1 | 342.6 / 5.93 / 318.9 | 310.5 / 7.13 / 282.0 |
| Read SNM with the footer's drop, mean - 3 sigma (mV) | schematic | 290.2 | 272.6 | 261.9 | 265.9 | 228.6 |

The hold margin is taken at the sleeping array's VSL, the read margin at the VSL of a whole row
reading with the footer on. The specification's limits are 60 mV (hold, mean - 4 sigma) and 80 mV
(read, mean - 3 sigma).

## Area

The core (array, footer and clamp) is drawn: 59.6 um x 57.6 um, 3,434.7 um2, with the bitcell at
3.39 um x 3.50 um. The periphery is not drawn. The wake sequencer, through the kit's OpenROAD flow,
takes 9 cells and 107 um2 of cell area.

## Curves

The curves are written by doc/curves.py (`make plots`), from runs it makes at the conditions named
on each plot, and from the macro bench's run at tt of that CI run.

Read and wake at tt (extracted core). SLEEP falls 1 ns before edge 1, FOOT rises at the falling
edge, and the read of row 15 presented at edge 2 reaches Q0; below, a read of row 15 at edge 6.

![read and wake](waveforms.png)

Butterflies of one cell (schematic, no mismatch) at tt: holding at the sleeping array's VSL, and
reading at the VSL of a whole row reading.

![butterflies](butterflies.png)

Array standby current and standby ratio against VSL at tt (0, 27 and 70 C) and ff, 1.32 V, 70 C.
Lines are the model, dots the one-cell transistor runs x 256, dashed lines the clamp and footer,
squares the sleeping VSL that the model solves.

![standby](standby.png)

Expected failing bits of an 8,192-bit bank against VSL, from the model's hold-SNM fit (200
mismatch draws of the cell at each of five VSL points), at tt and at fs, 1.08 V, 70 C, where the
hold margin is thinnest. Margins of 40 sigma and more lie far beyond 200 draws: read the curve as
no failing bit over the whole range, not as a rate. `make yield VSL=0.30 BITS=8192` prints the
same prediction for one VSL.

![retention](retention.png)

The drawn core and one bitcell:

![core](core_layout.png)

![bitcell](bitcell_layout.png)
