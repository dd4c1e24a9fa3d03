# Rhivel ladder layout: clamp stack, canary banks a and b, and their dummy ring

# Device sizes (um), as in xschem/ladder_gen.py
set Wd 0.15 ;   set Ld 50.0        ;# stack diode: L0's one, L1's two in series, L2's three
set Wl 0.15 ;   set Ll 25.0        ;# canary load, four in series
set Wbyp 0.30 ; set Lbyp 0.13      ;# stack bypass
set Wrs 2.00 ;  set Lrs 0.13       ;# bank reset
set Wrw 2.00 ;  set Lrw 0.13       ;# canary rewrite of QB, gate on FOOT
set Wrq 0.30                       ;# canary rewrite of Q, a PMOS, gate on FOOT_N
set Wfp 0.30 ; set Lfp 0.50       ;# FOOT_N inverter: long PMOS, FOOT_N rises slowly
set Wfn 0.15 ; set Lfn 0.13       ;# and its NMOS
# the canary cell's other devices are drawn at their sizes in the tile below

# Bitcell sizes, as layout/core.tcl draws the array's cell (the ring's dummies)
set Wpl 0.15 ;  set Lpl 1.0
set Wpd 0.40 ;  set Lpd 0.13
set Wax 0.15 ;  set Lax 1.2

set out build/layout/ladder.gds
if {[info exists env(LADDER_GDS)]} { set out $env(LADDER_GDS) }

# Kit rules used (ordinary logic rules, um)
set cnt 0.16        ;# Cnt.a
set cnt_act 0.07    ;# Cnt.c
set cnt_gate 0.11   ;# Cnt.f
set pc_act 0.14     ;# Cnt.e
set gat_ext 0.18    ;# Gat.c
set gat_sp 0.18     ;# Gat.b
set gat_act 0.07    ;# Gat.d
set act_sp 0.21     ;# Act.b
set nw_ndiff 0.31   ;# NW.d
set nw_pdiff 0.31   ;# NW.c
set nw_apart 1.80   ;# NW.b1: wells of different nets (the dummies' well is on VSS)
set m1_sp 0.18      ;# M1.b
set m1_end 0.05     ;# M1.c1
set via 0.20        ;# Via1 or Via2 as Magic draws it (0.19 cut)

source [file join [file dirname [info script]] draw.tcl]

# Label an inner net on a metal shape
proc net_label {name layer x1 y1 x2 y2} {
    box values [g [expr {min($x1, $x2)}]]um [g $y1]um [g [expr {max($x1, $x2)}]]um [g $y2]um
    label $name c $layer
}

# A contact with its 0.30 um Metal1 pad; with a Via1 too when via is set
proc cm {layer x y {via1 0}} {
    c $layer $x $y 0.16
    c m1 $x $y 0.30
    if {$via1} { c via1 $x $y 0.20 }
}

# ---- the dummy: the array's bitcell, drawn by layout/bitcell.tcl as the core draws it ---------
set bitcell_cell ladder_bitcell
source [file join [file dirname [info script]] bitcell.tcl]

# ---- dummy tie column: core.tcl's tie column, with every dummy terminal tied to its VSS line -------
# The ring's wordline, VSL rail, VDD rail and well all join the tie's Metal2 line, which is VSS.
set Wtie 0.80
set ht [expr {$Wtie / 2.0}]
set ywc [expr {($yw0 + $yw1) / 2.0}]
load ladder_tie
r poly -$ht $yw0 $ht $yw1
r psd -0.25 [expr {$ync - 0.25}] 0.25 [expr {$ync + 0.25}]
c psc 0 $ync $cnt
r m1 -0.15 [expr {$ync - 0.15}] 0.15 [expr {$ync + 0.15}]
c via1 0 $ync $via
r m2 -0.15 0 0.15 $Hcell
r m3 -$ht [expr {$ync - 0.15}] $ht [expr {$ync + 0.15}]
r nwell -$ht $nw0 $ht $Hcell
r nsd -0.15 [expr {$Hcell - 0.25}] 0.15 [expr {$Hcell + 0.25}]
c nsc 0 $Hcell $cnt
r m1 -$ht [expr {$Hcell - $vddw / 2.0}] $ht [expr {$Hcell + $vddw / 2.0}]
# the ties: wordline contact, rail via, VSL rail via
c pc 0 $ywc $cnt
r m1 -0.15 [expr {$ywc - 0.15}] 0.15 [expr {$ywc + 0.15}]
c via1 0 $ywc $via
c via1 0 $Hcell $via
c via2 0 $ync $via

# ---- floorplan ------------------------------------------------------------------------------------
# x: pin lines VSS VSL VDD FOOT on the left edge, the stack's six 50 um diodes, the loads in their
# well, the resets, the ring with the banks. A substrate tie strip runs along the bottom edge.
set H 55.40                   ;# block height, under the core's 56.9
set xp_vss {0.0 0.9}          ;# VSS line, over the substrate tie column; abuts the core's VSS line
set xp_vsl {1.2 1.6}
set xp_vdd {1.9 2.3}
set xp_foot {2.6 2.9}
set xtap0 0.30 ; set xtap1 0.80 ;# substrate tie column, 0.3 um in from the edge (Act.b to the core's)
set xvss [expr {([lindex $xp_vss 0] + [lindex $xp_vss 1]) / 2.0}]
set xv [expr {([lindex $xp_vsl 0] + [lindex $xp_vsl 1]) / 2.0}]
set xd [expr {([lindex $xp_vdd 0] + [lindex $xp_vdd 1]) / 2.0}]
set xf [expr {([lindex $xp_foot 0] + [lindex $xp_foot 1]) / 2.0}]

