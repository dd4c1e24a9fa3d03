# Rhivel datasheet

Rhivel is a 16-word x 16-bit synchronous SRAM macro on IHP SG13G2 for the always-on memory of a
battery-powered SoC. It runs from one supply of 1.08 to 1.32 V over 0 to 70 C, at 50 MHz. While it
sleeps, the array's virtual ground VSL rises to the level that a stack of diode-connected clamps
holds, which cuts the array's standby current and keeps every bit (at sf_hot it does not, The canary
ladder). Two banks of canary cells, weaker than every array cell, choose how much of the stack each
die uses at its own supply and temperature. A shared footer pulls VSL back down before the first
access after wake. In deep sleep a header also switches off the periphery's rail VDDP, while clamps
hold every wordline and Q low. A small sequencer in synthesisable SystemVerilog orders the footer,
the header, the clamps, the precharge and READY.

Every figure below names where it comes from: **extracted** (the drawn core's extraction,
capacitance only, with the periphery as schematics), **schematic** (transistor schematics) or
**model** (the Python model of leakage and retention, fitted at the same corner). The per-corner
tables are from the clean-clone CI run of commit e38a27e (`bash .ci/run`, 2026-12-26; core.toml and
ladder.toml SIGNOFF PASS, rhivel.toml SIGNOFF OPEN with its misses on the pending list), printed by
doc/tables.py from its run folders.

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
 +--v------+ +------------------------------------+ +------+    |
 | row     | | core (drawn): 16 x 16 bitcells,    | |ladder|    |
 | decoder |=| VSL -> footer; on VDD              |=|banks |    |
 | + clamps| +---------+--------------------------+ +------+    |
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
| read access, clock to Q | 1.52 ns (ff_hot) to 3.04 ns (ss_cold); at most 5 ns | extracted, into 10 fF, see Timing |
| wake, SLEEP low at edge 1 to the first accepted access | edge 2 | extracted, every corner |
| wake from deep sleep, SLEEP and DSLP low at edge 1 to the first accepted access | edge 3; at most edge 4 | extracted, every corner |
| deep entry, DSLP high at edge N to the header off | falling edge of cycle N + 1 | the clock must run until then |
| RST_N release | at least 1 ns before a falling clock edge | the sequencer follows the registered SLEEP and DSLP from that edge |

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
| Active, alternating reads and writes at 50 MHz, new address and data each cycle, tt | 121.9 uA (2.9 pJ a cycle); at most 160 uA | extracted core, power bench |
| Awake, clock stopped, whole macro | 4.94 nA (ss_cold) to 2,128 nA (ff_hot) | extracted core and ladder, deep bench |
| Sleep, clock stopped, whole macro | 1.94 nA (ss_cold) to 1,002 nA (ff_hot) | extracted core and ladder, deep bench |
| Deep sleep, clock stopped, whole macro | 0.30 nA (ss_cold) to 182.3 nA (ff_hot); at most 200 nA at ff_hot | extracted core and ladder, deep bench |
| Asleep, current out of VSL through the footer and the clamp stack (bias on, settled level); the canary banks and the junctions draw more straight to VSS | 0.013 nA (ss_cold) to 22.7 nA (ff_hot) | extracted core and ladder, leak bench |

Each state is measured with the clock stopped from its own operating point: every transistor
terminal on VDD and on VDDP is printed and summed by block, and the blocks must add up to the
supply's current (within 2% or 1 nA). The source bias acts on the array only; in sleep the
periphery stays at full supply and is most of the macro's current at the hot corners. Deep sleep
switches it off: what remains is the array, the header's off current into VDDP and the always-on
control (the SLEEP and DSLP registers, the sequencer and the drivers). A negative entry is a block
that returns current to VDDP: in deep sleep the floating bitlines sit above VDDP and the column
peripheries' junctions carry their leakage back to it.

| state, whole macro (nA) | tt (1.2 V, 27 C) | ss_cold (1.08 V, 0 C) | ff_hot (1.32 V, 70 C) | sf_hot (1.08 V, 70 C) | fs_hot (1.08 V, 70 C) |
|---|---|---|---|---|---|
| Awake, clock stopped | 60.62 | 4.94 | 2128 | 263.1 | 477.2 |
| Sleep, clock stopped | 30.42 | 1.939 | 1002 | 216.7 | 141.3 |
| Deep sleep, clock stopped | 5.057 | 0.3 | 182.3 | 43.35 | 24.27 |

