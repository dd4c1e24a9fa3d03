* kit_cell: a 6T cell of the kit macros' proportions, no bias, for comparison with the biased cell
* Every device at L 0.13 um, NMOS 0.30 um and PMOS 0.15 um wide; Q=1, WL low, bitlines at VDD, the
* pull-downs' sources on VSS. Its sleep current is the supply's.
.subckt kitcell BL BLB WL VDD VSS
XMPL Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMPR QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMNL Q QB VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMNR QB Q VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XMAL BL WL Q VSS sg13_lv_nmos w=0.30u l=0.13u
XMAR BLB WL QB VSS sg13_lv_nmos w=0.30u l=0.13u
.ends kitcell
Xk VDD VDD 0 VDD 0 kitcell
VDD VDD 0 {vdd}
.nodeset v(xk.q)={vdd} v(xk.qb)=0
.control
op
let i_pa = -i(vdd) * 1e12
let held = v(xk.q) - v(xk.qb)
echo "kit_cell_pa = $&i_pa"
echo "kit_cell_held_v = $&held"
.endc
.end