# Stack: straight diodes side by side, 0.88 um apart (pad, Gat.b, endcap)
set xs0 3.40
set pitch_d 0.88
set nstk 6                    ;# MD2a MD2b MD2c MD1a MD1b MD0a
set yg0 3.85                  ;# gate bottom of the stack and the loads
set yg1 [expr {$yg0 + $Ld}]
set xstk1 [expr {$xs0 + ($nstk - 1) * $pitch_d + $Wd + 0.37}] ;# the last diode's gate pad edge
# Loads: eight cells of two strips in one well, 1.24 um apart
set xnw0 [g [expr {$xstk1 + 0.34}]] ;# load well, NW.d from the stack's last diode
set xnt [g [expr {$xnw0 + 0.45}]]   ;# the well's tie column
set xl0 [g [expr {$xnw0 + 1.37}]]   ;# first load cell's strip A
set pitch_l 1.24
set ym [expr {$yg1 - $Ll - 0.09}] ;# middle of the 0.18 um slot between the two load plates
set xnw1 [expr {$xl0 + 7 * $pitch_l + 0.66 + $nw_pdiff + 0.03}]
# Resets between the load well and the ring, NW.d from both
set xrs [expr {$xnw1 + $nw_ndiff + 0.15}]
# Ring: NW.b1 from the load well, NW.d from the resets
set xR [g [expr {max($xnw1 + $nw_apart + 0.05, $xrs + 1.17 + $nw_ndiff + 0.01)}]]
set yR 10.50
set ncol 6                    ;# dummies along the top and bottom rows
set nrow 10                   ;# rows: dummy, four tile pairs, dummy
set xring1 [expr {$xR + 2 * $Wtie + $ncol * $Wcell}]
set W [g $xring1]
# the buses cross the ring at the middle tile boundary, in the dummies' free band
set ybus [expr {$yR + 5 * $Hcell - 1.30}]
array set dbus {FOOT 0.0 VSL 0.5 VSS 1.0 VDD 1.5 FAIL_A 2.0 FAIL_B 2.5}

load ladder

# ---- pin lines and the substrate ties ---------------------------------------------------------------
foreach {name span} [list VDD $xp_vdd VSL $xp_vsl FOOT $xp_foot VSS $xp_vss] {
    lassign $span x1 x2
    r m2 $x1 0 $x2 $H
    port_label $name m2 $x1 0 $x2 0.5
}
r psd $xtap0 0.15 $xtap1 [expr {$H - 0.30}]
r m1 $xtap0 0.15 $xtap1 [expr {$H - 0.30}]
for {set y 0.5} {$y < $H - 0.4} {set y [expr {$y + 1.0}]} {
    c psc $xvss [expr {$y + 0.05}] $cnt
    if {int(round($y)) % 2 == 0} { c via1 $xvss [expr {$y + 0.05}] $via }
}
# the strip along the bottom edge, under the stack, the loads, the resets and the ring (LU.b)
set xtb1 [expr {$W - $xtap0}]
r psd $xtap0 0.15 $xtb1 0.45
r m1 $xtap0 0.15 $xtb1 0.45
for {set x 1.3} {$x < $xtb1 - 0.2} {set x [expr {$x + 2.0}]} { c psc $x 0.30 $cnt }

# ---- stack ------------------------------------------------------------------------------------------
# Strip k from the left: MD2a MD2b MD2c MD1a MD1b MD0a. Drains alternate top, bottom, so that each
# strip joins the next at one end: MD2_1 bottom, MD2_2 top, N2 bottom, MD1_1 top, N1 bottom.
# A diode's gate pad is on the right, beside its drain. MD1b has none: its gate is MD1a's (N2),
# one poly bridge from MD1a's pad at the bottom.
proc diode {k top pad} {
    global xs0 pitch_d Wd yg0 yg1 gat_ext
    set s [expr {$xs0 + $k * $pitch_d}]
    set e [expr {$s + $Wd}]
    set cx [expr {($s + $e) / 2.0}]
    r ndiff $s [expr {$yg0 - 0.37}] $e [expr {$yg1 + 0.37}]
    r ndiff [expr {$cx - 0.15}] [expr {$yg1 + 0.07}] [expr {$cx + 0.15}] [expr {$yg1 + 0.37}]
    r ndiff [expr {$cx - 0.15}] [expr {$yg0 - 0.37}] [expr {$cx + 0.15}] [expr {$yg0 - 0.07}]
    c ndc $cx [expr {$yg1 + 0.22}] 0.16
    c ndc $cx [expr {$yg0 - 0.22}] 0.16
    r poly [expr {$s - $gat_ext}] $yg0 [expr {$e + $gat_ext}] $yg1
    # the contacts' Metal1; the drain's reaches over the gate pad
    set xm [expr {$pad ? $e + 0.37 : $cx + 0.15}]
    if {$top} {
        r m1 [expr {$cx - 0.15}] [expr {$yg1 - ($pad ? 0.30 : -0.07)}] $xm [expr {$yg1 + 0.37}]
        r m1 [expr {$cx - 0.15}] [expr {$yg0 - 0.37}] [expr {$cx + 0.15}] [expr {$yg0 - 0.07}]
        set y0 [expr {$yg1 - 0.30}]
    } else {
        r m1 [expr {$cx - 0.15}] [expr {$yg0 - 0.37}] $xm [expr {$yg0 + ($pad ? 0.30 : -0.07)}]
        r m1 [expr {$cx - 0.15}] [expr {$yg1 + 0.07}] [expr {$cx + 0.15}] [expr {$yg1 + 0.37}]
        set y0 $yg0
    }
    if {$pad} {
        r poly [expr {$e + 0.07}] $y0 [expr {$e + 0.37}] [expr {$y0 + 0.30}]
        c pc [expr {$e + 0.22}] [expr {$y0 + 0.15}] 0.16
    }
    return $cx
}
foreach {k top pad} {0 1 1  1 0 1  2 1 1  3 0 1  4 1 0  5 0 1} { set cd($k) [diode $k $top $pad] }
# MD1b's gate: a poly bridge from MD1a's pad, Gat.b wide, so that both gates are on N2
r poly [expr {$cd(3) + $Wd / 2.0 + 0.37}] $yg0 [expr {$cd(4) - $Wd / 2.0 - $gat_ext}] [expr {$yg0 + 0.30}]
# the joins: MD2_1 and N2 at the bottom, MD2_2 and MD1_1 on top, N1 at the bottom
foreach {a b} {0 1  2 3  4 5} {
    r m1 $cd($a) [expr {$yg0 - 0.37}] $cd($b) [expr {$yg0 - 0.07}]
}
foreach {a b} {1 2  3 4} {
    r m1 $cd($a) [expr {$yg1 + 0.07}] $cd($b) [expr {$yg1 + 0.37}]
}
# VSL onto MD2a's drain, from the VSL line
set ytop [expr {$yg1 + 0.22}]
r m1 [expr {$xv - 0.15}] [expr {$ytop - 0.15}] $cd(0) [expr {$ytop + 0.15}]
c via1 $xv $ytop $via
# MD0a's source to VSS, over the stack on Metal3
c via1 $cd(5) $ytop $via
r m2 [expr {$cd(5) - 0.19}] [expr {$ytop - 0.19}] [expr {$cd(5) + 0.19}] [expr {$ytop + 0.19}]
c via2 $cd(5) $ytop $via
r m3 [expr {$xvss - 0.15}] [expr {$ytop - 0.15}] [expr {$cd(5) + 0.15}] [expr {$ytop + 0.15}]
c via2 $xvss $ytop $via