**Awake, clock stopped, by block (nA)**

| block | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| array with footer | 6.58 | 0.239 | 138 | 9.70 | 39.9 |
| ladder, stack and canary banks | 9.29 | 1.83 | 89.8 | 17.6 | 15.6 |
| row decoder | 2.30 | 0.174 | 57.3 | 14.9 | 8.63 |
| 16 column peripheries | 14.6 | 0.291 | 950 | 28.9 | 293 |
| 16 sense amplifiers | 6.53 | 0.255 | 272 | 44.5 | 54.7 |
| control, gated part | 13.7 | 0.889 | 456 | 110 | 48.7 |
| header, its own gate and junction currents | 1.74 | 0.321 | 9.45 | 2.54 | 0.789 |
| SLEEP and DSLP registers | 0.725 | 0.0440 | 25.6 | 6.20 | 2.71 |
| always-on clock buffer and tie | 0.201 | 0.0180 | 4.47 | 0.984 | 0.442 |
| sequencer's cells | 2.40 | 0.151 | 84.9 | 21.1 | 8.00 |
| sequencer's and READY's drivers | 2.60 | 0.239 | 40.7 | 6.38 | 4.28 |
| of which through the header into VDDP | 37.1 | 1.61 | 1735 | 198 | 405 |

**Sleep, clock stopped, by block (nA)**

| block | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| array with footer | 0.0960 | -0.0750 | 17.2 | 4.04 | 3.13 |
| ladder, stack and canary banks | 0.270 | 0.00800 | 9.84 | 2.12 | 0.635 |
| row decoder | 2.29 | 0.174 | 57.4 | 15.1 | 8.63 |
| 16 column peripheries | 1.76 | 0.174 | 39.1 | 2.33 | 12.6 |
| 16 sense amplifiers | 6.55 | 0.254 | 276 | 44.8 | 54.7 |
| control, gated part | 13.6 | 0.880 | 456 | 112 | 47.2 |
| header, its own gate and junction currents | 1.74 | 0.321 | 9.45 | 2.54 | 0.790 |
| SLEEP and DSLP registers | 0.816 | 0.0490 | 29.3 | 7.19 | 2.92 |
| always-on clock buffer and tie | 0.202 | 0.0180 | 4.48 | 1.01 | 0.442 |
| sequencer's cells | 2.19 | 0.130 | 79.1 | 19.6 | 7.83 |
| sequencer's and READY's drivers | 0.667 | 0.0410 | 21.8 | 5.51 | 1.82 |
| of which through the header into VDDP | 24.2 | 1.48 | 829 | 174 | 123 |

**Deep sleep, clock stopped, by block (nA)**

| block | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| array with footer | 0.433 | 0.00300 | 31.3 | 4.83 | 6.54 |
| ladder, stack and canary banks | 0.299 | 0.00800 | 10.7 | 2.30 | 0.819 |
| row decoder | 0.00500 | 0 | 0.327 | 0.368 | 0.127 |
| 16 column peripheries | -0.0510 | 0 | -4.51 | -0.251 | -0.535 |
| 16 sense amplifiers | 0.0110 | 0.00100 | 0.709 | 1.44 | 0.332 |
| control, gated part | 0.508 | 0.0190 | 21.0 | 6.92 | 2.74 |
| header, its own gate and junction currents | -0.0530 | -0.00900 | -0.314 | -0.100 | -0.0310 |
| SLEEP and DSLP registers | 0.907 | 0.0450 | 36.2 | 8.53 | 3.73 |
| always-on clock buffer and tie | 0.203 | 0.0180 | 4.50 | 1.01 | 0.442 |
| sequencer's cells | 1.94 | 0.133 | 63.9 | 14.8 | 6.97 |
| sequencer's and READY's drivers | 0.764 | 0.0680 | 17.2 | 3.24 | 2.54 |
| of which through the header into VDDP | 0.460 | 0.0200 | 16.4 | 7.58 | 1.82 |

### Deep entry and wake: energy and break-even

The energy that the macro draws from VDD over a deep entry (from the edge that registers DSLP
high to 2 ns after the header turns off, two cycles) and over a deep wake (from edge 1 to the edge
of the first accepted access, two cycles), from the deep bench's supply current. Deep sleep pays
that energy back against staying in sleep after the break-even time (E entry + E wake) / (VDD x
(I sleep - I deep)); the whole of the two transitions is charged to deep sleep, which overstates
the time, since a plain sleep entry and wake also clock the macro.

