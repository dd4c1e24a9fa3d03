* cell_leak: one bitcell's four sleep-leakage terms (design-review R8)
* Holds Q=1 (BL side), QB=0, WL low, BL and BLB at VDD as precharge holds them in sleep.
* Terms: I_pd off pull-down of the 1 side (MNL), I_ax access of the 0 side (MAR, from BLB),
* I_pl off load of the 0 side (MPR), I_g the rest (gate tunnelling of the on devices).
* Bias off: VSL at 0 V; bias on: VSL at 0.3, 0.4 and 0.5 V. Each cut k = I(off) / I(on).
Xc BL BLB WL VDD VSL 0 bitcell
VDD VDD 0 {vdd}
VBL BL 0 {vdd}
VBLB BLB 0 {vdd}
VWL WL 0 0
VSL VSL 0 0
.nodeset v(xc.q)={vdd} v(xc.qb)=0
.control
set k = 0
foreach v 0 0.3 0.4 0.5
  alter vsl dc = $v
  op
  let ipd = @n.xc.xmnl.nsg13_lv_nmos[ids]
  let ipl = @n.xc.xmpr.nsg13_lv_pmos[ids]
  let iax = @n.xc.xmar.nsg13_lv_nmos[ids]
  let itot = i(vsl)
  let ig = itot - ipd - iax - abs(ipl)
  let q = v(xc.q) - v(xc.qb)
  let mv = $v * 1000
  let pa_pd = ipd * 1e12
  let pa_ax = iax * 1e12
  let pa_pl = abs(ipl) * 1e12
  let pa_g = ig * 1e12
  let pa_tot = itot * 1e12
  set tag = $&mv
  echo "ipd_pa_$tag = $&pa_pd"
  echo "iax_pa_$tag = $&pa_ax"
  echo "ipl_pa_$tag = $&pa_pl"
  echo "ig_pa_$tag = $&pa_g"
  echo "itot_pa_$tag = $&pa_tot"
  if q < 0.2
    echo "cell_lost = 1"
  end
  if $k = 0
    let apl = abs(ipl)
    set off_pd = $&ipd
    set off_ax = $&iax
    set off_pl = $&apl
    set off_g = $&ig
    set off_tot = $&itot
  else
    let kpd = $off_pd / ipd
    let kax = $off_ax / iax
    let kpl = $off_pl / abs(ipl)
    let kg = $off_g / ig
    let ratio = $off_tot / itot
    echo "k_pd_$tag = $&kpd"
    echo "k_ax_$tag = $&kax"
    echo "k_pl_$tag = $&kpl"
    echo "k_g_$tag = $&kg"
    echo "cell_ratio_$tag = $&ratio"
  end
  set k = 1
end
.endc
.end