# ---- bypasses under the stack --------------------------------------------------------------------
# One strip, W 0.30: VSL | MB2 (FAIL_B) | N2 | MB1 (FAIL_A) | N1; pads above, clear of the VSL strap.
# N2 and N1 rise to the stack's bottom joins under MD2c and MD1b.
set yb 2.60
set xb_vsl 4.50
set xb_n2 $cd(2)
set xb_n1 $cd(4)
set hb [expr {$Wbyp / 2.0}]
r ndiff [expr {$xb_vsl - 0.15}] [expr {$yb - $hb}] [expr {$xb_n1 + 0.15}] [expr {$yb + $hb}]
foreach x [list $xb_vsl $xb_n2 $xb_n1] { c ndc $x $yb 0.16 }
set ypb 3.10
foreach {gx net} [list [expr {$xb_vsl + 0.19}] FAIL_B 5.90 FAIL_A] {
    set xc [expr {$gx + $Lbyp / 2.0}]
    r poly $gx [expr {$yb - $hb - $gat_ext}] [expr {$gx + $Lbyp}] $ypb
    r poly [expr {$xc - 0.15}] [expr {$ypb - 0.15}] [expr {$xc + 0.15}] [expr {$ypb + 0.15}]
    cm pc $xc $ypb 1
    set xline($net) $xc
    r m2 [expr {$xc - 0.10}] [expr {$ypb - 0.15}] [expr {$xc + 0.10}] [expr {$ybus + $dbus($net) + 0.15}]
}
r m1 [expr {$xv - 0.15}] [expr {$yb - 0.15}] [expr {$xb_vsl + 0.15}] [expr {$yb + 0.15}]
c via1 $xv $yb $via
foreach x [list $xb_n2 $xb_n1] {
    r m1 [expr {$x - 0.15}] [expr {$yb - 0.15}] [expr {$x + 0.15}] [expr {$yg0 - 0.07}]
}
net_label FAIL_A m2 [expr {$xline(FAIL_A) - 0.10}] 5.0 [expr {$xline(FAIL_A) + 0.10}] 5.1
net_label FAIL_B m2 [expr {$xline(FAIL_B) - 0.10}] 5.0 [expr {$xline(FAIL_B) + 0.10}] 5.1

# ---- resets, in the gap between the load well and the ring, on the buses -------------------------
# FAIL_A | MRS a | VSS | MRS b | FAIL_B, W 2.00 upright; the gates join below on FOOT
set yr0 [expr {$ybus + 0.25}]
set yr1 [expr {$yr0 + $Wrs}]
set xr_a [expr {$xrs + 0.15}]
set xr_s [expr {$xr_a + 0.51}]
set xr_b [expr {$xr_a + 1.02}]
r ndiff [expr {$xr_a - 0.15}] $yr0 [expr {$xr_b + 0.15}] $yr1
foreach gx [list [expr {$xr_a + 0.19}] [expr {$xr_s + 0.19}]] {
    r poly $gx [expr {$ybus - 0.15}] [expr {$gx + $Lrs}] [expr {$yr1 + $gat_ext}]
}
r poly [expr {$xr_a + 0.19}] [expr {$ybus - 0.15}] [expr {$xr_s + 0.19 + $Lrs}] [expr {$ybus + 0.15}]
foreach x [list $xr_a $xr_s $xr_b] {
    for {set i 0} {$i < 4} {incr i} { c ndc $x [expr {$yr0 + 0.25 + 0.5 * $i}] 0.16 }
}
r m1 [expr {$xr_a - 0.15}] [expr {$yr0 + 0.12}] [expr {$xr_a + 0.15}] [expr {$yr1 - 0.12}]
r m1 [expr {$xr_s - 0.15}] [expr {$yr0 + 0.12}] [expr {$xr_s + 0.15}] [expr {$yr1 - 0.12}]
r m1 [expr {$xr_b - 0.15}] [expr {$yr0 + 0.12}] [expr {$xr_b + 0.15}] [expr {$ybus + $dbus(FAIL_B) + 0.15}]
foreach {x net} [list $xr_s FOOT $xr_s VSS $xr_a FAIL_A $xr_b FAIL_B] {
    set y [expr {$ybus + $dbus($net)}]
    if {$net eq "FOOT"} { cm pc $x $y } 
    c via1 $x $y $via
    r m2 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    c via2 $x $y $via
}