| figure | tt (1.2 V, 27 C) | ff_hot (1.32 V, 70 C) |
|---|---|---|
| Energy of a deep entry (pJ) | 3.07 | 3.97 |
| Energy of a deep wake (pJ) | 5.50 | 6.85 |
| Sleep minus deep sleep, clock stopped (nA) | 25.4 | 819.7 |
| Break-even time against sleep (us) | 281.5 | 10.0 |

The wake from the ladder's level costs more than from today's clamp alone (4.16 pJ at tt before the
ladder): the footer discharges VSL from 710 mV rather than 191 mV, and the precharge lifts it further
before FOOT rises.

Below the break-even time, a plain sleep draws less; above it, deep sleep does. At the other
corners the deep bench's table below gives the same figures (3.8 ms at ss_cold, where the periphery
leaks least).

## Timing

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

## Standby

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

The array sleeps at the ladder's settled level (The canary ladder): the ratio is 10.8 at sf_hot,
where the PMOS loads' leakage, which the bias does not cut, is most of a cell's current, and 50 to
216 elsewhere. The model settles at the core's level at every corner and agrees within 10% on the
array's current. VSL at L0, every bypass closed, is today's clamp level, which the design window was
set for.

## The canary ladder

The clamp is a stack: today's diode (level L0) and two add-on groups above it, each with an NMOS
bypass across it. Each add-on has a bank of four canary cells on the array's VDD and VSL, built of
the bitcell's devices and made weaker than every array cell by their leakage: a long load and an
off leaker on the high node, a short load against a narrow pull-down on the low node. A detector
PMOS on each cell's high node raises the bank's FAIL when any cell flips, and FAIL closes that
add-on's bypass, so VSL falls to the next level down. Bank b, the weaker, guards L2 and bank a
guards L1. While the macro is awake (FOOT high) every canary cell is rewritten and FAIL cleared, so
each sleep starts at L2 and settles at the highest level that no bank rejects. A random state at
power-up can only close bypasses, never open one.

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

Where a bank guards a level, its failure level lies 94 mV or more above it; bank b, the weaker,
fails 25 to 35 mV below bank a. At ss_cold, tt and fs_hot the ladder rests at L2, and at ff_hot bank
b fails and it rests at L1. At sf_hot the ladder fails: entered from awake, bank b's cells flip only
when VSL is too close to VDD for their detector to raise FAIL_B, no bypass closes, VSL rests at L2
and the array loses its data. The sf_hot sleep figures in these tables are those of the settled
state that the benches start from. An array cell's hold SNM with mismatch at the banks' failure
levels is the guard, in Margins.

One cell's sleep current (pA) at L0 and at the settled level, and a cell of the kit macros'
proportions (every device at L 0.13 um, NMOS 0.30 um and PMOS 0.15 um wide) with no bias, from the
design runs `signoff sim signoff/rhivel.toml ladder_design --corner C` and `kit_cell --corner C`:

| cell | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|
| kit proportions, no bias | 20.6 | 0.99 | 1,062 | 105 | 221 |
| this cell at L0 | 10.6 | 1.13 | 142 | 18.5 | 52.3 |
| this cell at the settled level | 0.73 | 0.026 | 63.9 | 11.4 | 10.4 |

In a larger bank the banks and their detectors stay as they are, so the array's current scales with
the last row: against the plain cell it is 9 times lower at sf_hot and 17 to 38 times lower at the
other corners, where L0 alone was 0.9 to 7 times lower. Awake, each bank's cells sit at the full
supply; the deep bench's awake breakdown gives the ladder's share. After a sleep at ff_hot,
where bank b has flipped, the wake rewrites it within a few nanoseconds. VSL comes down from the
settled level to under 30 mV by the first access's edge (Timing).

## Deep sleep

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

With the header off, VDDP and the bitlines float to where leakage holds them. The bitlines stay
above VDDP because the periphery's PMOS wells are on VDD; the stored 1s leak into them through the
access devices, which is why the array draws more in deep sleep than in sleep at the hot corners.
VSL sleeps at the ladder's level in deep sleep too (516 to 710 mV) and rises by 56 to 171 mV at a
deep wake, when the precharge recharges the bitlines before the footer turns on; no bit is lost, and
the footer has VSL below 0.4 mV by the first access's edge.
The wordline and output clamps hold every wordline under 1.3% of VDD and Q under 2.7% of VDD.
VDDP is at 91% of VDD or more wherever the periphery is put to use, and drops by at most 14 mV
under an access (the limit, at ss_cold, is 30 mV).

