* cell_leak: one bitcell's four sleep-leakage terms and their shares
* Holds Q=1 (BL side), QB=0, WL low, BL and BLB at VDD as precharge holds them in sleep.
* Terms: I_pd off pull-down of the 1 side (MNL), I_ax access of the 0 side (MAR, from BLB),
* I_pl off load of the 0 side (MPR), I_g the rest (gate tunnelling of the on devices).
* Bias off: VSL at 0 V; bias on: VSL at 0.25 to 0.5 V. Each cut k = I(off) / I(on); each share
* is the term's percentage of the total at that VSL; the cell ratio is the total's cut.
Xc BL BLB WL VDD VSL 0 bitcell
VDD VDD 0 {vdd}
VBL BL 0 {vdd}
VBLB BLB 0 {vdd}
VWL WL 0 0
VSL VSL 0 0
.nodeset v(xc.q)={vdd} v(xc.qb)=0
.control
set k = 0
* VSL points in mV
foreach tag 0 250 300 350 400 500
  let vsl_v = $tag / 1000
  alter vsl dc = $&vsl_v
  op

  * terms at this VSL
  let ipd = @n.xc.xmnl.nsg13_lv_nmos[ids]
  let ipl = @n.xc.xmpr.nsg13_lv_pmos[ids]
  let iax = @n.xc.xmar.nsg13_lv_nmos[ids]
  let itot = i(vsl)
  let ig = itot - ipd - iax - abs(ipl)
  let q = v(xc.q) - v(xc.qb)
  let pa_pd = ipd * 1e12
  let pa_ax = iax * 1e12
  let pa_pl = abs(ipl) * 1e12
  let pa_g = ig * 1e12
  let pa_tot = itot * 1e12
  echo "ipd_pa_$tag = $&pa_pd"
  echo "iax_pa_$tag = $&pa_ax"
  echo "ipl_pa_$tag = $&pa_pl"
  echo "ig_pa_$tag = $&pa_g"
  echo "itot_pa_$tag = $&pa_tot"

  * shares of the total, percent
  let sh_pd = 100 * ipd / itot
  let sh_ax = 100 * iax / itot
  let sh_pl = 100 * abs(ipl) / itot
  let sh_g = 100 * ig / itot
  echo "share_pd_pct_$tag = $&sh_pd"
  echo "share_ax_pct_$tag = $&sh_ax"
  echo "share_pl_pct_$tag = $&sh_pl"
  echo "share_g_pct_$tag = $&sh_g"
  if q < 0.2
    echo "cell_lost = 1"
  end

  * bias off is the reference of every cut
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