# ---- loads ------------------------------------------------------------------------------------------
# Cell j: strip A (VDD at the top) and strip B (Q at the top) under two plates on QB, joined at
# the bottom by a diffusion bar (the middle node MPL_2, uncontacted). QB is contacted on the left,
# at the height of its bank cell's track.
set yp_top [expr {$ym + 0.09 + $Ll}]
set yp_bot [expr {$ym - 0.09 - $Ll}]
set yrail0 [expr {$yg1 + 0.75}]
proc load_cell {j yq yqb} {
    global xl0 pitch_l Wl ym yp_top yp_bot via yrail0
    set xl [expr {$xl0 + $j * $pitch_l}]
    r pdiff $xl [expr {$yp_bot - 0.30}] [expr {$xl + 0.15}] [expr {$yp_top + 0.37}]
    r pdiff [expr {$xl + 0.36}] [expr {$yp_bot - 0.30}] [expr {$xl + 0.51}] [expr {$yp_top + 0.37}]
    r pdiff $xl [expr {$yp_bot - 0.30}] [expr {$xl + 0.51}] [expr {$yp_bot - 0.15}]
    r pdiff [expr {$xl - 0.15}] [expr {$yp_top + 0.07}] [expr {$xl + 0.15}] [expr {$yp_top + 0.37}]
    r pdiff [expr {$xl + 0.36}] [expr {$yp_top + 0.07}] [expr {$xl + 0.66}] [expr {$yp_top + 0.37}]
    r poly [expr {$xl - 0.25}] [expr {$ym + 0.09}] [expr {$xl + 0.69}] $yp_top
    r poly [expr {$xl - 0.25}] $yp_bot [expr {$xl + 0.69}] [expr {$ym - 0.09}]
    r poly [expr {$xl - 0.25}] [expr {$ym - 0.09}] [expr {$xl - 0.07}] [expr {$ym + 0.09}]
    set yc [expr {$yp_top + 0.22}]
    # VDD on strip A, up to the rail; Q on strip B, down its Metal2 line to the track
    c pdc $xl $yc 0.16
    r m1 [expr {$xl - 0.15}] [expr {$yc - 0.15}] [expr {$xl + 0.15}] [expr {$yrail0 + 0.10}]
    set xq [expr {$xl + 0.51}]
    cm pdc $xq $yc 1
    r m2 [expr {$xq - 0.10}] [expr {$yq - 0.15}] [expr {$xq + 0.10}] [expr {$yc + 0.15}]
    c via2 $xq $yq $via
    # QB: pad on the plates' left side, stacked up to its track
    set xp [expr {$xl - 0.22}]
    r poly [expr {$xl - 0.37}] [expr {$yqb - 0.15}] [expr {$xl - 0.07}] [expr {$yqb + 0.15}]
    cm pc $xp $yqb 1
    r m2 [expr {$xp - 0.19}] [expr {$yqb - 0.19}] [expr {$xp + 0.19}] [expr {$yqb + 0.19}]
    c via2 $xp $yqb $via
    return [list $xq $xp]
}

