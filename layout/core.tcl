# Rhivel core layout

# Device sizes (um); every coordinate below follows from them
set Wpl 0.15 ;  set Lpl 1.0       ;# load PMOS
set Wpd 0.40 ;  set Lpd 0.13      ;# pull-down NMOS
set Wax 0.15 ;  set Lax 1.2       ;# access NMOS
set Wfoot 24.0 ; set Lfoot 0.13 ; set fingers 16  ;# footer, two in series, W each: one 12/0.13's on-resistance

set rows 16
set cols 16
set out build/layout/core.gds

# Take other sizes from a Tcl file named by CORE_SIZES, and another output from CORE_GDS
if {[info exists env(CORE_SIZES)]} { source $env(CORE_SIZES) }
if {[info exists env(CORE_GDS)]} { set out $env(CORE_GDS) }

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
set m1_sp 0.18      ;# M1.b
set m1_end 0.05     ;# M1.c1
set via 0.20        ;# Via1 or Via2 as Magic draws it (0.19 cut)

# Check the sizes this cell plan holds
if {$Wpd < 0.30} { error "pull-down W under 0.30 um needs a dogbone this cell does not draw" }
if {$Lpl < 0.34} { error "load L under 0.34 um leaves no room for its poly contact" }

source [file join [file dirname [info script]] draw.tcl]

# ---- bitcell ----------------------------------------------------------------------------------
set bitcell_cell bitcell
source [file join [file dirname [info script]] bitcell.tcl]

# ---- tie column: substrate tie (VSS) and well tie (VDD), one row high ---------------------------
set Wtie 0.80
set ht [expr {$Wtie / 2.0}]
load tiecol
r poly -$ht $yw0 $ht $yw1
# Make it 0.5 um square, so that its pSD passes pSD.k
r psd -0.25 [expr {$ync - 0.25}] 0.25 [expr {$ync + 0.25}]
c psc 0 $ync $cnt
r m1 -0.15 [expr {$ync - 0.15}] 0.15 [expr {$ync + 0.15}]
c via1 0 $ync $via
r m2 -0.15 0 0.15 $Hcell
r m3 -$ht [expr {$ync - 0.15}] $ht [expr {$ync + 0.15}]
r nwell -$ht $nw0 $ht $Hcell
# Make it 0.3 x 0.5 um, for Act.d and for NW.e at the array's ends
r nsd -0.15 [expr {$Hcell - 0.25}] 0.15 [expr {$Hcell + 0.25}]
c nsc 0 $Hcell $cnt
r m1 -$ht [expr {$Hcell - $vddw / 2.0}] $ht [expr {$Hcell + $vddw / 2.0}]

# ---- floorplan --------------------------------------------------------------------------------
# x: WL ports, tie, columns 0-7, tie, columns 8-15, tie, VDD line, spine, footer, VSS line
set xport 0.30
set xtie0 [expr {0.80 + $ht}]
set xcol {}
set x [expr {$xtie0 + $ht}]
set xties [list $xtie0]
for {set col 0} {$col < $cols} {incr col} {
    if {$col == $cols / 2} { lappend xties [expr {$x + $ht}]; set x [expr {$x + $Wtie}] }
    lappend xcol [expr {$x + $hw}]
    set x [expr {$x + $Wcell}]
}
lappend xties [expr {$x + $ht}]
set xright [expr {$x + $Wtie}]
set ytop [expr {$rows * $Hcell}]
# the VSS tie strip along the top, clear of row 15's bitline contacts (Act.b, M1.b)
set yt0 [expr {$ytop + 0.45}]
set yt1 [expr {$yt0 + 0.30}]

load core
# Place the array and tie columns: even rows upright, odd rows mirrored onto the shared VDD rail
for {set row 0} {$row < $rows} {incr row} {
    set flip [expr {$row % 2}]
    set y0 [expr {($row + $flip) * $Hcell}]
    foreach xc $xcol { place bitcell $xc $y0 $flip }
    foreach xt $xties { place tiecol $xt $y0 $flip }
}