## Margins

| figure | from | tt | ss_cold | ff_hot | sf_hot | fs_hot |
|---|---|---|---|---|---|---|
| Hold SNM at the settled level, mean / sigma / mean - 4 sigma (mV) | schematic | 173.4 / 5.60 / 151.1 | 155.5 / 3.95 / 139.7 | 260.8 / 6.23 / 235.9 | 183.9 / 9.86 / 144.5 | 167.3 / 5.68 / 144.6 |
| Hold SNM at the banks' higher failure level (guard), mean / sigma / mean - 4 sigma (mV) | schematic | 98.0 / 7.30 / 68.8 | 126.4 / 4.53 / 108.2 | 110.4 / 10.12 / 69.9 | 97.5 / 9.66 / 58.9 | 129.7 / 6.63 / 103.2 |
| Read SNM with the footer's drop, mean - 3 sigma (mV) | schematic | 290.3 | 272.7 | 261.9 | 265.9 | 228.6 |
| Write, bitline level that flips a stored 1, mean / sigma / mean - 3 sigma (mV) | schematic | 453.5 / 12.39 / 416.4 | 374.5 / 12.36 / 337.4 | 441.1 / 15.08 / 395.9 | 373.7 / 12.89 / 335.1 | 451.7 / 12.36 / 414.6 |
| Write, wordline below VDD that still flips it, mean / sigma / mean - 3 sigma (mV) | schematic | 495.7 / 13.43 / 455.3 | 386.7 / 12.51 / 349.2 | 603.7 / 15.14 / 558.3 | 396.7 / 13.38 / 356.5 | 513.9 / 12.73 / 475.7 |

The hold margin is taken at the sleeping array's VSL, the ladder's settled level in each draw, the
read margin at the VSL of a whole row reading with the footer on. The guard is an array cell's hold
margin at the higher of the canary banks' DC failure levels, each of the same draw. In a sleep entry
VSL climbs past these levels before a bank flips (to 1.05 V at ff_hot in the ladder transient,
ladder_tr), where the margin is smaller. Its mean - 4 sigma is 58.9 mV at sf_hot against the
project's 60 mV (the plan aims at 90); it is on the pending list. The specification's limits are 60
mV (hold, mean - 4 sigma) and 80 mV (read, mean - 3 sigma). The write margins are one cell's with
mismatch (the wm bench, 50 samples a corner): the bitline level at which a stored 1 flips with the
wordline at VDD, which must stay above the 100 mV that the write drivers pull a bitline below, and
how far below VDD the wordline may sit and still flip it with the bitline at 0 V.

## Area

The core (array and footer) is drawn: 60.2 um x 56.9 um, 3,424.9 um2, with the bitcell at 3.39 um x
3.50 um. The ladder (clamp stack, two canary banks in a ring of dummy cells) is drawn as a block of
its own beside the core's VSL spine: 43.6 um x 55.4 um, 2,415.4 um2. The periphery is not drawn. The
wake sequencer, through the kit's OpenROAD flow, takes 26 cells and 324.78 um2 of cell area.

## Curves

The curves are written by doc/curves.py (`make plots`), from runs it makes at the conditions named
on each plot, and from the macro bench's run at tt of that CI run.

Read and wake at tt (extracted core). SLEEP falls 1 ns before edge 1, FOOT rises at the falling
edge, and the read of row 15 presented at edge 2 reaches Q0; below, a read of row 15 at edge 6.

![read and wake](waveforms.png)

Wake from deep sleep and deep entry at tt (extracted core, the deep bench of that CI run). Above:
DSLP falls before edge 1, the header's weak leg charges VDDP and the bitlines from the falling edge
at 60 ns, FOOT rises and the clamps release at the next falling edge, and the read of row 15
presented at edge 3 reaches Q0. Below: DSLP registered at edge 10, FOOT falls and the clamps turn
on at its falling edge, the header turns off at edge 11's; VDDP then decays over microseconds.

![deep sleep](deep_sleep.png)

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