# ---- canary tile -----------------------------------------------------------------------------------
# One canary cell in a row pair of the ring (6.78 x 7.0 um), drawn in its own x (the dummy side at
# x = Wt, the other bank at x = 0) and mirrored for bank a. Four rows:
#   A (NMOS, y 1.20): QB | MAR (VSS) | VDD | MAL (VSS) | Q | MLQ (VSS) | VSS
#   P (PMOS, y 3.50): [VDD | MLB (VDD) |] QB | MPR (Q) | VDD | MDT (Q) | FAIL
#   B (NMOS, y 5.05): QB | MNRa | MNRb | MNRc (Q) | VSL | MNL (QB) | Q
#   R (y 5.4-6.6): MRQ (PMOS, Q below, VDD above, gate FOOT_N) in the P row's well carried up;
#     MRW (NMOS, QB below, VSL above) under FOOT, its gate on a poly bar to the middle FOOT line
# MPR's gate runs on as MNRa's, and a poly bar joins all Q gates between P and B.
set Wt [expr {2 * $Wcell}]
set Ht [expr {2 * $Hcell}]
set q 2.20
proc tr {layer x1 y1 x2 y2} {
    global TX TY TS
    r $layer [expr {$TX + $TS * $x1}] [expr {$TY + $y1}] [expr {$TX + $TS * $x2}] [expr {$TY + $y2}]
}
proc tc {layer x y size} {
    global TX TY TS
    c $layer [expr {$TX + $TS * $x}] [expr {$TY + $y}] $size
}
proc tcm {layer x y {via1 0}} {
    global TX TY TS
    cm $layer [expr {$TX + $TS * $x}] [expr {$TY + $y}] $via1
}
# a horizontal strip: items {c x h} (contact box of height h) and {g x0 x1 w} (gate), in x order
proc tstrip {diff cont y items} {
    set prev {}
    foreach it $items {
        if {[lindex $it 0] eq "c"} {
            lassign $it - x h
            tr $diff [expr {$x - 0.15}] [expr {$y - $h / 2.0}] [expr {$x + 0.15}] [expr {$y + $h / 2.0}]
            tc $cont $x $y 0.16
            set e [list [expr {$x - 0.15}] [expr {$x + 0.15}] $h]
        } else {
            lassign $it - x0 x1 w
            tr $diff $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}]
            tr poly $x0 [expr {$y - $w / 2.0 - 0.18}] $x1 [expr {$y + $w / 2.0 + 0.18}]
            set e [list $x0 $x1 $w]
        }
        if {$prev ne {}} {
            set w [expr {min([lindex $prev 2], [lindex $e 2])}]
            tr $diff [lindex $prev 1] [expr {$y - $w / 2.0}] [lindex $e 0] [expr {$y + $w / 2.0}]
        }
        set prev $e
    }
}
# lines of the tile, x: bus lines run through the bank's four tiles, Q and QB stay in the tile
set xt(FN)   [expr {$q - 1.70}]   ;# the bank's FOOT_N; FOOT runs on the middle line, x = 0
set xt(Q)    [expr {$q - 1.14}]
set xt(QB)   $q
set xt(VDD)  [expr {$q + 0.57}]
set xt(VSL)  [expr {$q + 1.19}]
set xt(FAIL) [expr {$q + 2.01}]
set xt(Q2)   [expr {$q + 3.28}]
set xt(VSS)  [expr {$q + 3.85}]
proc tile {bank} {
    global q xt Wrw Lrw Wrq nw_pdiff
    set yA 1.20 ; set yP 3.50 ; set yB 5.05
    set wlq [expr {$bank eq "b" ? 0.50 : 0.15}]
    set hlq [expr {max(0.30, $wlq)}]
    # A: the access devices and Q's leaker, all gates on one VSS bar
    tstrip ndiff ndc $yA [list \
        [list c $q 0.30] [list g [expr {$q + 0.22}] [expr {$q + 1.42}] 0.15] \
        [list c [expr {$q + 1.64}] 0.30] [list g [expr {$q + 1.86}] [expr {$q + 3.06}] 0.15] \
        [list c [expr {$q + 3.28}] $hlq] [list g [expr {$q + 3.50}] [expr {$q + 3.63}] $wlq] \
        [list c [expr {$q + 3.85}] $hlq]]
    tr poly [expr {$q + 0.22}] 1.57 [expr {$q + 4.00}] 1.87
    foreach {x0 x1} [list [expr {$q + 0.22}] [expr {$q + 1.42}] [expr {$q + 1.86}] [expr {$q + 3.06}] [expr {$q + 3.50}] [expr {$q + 3.63}]] {
        tr poly $x0 $yA $x1 1.87
    }
    tcm pc $xt(VSS) 1.72 1
    foreach net {QB Q2 VSS} { tcm m1 $xt($net) $yA 1 }
    tr m1 [expr {$xt(VSS) - 0.15}] 1.05 [expr {$xt(VSS) + 0.15}] 1.87
    # A's VDD up to T1 and over to the VDD line
    tr m1 [expr {$q + 1.49}] 1.05 [expr {$q + 1.79}] 2.35
    tr m1 [expr {$xt(VDD) - 0.15}] 2.05 [expr {$q + 1.79}] 2.35
    tc via1 $xt(VDD) 2.20 0.20
    # P, in the well
    set items {}
    if {$bank eq "b"} {
        lappend items [list c [expr {$q - 0.57}] 1.00] [list g [expr {$q - 0.35}] [expr {$q - 0.22}] 1.00]
        set hqb 1.00
    } else { set hqb 0.50 }
    lappend items [list c $q $hqb] [list g [expr {$q + 0.22}] [expr {$q + 0.35}] 0.50] \
        [list c [expr {$q + 0.57}] 0.50] [list g [expr {$q + 0.79}] [expr {$q + 1.79}] 0.15] \
        [list c [expr {$q + 2.01}] 0.30]
    tstrip pdiff pdc $yP $items
    foreach net {QB VDD FAIL} { tcm m1 $xt($net) $yP 1 }
    # the Q poly: MPR-MNRa line, MNRb, MNRc, MDT, and the bar between P and B
    tr poly [expr {$q + 0.22}] 3.07 [expr {$q + 0.35}] 5.305
    tr poly [expr {$q + 0.79}] 3.245 [expr {$q + 1.79}] 4.15
    tr poly [expr {$q + 0.22}] 3.85 [expr {$q + 1.79}] 4.15
    tcm pc [expr {$q + 1.60}] 4.00
    tr m1 [expr {$q + 1.45}] 3.85 [expr {$xt(Q2) + 0.15}] 4.15
    tc via1 $xt(Q2) 4.00 0.20
    # the well and its tie
    tr nwell 0 2.40 [expr {$q + 2.47}] 4.54
    tr nsd [expr {$q + 0.42}] 2.70 [expr {$q + 0.92}] 3.00
    tc nsc [expr {$q + 0.67}] 2.85 0.16
    tr m1 [expr {$q + 0.42}] 2.70 [expr {$q + 0.82}] 3.65
    if {$bank eq "b"} {
        # MLB: gate pad on VDD, source joined down T2 to the VDD line
        tr poly [expr {$q - 0.435}] 4.07 [expr {$q - 0.135}] 4.37
        tcm pc [expr {$q - 0.285}] 4.22
        tr m1 [expr {$q - 0.72}] 3.35 [expr {$q - 0.42}] 4.37
        tr m1 [expr {$q - 0.72}] 4.07 [expr {$q - 0.135}] 4.37
        tr m1 [expr {$q - 0.72}] 2.53 [expr {$q - 0.42}] 3.65
        tr m1 [expr {$q - 0.72}] 2.53 [expr {$q + 0.72}] 2.83
    }
    # B: QB's pull-down stack and MNL
    tstrip ndiff ndc $yB [list [list c $q 0.30] [list g [expr {$q + 0.22}] [expr {$q + 0.35}] 0.15] \
        [list g [expr {$q + 0.53}] [expr {$q + 0.66}] 0.15] [list g [expr {$q + 0.84}] [expr {$q + 0.97}] 0.15] \
        [list c [expr {$q + 1.19}] 0.40] [list g [expr {$q + 1.41}] [expr {$q + 1.54}] 0.40] \
        [list c [expr {$q + 1.76}] 0.40]]
    tr poly [expr {$q + 0.53}] 3.85 [expr {$q + 0.66}] $yB
    tr poly [expr {$q + 0.84}] 3.85 [expr {$q + 0.97}] $yB
    tcm m1 $xt(QB) $yB 1
    tcm m1 $xt(VSL) $yB 1
    # MNL's pad (QB) above, on the QB bar; B's Q down to the Q bar's Metal1
    tr poly [expr {$q + 1.325}] 5.38 [expr {$q + 1.625}] 5.68
    tcm pc [expr {$q + 1.475}] 5.53
    tr m1 [expr {$q - 0.15}] 4.90 [expr {$q + 0.15}] 5.68
    tr m1 [expr {$q - 0.15}] 5.38 [expr {$q + 1.625}] 5.68
    tr m1 [expr {$q + 1.61}] 3.85 [expr {$q + 1.91}] 5.20
    # R: MRW (QB, VSL) under FOOT; its gate turns up at the left end onto a poly bar over MRQ
    # to a FOOT pad on the middle line (the bar stays 0.08 from the top dummies' diffusion)
    set yr0 5.75 ; set yrg 6.09 ; set yr1 6.56
    set xw0 [expr {$q + 0.93}]
    set xw1 [expr {$xw0 + $Wrw}]
    tr ndiff $xw0 $yr0 $xw1 $yr1
    tr poly [expr {$xw0 - 0.38}] $yrg [expr {$xw1 + 0.18}] [expr {$yrg + $Lrw}]
    tr poly [expr {$xw0 - 0.38}] $yrg [expr {$xw0 - 0.18}] 6.60
    tr poly -0.15 6.40 [expr {$xw0 - 0.18}] 6.60
    tr poly -0.15 6.35 0.15 6.65
    tcm pc 0 6.50 1
    # MRQ (Q, VDD) under FOOT_N, its pad on the bank's FOOT_N line; 0.35 lower than MRW so that
    # its well ends NW.d short of the top dummies' diffusion
    set yq0 5.40 ; set yqg 5.74 ; set yq1 6.21
    tr pdiff [expr {$xt(Q) - $Wrq / 2.0}] $yq0 [expr {$xt(Q) + $Wrq / 2.0}] $yq1
    tr poly [expr {$xt(FN) - 0.15}] $yqg [expr {$xt(Q) + $Wrq / 2.0 + 0.18}] [expr {$yqg + $Lrw}]
    tr poly [expr {$xt(FN) - 0.15}] [expr {$yqg + $Lrw / 2.0 - 0.15}] [expr {$xt(FN) + 0.15}] [expr {$yqg + $Lrw / 2.0 + 0.15}]
    tcm pc $xt(FN) [expr {$yqg + $Lrw / 2.0}] 1
    tcm pdc $xt(Q) 5.55 1
    tcm pdc $xt(Q) 6.06
    tr m1 [expr {$xt(Q) - 0.15}] 5.91 [expr {$xt(VDD) + 0.15}] 6.21
    tc via1 $xt(VDD) 6.06 0.20
    tr nwell 0 4.50 [expr {$xt(Q) + $Wrq / 2.0 + $nw_pdiff}] [expr {$yq1 + $nw_pdiff}]
    set ylo 5.90 ; set yhi 6.41
    for {set x [expr {$xt(VSL)}]} {$x < $xw1 - 0.2} {set x [expr {$x + 0.5}]} {
        tc ndc $x $ylo 0.16
        tc ndc $x $yhi 0.16
    }
    tr m1 [expr {$xt(VSL) - 0.15}] 5.38 [expr {$q + 1.625}] 6.05
    tr m1 [expr {$xt(VSL) - 0.15}] 5.75 [expr {$xw1 - 0.09}] 6.05
    tr m1 [expr {$xt(VSL) - 0.15}] 6.26 [expr {$xw1 - 0.09}] 6.56
    tc via1 $xt(VSL) $yhi 0.20
}

