# Rhivel bitcell

# Geometry from the sizes, rules and procs of the script that sources this file; the cell is
# drawn as $bitcell_cell
# x from the cell centre, y from the bitline contact row; the cell is mirrored about both ends.
set hc [expr {$cnt / 2.0}]
set dog [expr {$hc + $cnt_act}]
set cg_p [expr {$Wpl < 2 * $dog ? $dog + $gat_act - $hc : $cnt_gate}]
set cg_n [expr {max($cnt_gate, $Wax / 2.0 + $gat_act - $hc)}]
set gi [expr {$hc + max($cg_p, $cnt_gate)}]
set xqn [expr {-($gi + $Lpd + $cg_n + $hc)}]
set xqp [expr {-($gi + $Lpl + $cg_p + $hc)}]
set Wcell [g [expr {2 * (max(-$xqp, -$xqn) + $dog) + $act_sp}]]
set hw [expr {$Wcell / 2.0}]

set yw0 [expr {$Wax < 2 * $dog ? $dog + $gat_act : $hc + $cnt_gate}]
set yw1 [expr {$yw0 + $Lax}]
set yn0 [expr {$yw1 + $gat_sp + $gat_ext}]
set yn1 [expr {$yn0 + $Wpd}]
set ync [expr {($yn0 + $yn1) / 2.0}]
set ya [expr {$yn1 + $pc_act}]
set yb [expr {$ya + $cnt + $m1_sp}]
set yp0 [expr {max($yb + $cnt + $pc_act, $yn1 + $nw_ndiff + $nw_pdiff)}]
set yp1 [expr {$yp0 + $Wpl}]
set pdog [expr {$Wpl < 2 * $dog}]
set ypc [expr {$pdog ? $yp0 + $dog : ($yp0 + $yp1) / 2.0}]
set vddw 0.26
set Hcell [g [expr {max($ypc + $hc + $m1_sp + $vddw / 2.0, $yp1 + $gat_ext + $gat_sp / 2.0)}]]
set nw0 [expr {$yn1 + $nw_ndiff}]
set p1x [expr {-$gi - $Lpl / 2.0}]
set m1e [expr {$hc + $m1_end}]

drc off
load $bitcell_cell
# Draw the wordline poly and the access legs
r poly -$hw $yw0 $hw $yw1
foreach s {-1 1} {
    set xl [expr {$s * $xqn}]
    r ndiff [expr {$xl - $Wax / 2.0}] 0 [expr {$xl + $Wax / 2.0}] $yn0
    r ndiff [expr {$xl - $dog}] -$dog [expr {$xl + $dog}] $dog
    c ndc $xl 0 $cnt
    r m1 [expr {$xl - 0.15}] -0.16 [expr {$xl + 0.15}] 0.16
    c via1 $xl 0 $via
    r m2 [expr {$xl - $via / 2.0}] -0.15 [expr {$xl + $via / 2.0}] $Hcell
}
# Draw the pull-down strip: Q, MNL, VSL, MNR, QB
r ndiff [expr {$xqn - $dog}] $yn0 [expr {-$xqn + $dog}] $yn1
foreach x [list $xqn 0 [expr {-$xqn}]] { c ndc $x $ync $cnt }
# Draw the gates: P1 = QB (MNL, MPL), P2 = Q (MNR, MPR)
r poly [expr {-$gi - $Lpd}] [expr {$yn0 - $gat_ext}] -$gi [expr {$yb - $cnt_act}]
r poly [expr {-$gi - $Lpl}] [expr {$yb - $cnt_act}] -$gi [expr {$yp1 + $gat_ext}]
r poly $gi [expr {$yn0 - $gat_ext}] [expr {$gi + $Lpd}] [expr {$ya - $cnt_act}]
r poly $gi [expr {$ya - $cnt_act}] [expr {$gi + $Lpl}] [expr {$yp1 + $gat_ext}]
c pc $p1x [expr {$yb + $hc}] $cnt
c pc [expr {-$p1x}] [expr {$ya + $hc}] $cnt
# Draw the load strip in the well: Q, MPL, VDD, MPR, QB
r nwell -$hw $nw0 $hw $Hcell
r pdiff [expr {$xqp - $dog}] $yp0 [expr {-$xqp + $dog}] $yp1
foreach x [list $xqp 0 [expr {-$xqp}]] {
    if {$pdog} { r pdiff [expr {$x - $dog}] $yp0 [expr {$x + $dog}] [expr {$yp0 + 2 * $dog}] }
    c pdc $x $ypc $cnt
}
# Strap Q from both drains to P2's contact (track A), and QB to P1's (track B)
r m1 [expr {$xqp - $m1e}] [expr {$ync - $hc}] [expr {$xqn + $m1e}] [expr {$ync + $hc}]
r m1 [expr {$xqp - $m1e}] [expr {$ync - $hc}] [expr {$xqp + $m1e}] [expr {$ypc + $hc}]
r m1 [expr {$xqp - $m1e}] $ya [expr {-$p1x + $m1e}] [expr {$ya + $cnt}]
r m1 [expr {-$xqn - $m1e}] [expr {$ync - $hc}] [expr {-$xqp + $m1e}] [expr {$ync + $hc}]
r m1 [expr {-$xqp - $m1e}] [expr {$ync - $hc}] [expr {-$xqp + $m1e}] [expr {$ypc + $hc}]
r m1 [expr {$p1x - $m1e}] $yb [expr {-$xqp + $m1e}] [expr {$yb + $cnt}]
# Stack VSL up to the row's Metal3 rail
r m1 -0.18 [expr {$ync - 0.13}] 0.18 [expr {$ync + 0.13}]
c via1 0 $ync $via
r m2 -0.19 [expr {$ync - 0.19}] 0.19 [expr {$ync + 0.19}]
c via2 0 $ync $via
r m3 -$hw [expr {$ync - 0.15}] $hw [expr {$ync + 0.15}]
# Join VDD to the Metal1 rail shared with the mirrored row
r m1 -0.13 [expr {$ypc - $hc}] 0.13 $Hcell
r m1 -$hw [expr {$Hcell - $vddw / 2.0}] $hw [expr {$Hcell + $vddw / 2.0}]