# Bring each wordline out to a Metal1 port left of the first tie column
for {set row 0} {$row < $rows} {incr row} {
    if {$row % 2} { set yc [expr {($row + 1) * $Hcell - ($yw0 + $yw1) / 2.0}] } { set yc [expr {$row * $Hcell + ($yw0 + $yw1) / 2.0}] }
    set yl [expr {$yc - $Lax / 2.0}]
    r poly [expr {$xport - 0.15}] $yl [expr {$xtie0 - $ht}] [expr {$yl + $Lax}]
    r poly [expr {$xport - 0.15}] [expr {$yc - 0.15}] [expr {$xport + 0.15}] [expr {$yc + 0.15}]
    c pc $xport $yc $cnt
    r m1 [expr {$xport - 0.15}] [expr {$yc - 0.15}] [expr {$xport + 0.15}] [expr {$yc + 0.15}]
    port_label WL$row m1 [expr {$xport - 0.15}] [expr {$yc - 0.15}] [expr {$xport + 0.15}] [expr {$yc + 0.15}]
}

# Label the bitlines at the bottom edge (row 0 is nearest the column periphery)
for {set col 0} {$col < $cols} {incr col} {
    set xc [lindex $xcol $col]
    foreach {name s} {BL -1 BLB 1} {
        set xl [expr {$xc + $s * (-$xqn)}]
        port_label $name$col m2 [expr {$xl - $via / 2.0}] -0.15 [expr {$xl + $via / 2.0}] 0.0
    }
}

# End the VDD rails on a Metal2 line beside the last tie column
set xvdd0 [expr {$xright + 0.10}]
set xvdd1 [expr {$xvdd0 + 0.36}]
r m2 $xvdd0 0 $xvdd1 $ytop
for {set k 1} {$k < $rows} {incr k 2} {
    set y [expr {$k * $Hcell}]
    r m1 [expr {$xright - 0.10}] [expr {$y - $vddw / 2.0}] $xvdd1 [expr {$y + $vddw / 2.0}]
    c via1 [expr {($xvdd0 + $xvdd1) / 2.0}] $y $via
}
port_label VDD m2 $xvdd0 0 $xvdd1 1.0

# ---- spine and footer -------------------------------------------------------------------------
# x of the footer's drain contacts, which the VSL spine (Metal2) runs over
set Wfinger [g [expr {$Wfoot / $fingers}]]
set xd [expr {$xvdd1 + 0.30 + 0.18}]
# gate A (VSL side), then FM's contacts, then gate B (VSS side)
set xg0 [expr {$xd + $hc + $cnt_gate}]
set xg1 [expr {$xg0 + $Lfoot}]
set xm [expr {$xg1 + $cnt_gate + $hc}]
set xgb0 [expr {$xm + $hc + $cnt_gate}]
set xgb1 [expr {$xgb0 + $Lfoot}]
set xs [expr {$xgb1 + $cnt_gate + $hc}]
set xtap [expr {$xs + $dog + $act_sp + $dog}]
set pitch [expr {$cnt + 0.20}]
set vpitch [expr {$via + 0.25}]

# Join every row's VSL rail to the spine through a Via2
# the lowest point of the spine and the footer: FOOT's contact, below the first finger
set ycf [expr {$ytop / (2.0 * $fingers)}]
set yfirst [expr {min(0.0, $ycf - $Wfinger / 2.0 - 0.40)}]
set spine_top $ytop
r m2 [expr {$xd - 0.18}] $yfirst [expr {$xd + 0.18}] $spine_top
for {set row 0} {$row < $rows} {incr row} {
    if {$row % 2} { set y [expr {($row + 1) * $Hcell - $ync}] } { set y [expr {$row * $Hcell + $ync}] }
    r m3 [expr {$xright - 0.10}] [expr {$y - 0.15}] [expr {$xd + 0.18}] [expr {$y + 0.15}]
    c via2 $xd $y $via
}
port_label VSL m2 [expr {$xd - 0.18}] $yfirst [expr {$xd + 0.18}] [expr {$yfirst + 0.40}]