# ---- the ring ---------------------------------------------------------------------------------------
# Rows 0 and 9 are dummies end to end; rows 1-8 hold a dummy at each end and the four tile pairs.
# Every row has a dummy tie at both ends. Contact rows face the tiles, as in the array.
proc ring_x {k} { global xR Wtie Wcell; return [expr {$xR + $Wtie + ($k + 0.5) * $Wcell}] }
set xtieL [expr {$xR + $Wtie / 2.0}]
set xtieR [expr {$xring1 - $Wtie / 2.0}]
for {set row 0} {$row < $nrow} {incr row} {
    set flip [expr {1 - $row % 2}]
    set y0 [expr {$yR + ($row + $flip) * $Hcell}]
    if {$row == 0 || $row == $nrow - 1} { set ks {0 1 2 3 4 5} } else { set ks {0 5} }
    foreach k $ks { place ladder_bitcell [ring_x $k] $y0 $flip }
    place ladder_tie $xtieL $y0 $flip
    place ladder_tie $xtieR $y0 $flip
}
set yR1 [expr {$yR + $nrow * $Hcell}]
# the outer rows' well ties sit on the ring's edge: close the well over them, and end the tie lines
r nwell $xR [expr {$yR - 0.55}] $xring1 $yR
r nwell $xR $yR1 $xring1 [expr {$yR1 + 0.55}]
foreach x [list $xtieL $xtieR] {
    r m2 [expr {$x - 0.15}] [expr {$yR - 0.20}] [expr {$x + 0.15}] $yR
    r m2 [expr {$x - 0.15}] $yR1 [expr {$x + 0.15}] [expr {$yR1 + 0.20}]
}
# the side dummies' wells end at the tiles: carry them on past their load diffusion (NW.c)
set xin0 [expr {$xR + $Wtie + $Wcell}]
set xin1 [expr {$xring1 - $Wtie - $Wcell}]
for {set k 1} {$k < $nrow - 1} {incr k 2} {
    set yc [expr {$yR + ($k + 1) * $Hcell}]
    set dy [expr {$Hcell - $nw0}]
    r nwell $xin0 [expr {$yc - $dy}] [expr {$xin0 + 0.25}] [expr {$yc + $dy}]
    r nwell [expr {$xin1 - 0.25}] [expr {$yc - $dy}] $xin1 [expr {$yc + $dy}]
}
# the outer rows' bitlines, tied on Metal3 bars to the tie columns
foreach {yv} [list [expr {$yR + 0.25}] [expr {$yR1 - 0.25}]] {
    r m3 [expr {$xtieL - 0.15}] [expr {$yv - 0.15}] [expr {$xtieR + 0.15}] [expr {$yv + 0.15}]
    foreach x [list $xtieL $xtieR] { c via2 $x $yv $via }
    for {set k 0} {$k < $ncol} {incr k} {
        foreach s {-1 1} { c via2 [expr {[ring_x $k] + $s * (-$xqn)}] $yv $via }
    }
}

