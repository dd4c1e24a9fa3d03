* model: one sleeping cell's leakage terms against VSL
* Q=1 (BL side), QB=0, WL low, BL and BLB at VDD as the precharge holds them in sleep; VSL from a
* source. Terms by device name: I_pd off pull-down MNL, I_ax 0-side access MAR (from BLB), I_pl
* 0-side off load MPR; the cell's current is the VSL source's, and I_g is the rest.
Xc BL BLB WL VDD VSL 0 bitcell
VDD VDD 0 {vdd}
VBL BL 0 {vdd}
VBLB BLB 0 {vdd}
VWL WL 0 0
VSL VSL 0 0
.nodeset v(xc.q)={vdd} v(xc.qb)=0
* An operating point at each VSL, not a DC sweep: a sweep point that starts from its neighbour
* stops within reltol of QB, and the on pull-down turns that into picoamperes on VSL at ss_cold.
.option reltol=1e-4
.control
* VSL points in mV
foreach tag 0 110 220 330 440 550 660 770 880 990
  let vsl_v = $tag / 1000
  alter vsl dc = $&vsl_v
  op
  let ipd = @n.xc.xmnl.nsg13_lv_nmos[ids]
  let iax = @n.xc.xmar.nsg13_lv_nmos[ids]
  let ipl = abs(@n.xc.xmpr.nsg13_lv_pmos[ids])
  let itot = i(vsl)
  let held = v(xc.q) - v(xc.qb)
  echo "vsl_$tag = $&vsl_v"
  echo "ipd_$tag = $&ipd"
  echo "iax_$tag = $&iax"
  echo "ipl_$tag = $&ipl"
  echo "itot_$tag = $&itot"
  echo "held_$tag = $&held"
end
.endc