# Draw the fingers, one per row, clear of its VSL via: VSL | A | FM | B | VSS, then the tap
for {set k 0} {$k < $fingers} {incr k} {
    set yc [expr {(2 * $k + 1) * $ytop / (2.0 * $fingers)}]
    set y0 [expr {$yc - $Wfinger / 2.0}]
    set y1 [expr {$yc + $Wfinger / 2.0}]
    r ndiff [expr {$xd - $dog}] $y0 [expr {$xs + $dog}] $y1
    r psd [expr {$xtap - $dog}] $y0 [expr {$xtap + $dog}] $y1
    set n [expr {int(($Wfinger - 2 * $cnt_act + 0.20) / $pitch)}]
    set yc0 [expr {$yc - ($n - 1) * $pitch / 2.0}]
    for {set i 0} {$i < $n} {incr i} {
        set y [expr {$yc0 + $i * $pitch}]
        c ndc $xd $y $cnt
        c ndc $xm $y $cnt
        c ndc $xs $y $cnt
        c psc $xtap $y $cnt
    }
    r m1 [expr {$xd - 0.14}] [expr {$yc0 - $m1e}] [expr {$xd + 0.14}] [expr {$yc0 + ($n - 1) * $pitch + $m1e}]
    r m1 [expr {$xs - 0.14}] [expr {$yc0 - $m1e}] [expr {$xtap + 0.14}] [expr {$yc0 + ($n - 1) * $pitch + $m1e}]
    set nv [expr {max(1, int(($Wfinger - 0.10) / $vpitch))}]
    set yv0 [expr {$yc - ($nv - 1) * $vpitch / 2.0}]
    for {set i 0} {$i < $nv} {incr i} {
        c via1 $xd [expr {$yv0 + $i * $vpitch}] $via
        c via1 $xtap [expr {$yv0 + $i * $vpitch}] $via
    }
}
# Join FM through every finger, one node as in the schematic (uncontacted, each finger's is apart)
set nf [expr {int(($Wfinger - 2 * $cnt_act + 0.20) / $pitch)}]
set yfm [expr {($nf - 1) * $pitch / 2.0 + $m1e}]
r m1 [expr {$xm - 0.14}] [expr {$ycf - $yfm}] [expr {$xm + 0.14}] [expr {$ytop - $ycf + $yfm}]
# Run the two FOOT gate lines through every finger, bridged and contacted below the first
foreach {xa xb} [list $xg0 $xg1 $xgb0 $xgb1] {
    r poly $xa [expr {$yfirst - 0.05}] $xb [expr {$ytop - $ycf + $Wfinger / 2.0 + $gat_ext}]
}
set xfc [expr {($xg0 + $xg1) / 2.0}]
r poly [expr {$xfc - 0.15}] [expr {$yfirst - 0.15}] [expr {($xgb0 + $xgb1) / 2.0 + 0.15}] [expr {$yfirst + 0.15}]
c pc $xfc $yfirst $cnt
r m1 [expr {$xfc - 0.15}] [expr {$yfirst - 0.15}] [expr {$xfc + 0.15}] [expr {$yfirst + 0.15}]
port_label FOOT m1 [expr {$xfc - 0.15}] [expr {$yfirst - 0.15}] [expr {$xfc + 0.15}] [expr {$yfirst + 0.15}]

# ---- VSS: tie strip and rail along the top, one Metal2 line per tie column ----------------------
set xleft 0.0
set xend [expr {$xtap + 0.18}]
r psd $xleft $yt0 $xend $yt1
for {set x [expr {$xleft + 0.30}]} {$x < $xend - 0.30} {set x [expr {$x + 2.0}]} { c psc $x [expr {($yt0 + $yt1) / 2.0}] $cnt }
r m1 $xleft [expr {$yt0 + 0.02}] $xend [expr {$yt1 - 0.02}]
foreach xt [concat $xties [list $xtap]] {
    set w [expr {$xt == $xtap ? 0.18 : 0.15}]
    r m2 [expr {$xt - $w}] [expr {$xt == $xtap ? $yfirst : $ytop - 0.1}] [expr {$xt + $w}] $yt1
    c via1 $xt [expr {($yt0 + $yt1) / 2.0}] $via
}
port_label VSS m2 [expr {$xtap - 0.18}] $yfirst [expr {$xtap + 0.18}] [expr {$yfirst + 0.40}]

# ---- write ------------------------------------------------------------------------------------
file mkdir [file dirname $out]
select top cell
puts "cell $Wcell x $Hcell um = [format %.3f [expr {$Wcell * $Hcell}]] um2"
puts "core bbox [box values]"
gds write $out
quit -noprompt