# the tiles: bank a mirrored on the left, bank b on the right; tile t holds cell t
set xM [expr {$xR + $Wtie + $ncol / 2.0 * $Wcell}]
set yT0 [expr {$yR + $Hcell}]
set TX $xM
for {set t 0} {$t < 4} {incr t} {
    set TY [expr {$yT0 + $t * $Ht}]
    foreach {bank TS} {a -1 b 1} { tile $bank }
}
# bank lines, through all four tiles; FOOT_N's and the middle FOOT line run on up through the
# top dummies (clear of their bitlines) to the FOOT_N inverters
set yfn 47.00 ; set yfg 47.70 ; set yfp 48.90
foreach {bank s} {a -1 b 1} {
    foreach net {FN VDD VSL FAIL VSS} {
        set x [expr {$xM + $s * $xt($net)}]
        set y1 [expr {$net eq "FN" ? $yfn + 0.15 : $yT0 + 4 * $Ht - 0.40}]
        r m2 [expr {$x - 0.10}] [expr {$yT0 + 0.40}] [expr {$x + 0.10}] $y1
    }
}
r m2 [expr {$xM - 0.10}] [expr {$yT0 + 0.40}] [expr {$xM + 0.10}] [expr {$yfg + 0.15}]

# ---- FOOT_N inverters, above the ring ------------------------------------------------------------
# One a bank, in the tiles' x (bank b right of the middle line, bank a mirrored): MFN over the top
# dummies, MFP in a VDD well NW.b1 above the ring's, both drains on the bank's FOOT_N line, both
# gates on a poly bar to a FOOT pad on the middle line. VSS drops to the top dummies' rail (a VSS
# net), VDD rises to the rail along the top.
set TX $xM ; set TY 0.0
foreach TS {-1 1} {
    tstrip ndiff ndc $yfn [list [list c 1.10 0.30] [list g 1.32 [expr {1.32 + $Lfn}] $Wfn] [list c [expr {1.54 + $Lfn}] 0.30]]
    tstrip pdiff pdc $yfp [list [list c 1.10 0.30] [list g 1.32 [expr {1.32 + $Lfp}] $Wfp] [list c [expr {1.54 + $Lfp}] 0.30]]
    tr poly 1.32 $yfn [expr {1.32 + $Lfn}] [expr {$yfg + 0.15}]
    tr poly 1.32 [expr {$yfg - 0.15}] [expr {1.32 + $Lfp}] $yfp
    tr poly -0.15 [expr {$yfg - 0.15}] [expr {1.32 + $Lfn}] [expr {$yfg + 0.15}]
    tcm pc 0 $yfg 1
    # FOOT_N: both drains, over to the line
    tr m1 0.95 [expr {$yfn - 0.15}] 1.25 [expr {$yfp + 0.15}]
    tr m1 [expr {$xt(FN) - 0.15}] [expr {$yfn - 0.15}] 1.25 [expr {$yfn + 0.15}]
    tc via1 $xt(FN) $yfn 0.20
    # VSS down onto the top dummies' rail and their middle strap
    set xs [expr {1.54 + $Lfn}]
    tr m1 [expr {$xs - 0.15}] [expr {$yR + $nrow * $Hcell - 0.10}] [expr {$xs + 0.15}] [expr {$yfn + 0.15}]
    # VDD: the well tie above MFP's source, up to the rail
    set xs [expr {1.54 + $Lfp}]
    tr m1 [expr {$xs - 0.15}] [expr {$yfp - 0.15}] [expr {$xs + 0.15}] [expr {$yrail0 + 0.10}]
    tr nsd [expr {$xs - 0.15}] [expr {$yfp + 0.50}] [expr {$xs + 0.15}] [expr {$yfp + 0.95}]
    tc nsc $xs [expr {$yfp + 0.725}] $cnt
    tr nwell 0 [expr {$yfp - 0.50}] [expr {$xs + 0.51}] [expr {$yfp + 1.30}]
}

# ---- tracks on Metal3 -------------------------------------------------------------------------------
# Q and QB of each cell run from its load to its tile in the ring rows' free band (between the
# dummies' VSL rails); the buses cross at the middle tile boundary.
set yq_off(a) 2.75 ; set yqb_off(a) 3.25
set yq_off(b) 3.75 ; set yqb_off(b) 4.25
proc track {y x0 x1} { r m3 [expr {$x0 - 0.15}] [expr {$y - 0.10}] [expr {$x1 + 0.15}] [expr {$y + 0.10}] }
set j 0
foreach {bank s} {a -1 b 1} {
    for {set t 0} {$t < 4} {incr t} {
        set ty [expr {$yT0 + $t * $Ht}]
        set yq [expr {$ty + $yq_off($bank)}]
        set yqb [expr {$ty + $yqb_off($bank)}]
        lassign [load_cell $j $yq $yqb] xq xp
        # Q: both of the tile's Q lines; QB: its QB line
        set x1 [expr {$xM + $s * $xt(Q)}]
        set x2 [expr {$xM + $s * $xt(Q2)}]
        r m2 [expr {$x1 - 0.10}] [expr {$yq - 0.15}] [expr {$x1 + 0.10}] [expr {$ty + 6.05}]
        r m2 [expr {$x2 - 0.10}] [expr {$ty + 1.05}] [expr {$x2 + 0.10}] [expr {max($yq, $ty + 4.00) + 0.15}]
        foreach x [list $x1 $x2] { c via2 $x $yq $via }
        track $yq $xq [expr {max($x1, $x2)}]
        set x [expr {$xM + $s * $xt(QB)}]
        r m2 [expr {$x - 0.10}] [expr {$ty + 1.05}] [expr {$x + 0.10}] [expr {max($yqb, $ty + 5.05) + 0.15}]
        c via2 $x $yqb $via
        track $yqb $xp $x
        net_label x${bank}_q$t m2 [expr {$x2 - 0.10}] [expr {$ty + 1.50}] [expr {$x2 + 0.10}] [expr {$ty + 1.60}]
        net_label x${bank}_qb$t m2 [expr {$x - 0.10}] [expr {$ty + 2.50}] [expr {$x + 0.10}] [expr {$ty + 2.60}]
        incr j
    }
}
# buses: net, the left lines it lands on, the bank lines it lands on (FOOT: the middle line)
set bus [list \
    FOOT   [list $xf $xr_s $xM]              {} \
    VSL    [list $xv]                        {a b} \
    VSS    [list $xvss $xr_s $xtieL]         {a b} \
    VDD    [list $xd]                        {a b} \
    FAIL_A [list $xline(FAIL_A) $xr_a]       {a} \
    FAIL_B [list $xline(FAIL_B) $xr_b]       {b}]
foreach {net lefts banks} $bus {
    set y [expr {$ybus + $dbus($net)}]
    set xs {}
    foreach x $lefts { lappend xs $x; c via2 $x $y $via }
    set l [dict get {FOOT {} VSL VSL VSS VSS VDD VDD FAIL_A FAIL FAIL_B FAIL} $net]
    foreach bank $banks {
        set s [expr {$bank eq "a" ? -1 : 1}]
        set x [expr {$xM + $s * $xt($l)}]
        lappend xs $x
        c via2 $x $y $via
    }
    track $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# ---- the load well, its tie column and the VDD rail --------------------------------------------------
r nwell $xnw0 [expr {$yp_bot - 0.30 - $nw_pdiff}] $xnw1 [expr {$yp_top + 0.37 + $nw_pdiff + 0.10}]
r nsd [expr {$xnt - 0.15}] $yp_bot [expr {$xnt + 0.15}] [expr {$yp_top + 0.37}]
r m1 [expr {$xnt - 0.15}] $yp_bot [expr {$xnt + 0.15}] [expr {$yrail0 + 0.10}]
for {set y [expr {$yp_bot + 0.3}]} {$y < $yp_top + 0.2} {set y [expr {$y + 1.0}]} { c nsc $xnt $y $cnt }
r m1 [expr {$xd - 0.15}] $yrail0 [expr {$xnw1 - 0.20}] [expr {$yrail0 + 0.50}]
# on along the top edge to the FOOT_N inverters' sources
r m1 [expr {$xnw1 - 0.25}] $yrail0 [expr {$xM + 1.54 + $Lfp + 0.15}] [expr {$yrail0 + 0.50}]
c via1 $xd [expr {$yrail0 + 0.25}] $via

# ---- write ------------------------------------------------------------------------------------------
file mkdir [file dirname $out]
select top cell
puts "ladder [format %.2f $W] x [format %.2f $H] um = [format %.1f [expr {$W * $H}]] um2"
puts "ladder bbox [box values]"
gds write $out
quit -noprompt
