* ctrl: control block through sleep, wake, reads and writes at the timing limits

.include spice/aon.sp
.include spice/ctrl.sp

* gear: trapezoidal stops with 'timestep too small' on the kit cells' clock edges
.option method=gear reltol=1e-4

VDD VDD 0 {vdd}
.include benches/inc/drivers.inc
* CLK: 50% rising at 10 ns + 20 k ns, 50 ps edges
VCLK clk_pwl 0 PULSE(0 {vdd} 9.975n 50p 50p 9.95n 20n)
* inputs (table above); each step is 0.1 ns long and centred on the time named
* RST_N low through the operating point and the first falling edge (Icarus sees a reset only at an
* event), released before e1; the sequencer leaves deep sleep at the falling edge after e1. DSLP low.
VRST_N rst_n_pwl 0 PWL(0n 0 24.95n 0 25.05n {vdd})
VDSLP dslp_pwl 0 0
VCE ce_pwl 0 PWL(0n {vdd} 190.45n {vdd} 190.55n 0 210.45n 0 210.55n {vdd})
VWE we_pwl 0 PWL(0n 0 10.45n 0 10.55n {vdd} 30.45n {vdd} 30.55n 0 70.45n 0 70.55n {vdd} 90.45n {vdd} 90.55n 0 110.45n 0 110.55n {vdd} 130.45n {vdd} 130.55n 0 190.45n 0 190.55n {vdd})
VSLEEP sleep_pwl 0 PWL(0n {vdd} 48.95n {vdd} 49.05n 0 110.45n 0 110.55n {vdd} 168.95n {vdd} 169.05n 0)
VA0 a0_pwl 0 PWL(0n 0 28.95n 0 29.05n {vdd} 68.95n {vdd} 69.05n 0 88.95n 0 89.05n {vdd} 108.95n {vdd} 109.05n 0 148.95n 0 149.05n {vdd} 168.95n {vdd} 169.05n 0 188.95n 0 189.05n {vdd} 228.95n {vdd} 229.05n 0)
VA1 a1_pwl 0 PWL(0n 0 28.95n 0 29.05n {vdd} 48.95n {vdd} 49.05n 0 68.95n 0 69.05n {vdd} 108.95n {vdd} 109.05n 0 128.95n 0 129.05n {vdd} 148.95n {vdd} 149.05n 0 168.95n 0 169.05n {vdd} 188.95n {vdd} 189.05n 0 208.95n 0 209.05n {vdd} 228.95n {vdd} 229.05n 0)
VA2 a2_pwl 0 PWL(0n 0 28.95n 0 29.05n {vdd} 68.95n {vdd} 69.05n 0 108.95n 0 109.05n {vdd} 148.95n {vdd} 149.05n 0 168.95n 0 169.05n {vdd} 188.95n {vdd} 189.05n 0 208.95n 0 209.05n {vdd} 228.95n {vdd} 229.05n 0)
VA3 a3_pwl 0 PWL(0n 0 28.95n 0 29.05n {vdd} 48.95n {vdd} 49.05n 0 68.95n 0 69.05n {vdd} 88.95n {vdd} 89.05n 0 108.95n 0 109.05n {vdd} 128.95n {vdd} 129.05n 0 148.95n 0 149.05n {vdd} 188.95n {vdd} 189.05n 0 228.95n 0 229.05n {vdd})
VD0 d0_pwl 0 PWL(0n 0 10.45n 0 10.55n {vdd} 50.45n {vdd} 50.55n 0 90.45n 0 90.55n {vdd} 130.45n {vdd} 130.55n 0 170.45n 0 170.55n {vdd} 210.45n {vdd} 210.55n 0)
VD1 d1_pwl 0 PWL(0n 0 10.45n 0 10.55n {vdd} 30.45n {vdd} 30.55n 0 50.45n 0 50.55n {vdd} 70.45n {vdd} 70.55n 0 90.45n 0 90.55n {vdd} 130.45n {vdd} 130.55n 0 170.45n 0 170.55n {vdd} 190.45n {vdd} 190.55n 0 210.45n 0 210.55n {vdd})
VD2 d2_pwl 0 PWL(0n 0 10.45n 0 10.55n {vdd} 50.45n {vdd} 50.55n 0 70.45n 0 70.55n {vdd} 90.45n {vdd} 90.55n 0 110.45n 0 110.55n {vdd} 130.45n {vdd} 130.55n 0 150.45n 0 150.55n {vdd} 170.45n {vdd} 170.55n 0 210.45n 0 210.55n {vdd})
VD3 d3_pwl 0 PWL(0n 0 10.45n 0 10.55n {vdd} 30.45n {vdd} 30.55n 0 50.45n 0 50.55n {vdd} 70.45n {vdd} 70.55n 0 90.45n 0 90.55n {vdd} 130.45n {vdd} 130.55n 0 150.45n 0 150.55n {vdd} 170.45n {vdd} 170.55n 0 210.45n 0 210.55n {vdd})
VD4 d4_pwl 0 PWL(0n 0 10.45n 0 10.55n {vdd} 30.45n {vdd} 30.55n 0 50.45n 0 50.55n {vdd} 90.45n {vdd} 90.55n 0 130.45n 0 130.55n {vdd} 170.45n {vdd} 170.55n 0 210.45n 0 210.55n {vdd})
VD5 d5_pwl 0 PWL(0n 0 10.45n 0 10.55n {vdd} 50.45n {vdd} 50.55n 0 70.45n 0 70.55n {vdd} 90.45n {vdd} 90.55n 0 130.45n 0 130.55n {vdd} 170.45n {vdd} 170.55n 0 210.45n 0 210.55n {vdd})
VD6 d6_pwl 0 PWL(0n 0 10.45n 0 10.55n {vdd} 30.45n {vdd} 30.55n 0 50.45n 0 50.55n {vdd} 70.45n {vdd} 70.55n 0 90.45n 0 90.55n {vdd} 110.45n {vdd} 110.55n 0 130.45n 0 130.55n {vdd} 150.45n {vdd} 150.55n 0 170.45n 0 170.55n {vdd} 190.45n {vdd} 190.55n 0 210.45n 0 210.55n {vdd})
VD7 d7_pwl 0 PWL(0n 0 10.45n 0 10.55n {vdd} 50.45n {vdd} 50.55n 0 90.45n 0 90.55n {vdd} 110.45n {vdd} 110.55n 0 130.45n 0 130.55n {vdd} 150.45n {vdd} 150.55n 0 170.45n 0 170.55n {vdd} 190.45n {vdd} 190.55n 0 210.45n 0 210.55n {vdd})
VD8 d8_pwl 0 PWL(0n 0 10.45n 0 10.55n {vdd} 50.45n {vdd} 50.55n 0 90.45n 0 90.55n {vdd} 130.45n {vdd} 130.55n 0 170.45n 0 170.55n {vdd} 190.45n {vdd} 190.55n 0 210.45n 0 210.55n {vdd})
VD9 d9_pwl 0 PWL(0n 0 10.45n 0 10.55n {vdd} 30.45n {vdd} 30.55n 0 50.45n 0 50.55n {vdd} 90.45n {vdd} 90.55n 0 110.45n 0 110.55n {vdd} 130.45n {vdd} 130.55n 0 170.45n 0 170.55n {vdd} 190.45n {vdd} 190.55n 0 210.45n 0 210.55n {vdd})
VD10 d10_pwl 0 PWL(0n 0 10.45n 0 10.55n {vdd} 50.45n {vdd} 50.55n 0 90.45n 0 90.55n {vdd} 130.45n {vdd} 130.55n 0 150.45n 0 150.55n {vdd} 170.45n {vdd} 170.55n 0 210.45n 0 210.55n {vdd})
VD11 d11_pwl 0 PWL(0n 0 10.45n 0 10.55n {vdd} 30.45n {vdd} 30.55n 0 50.45n 0 50.55n {vdd} 70.45n {vdd} 70.55n 0 90.45n 0 90.55n {vdd} 130.45n {vdd} 130.55n 0 150.45n 0 150.55n {vdd} 170.45n {vdd} 170.55n 0 210.45n 0 210.55n {vdd})
VD12 d12_pwl 0 PWL(0n 0 10.45n 0 10.55n {vdd} 30.45n {vdd} 30.55n 0 50.45n 0 50.55n {vdd} 90.45n {vdd} 90.55n 0 130.45n 0 130.55n {vdd} 170.45n {vdd} 170.55n 0 210.45n 0 210.55n {vdd})
VD13 d13_pwl 0 PWL(0n 0 10.45n 0 10.55n {vdd} 50.45n {vdd} 50.55n 0 90.45n 0 90.55n {vdd} 110.45n {vdd} 110.55n 0 130.45n 0 130.55n {vdd} 170.45n {vdd} 170.55n 0 210.45n 0 210.55n {vdd})
VD14 d14_pwl 0 PWL(0n 0 10.45n 0 10.55n {vdd} 30.45n {vdd} 30.55n 0 50.45n 0 50.55n {vdd} 70.45n {vdd} 70.55n 0 90.45n 0 90.55n {vdd} 110.45n {vdd} 110.55n 0 130.45n 0 130.55n {vdd} 150.45n {vdd} 150.55n 0 170.45n 0 170.55n {vdd} 190.45n {vdd} 190.55n 0 210.45n 0 210.55n {vdd})
VD15 d15_pwl 0 PWL(0n 0 10.45n 0 10.55n {vdd} 50.45n {vdd} 50.55n 0 90.45n 0 90.55n {vdd} 110.45n {vdd} 110.55n 0 130.45n 0 130.55n {vdd} 150.45n {vdd} 150.55n 0 170.45n 0 170.55n {vdd} 210.45n {vdd} 210.55n 0)

* the always-on control and the control, both on VDD here (no header)
XAON CLK SLEEP DSLP RST_N slp_q dslp_q foot pre_en hdrw_n hdrs_n clamp clamp_q READY VDD 0 aon
XDUT CLK CE WE SLEEP DSLP slp_q dslp_q pre_en A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ wlen pre_n wen blsel_n sae VDD 0 ctrl

* loads: a into 4 predecoder gates each with wire; d into one column each; wlen into 16 NAND3
* inputs; pre_n into 16 columns x 3 PMOS gates; wen into 16 write drivers; blsel_n into 32
* isolation PMOS; sae into 16 latch tails; foot the footer NMOS (~40 um x 0.13 um); READY a pin;
* hdrw_n and hdrs_n the header's gates; clamp and clamp_q 16 clamp gates each
CA0 aq0 0 10f
CA1 aq1 0 10f
CA2 aq2 0 10f
CA3 aq3 0 10f
CD0 dq0 0 3f
CD1 dq1 0 3f
CD2 dq2 0 3f
CD3 dq3 0 3f
CD4 dq4 0 3f
CD5 dq5 0 3f
CD6 dq6 0 3f
CD7 dq7 0 3f
CD8 dq8 0 3f
CD9 dq9 0 3f
CD10 dq10 0 3f
CD11 dq11 0 3f
CD12 dq12 0 3f
CD13 dq13 0 3f
CD14 dq14 0 3f
CD15 dq15 0 3f
CWL wlen 0 20f
CPR pre_n 0 60f
CWE wen 0 30f
CBS blsel_n 0 40f
CSA sae 0 40f
CFT foot 0 80f
CRY READY 0 10f
CHW hdrw_n 0 8f
CHD hdrs_n 0 70f
CCL clamp 0 15f
CCQ clamp_q 0 10f

.control
save clk wlen pre_n wen blsel_n sae foot ready aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ xdut.pg xdut.acc_q vdd vdd#branch
tran 50p 250n

let vd = v(vdd)[0]
let vh = 0.5*vd
let vlo = 0.1*vd
let vhi = 0.9*vd
* the table above: SLEEP, acc, WE, A, D at each edge
compose e_s   values 1 1 0 0 0 0 1 1 0 0 0 0
compose e_acc values 0 0 0 1 1 1 0 0 0 1 0 1
compose e_we  values 0 1 0 0 1 0 1 0 0 0 1 1
compose e_a   values 0 15 5 10 3 12 6 9 14 1 7 8
compose e_d   values 0 65535 42405 23130 4660 60875 3855 61680 15420 50115 32769 32766

* measures go to /dev/null: only the figures below are printed with '='
let err = 0
let t_wlen = 0
let t_wen = 0
let t_sae = 0
let t_pre = 0
let t_a = 0
let t_wlpre = 1
let m_awl = 1
let t_iso = 1
let k = 0
while k < 12
  let tk = 10n + 20n*k
  let acc = e_acc[k]
  let wr = acc*e_we[k]
  let rd = acc*(1 - e_we[k])
  let aw = 1 - e_s[k]
  let ek = 0
  let t0 = tk + 0.01n
  let t1 = tk + 19.9n
  let tm = tk + 5n
  let tl = tk + 11n
  let tq = tk + 15n
  * pulses over the whole cycle: present on the accepted kind of access, absent otherwise
  meas tran x_wl max v(wlen) from=$&t0 to=$&t1 > /dev/null
  let ek = ek + acc*(x_wl lt vhi) + (1-acc)*(x_wl gt vlo)
  meas tran x_we max v(wen) from=$&t0 to=$&t1 > /dev/null
  let ek = ek + wr*(x_we lt vhi) + (1-wr)*(x_we gt vlo)
  meas tran x_sa max v(sae) from=$&t0 to=$&t1 > /dev/null
  let ek = ek + rd*(x_sa lt vhi) + (1-rd)*(x_sa gt vlo)
  meas tran x_pr max v(pre_n) from=$&t0 to=$&t1 > /dev/null
  let ek = ek + acc*(x_pr lt vhi) + (1-acc)*(x_pr gt vlo)
  meas tran x_bs min v(blsel_n) from=$&t0 to=$&t1 > /dev/null
  let ek = ek + rd*(x_bs gt vlo) + (1-rd)*(x_bs lt vhi)
  * mid high phase (after sae): blsel_n closed again
  meas tran y_bs find v(blsel_n) at=$&tm > /dev/null
  let ek = ek + (y_bs lt vhi)
  * mid low phase, after the sequencer's falling edge: READY and foot = !SLEEP at this edge
  meas tran y_ry find v(ready) at=$&tq > /dev/null
  let ek = ek + aw*(y_ry lt vhi) + (1-aw)*(y_ry gt vlo)
  meas tran y_ft find v(foot) at=$&tq > /dev/null
  let ek = ek + aw*(y_ft lt vhi) + (1-aw)*(y_ft gt vlo)
  * 1 ns after CLK falls: wlen, wen, sae off; mid low phase: precharge on, isolation closed
  meas tran z_wl find v(wlen) at=$&tl > /dev/null
  meas tran z_we find v(wen) at=$&tl > /dev/null
  meas tran z_sa find v(sae) at=$&tl > /dev/null
  meas tran z_pr find v(pre_n) at=$&tq > /dev/null
  meas tran z_bs find v(blsel_n) at=$&tq > /dev/null
  let ek = ek + (z_wl gt vlo) + (z_we gt vlo) + (z_sa gt vlo) + (z_pr gt vlo) + (z_bs lt vhi)
  * registered address and data at mid high phase
  let ea = 0
  let j = 0
  while j < 4
    let b = floor(e_a[k]/2^j) - 2*floor(e_a[k]/2^(j+1))
    meas tran y_q find v(aq$&j) at=$&tm > /dev/null
    let ea = ea + b*(y_q lt vhi) + (1-b)*(y_q gt vlo)
    let j = j + 1
  end
  let j = 0
  while j < 16
    let b = floor(e_d[k]/2^j) - 2*floor(e_d[k]/2^(j+1))
    meas tran y_q find v(dq$&j) at=$&tm > /dev/null
    let ea = ea + b*(y_q lt vhi) + (1-b)*(y_q gt vlo)
    let j = j + 1
  end
  let ek = ek + ea
  echo "edge e$&k acc $&acc errors $&ek (a/d $&ea): wlen $&x_wl wen $&x_we sae $&x_sa pre_n $&x_pr blsel_n $&x_bs ready $&y_ry foot $&y_ft"
  let err = err + ek
  * timing of accepted accesses
  if acc > 0
    let td0 = tk - 0.1n
    let td1 = tk + 9.9n
    meas tran c_wl when v(wlen)=$&vh rise=1 td=$&td0 > /dev/null
    meas tran c_pr when v(pre_n)=$&vh rise=1 td=$&td0 > /dev/null
    meas tran f_wl when v(wlen)=$&vh fall=1 td=$&td1 > /dev/null
    meas tran f_pr when v(pre_n)=$&vh fall=1 td=$&td1 > /dev/null
    if c_wl - tk > t_wlen
      let t_wlen = c_wl - tk
    end
    if c_pr - tk > t_pre
      let t_pre = c_pr - tk
    end
    if f_pr - f_wl < t_wlpre
      let t_wlpre = f_pr - f_wl
    end
    * order: precharge off before the wordline enable, on only after it
    let err = err + (c_pr ge c_wl) + (f_pr le f_wl)
    if wr > 0
      meas tran c_we when v(wen)=$&vh rise=1 td=$&td0 > /dev/null
      if c_we - tk > t_wen
        let t_wen = c_we - tk
      end
    end
    if rd > 0
      meas tran c_sa when v(sae)=$&vh rise=1 td=$&td0 > /dev/null
      meas tran c_bs when v(blsel_n)=$&vh rise=1 td=$&td0 > /dev/null
      if c_sa - tk > t_sae
        let t_sae = c_sa - tk
      end
      if c_sa - c_bs < t_iso
        let t_iso = c_sa - c_bs
      end
    end
    * a bits that change at this edge: the last one to settle, against wlen
    let ta = 0
    let j = 0
    while j < 4
      let b = floor(e_a[k]/2^j) - 2*floor(e_a[k]/2^(j+1))
      let bp = floor(e_a[k-1]/2^j) - 2*floor(e_a[k-1]/2^(j+1))
      if b ne bp
        meas tran c_a when v(aq$&j)=$&vh cross=1 td=$&td0 > /dev/null
        if c_a - tk > ta
          let ta = c_a - tk
        end
      end
      let j = j + 1
    end
    if ta > t_a
      let t_a = ta
    end
    if c_wl - tk - ta < m_awl
      let m_awl = c_wl - tk - ta
    end
  end
  let k = k + 1
end

* wake: the falling edge after e2 and e8 to foot at 90% of VDD
let v9 = 0.9*vd
meas tran c_f1 when v(foot)=$&v9 rise=1 td=59.9n > /dev/null
meas tran c_f2 when v(foot)=$&v9 rise=1 td=179.9n > /dev/null
let t_foot = c_f1 - 60n
if c_f2 - 180n > t_foot
  let t_foot = c_f2 - 180n
end
* sleep entry: wlen of the read at e5 falls at 120 ns; foot falls after e6's falling edge (140 ns)
meas tran f_wl5 when v(wlen)=$&vh fall=1 td=119n > /dev/null
meas tran f_ft when v(foot)=$&vh fall=1 td=100n > /dev/null
let t_wlft = f_ft - f_wl5
let err = err + (t_wlft le 0)
* glitch margin where acc_q falls (e6: SLEEP, e10: CE low), against pg rising
meas tran g_s when v(xdut.acc_q)=$&vh fall=1 td=129.9n > /dev/null
meas tran g_p6 when v(xdut.pg)=$&vh rise=1 td=129.9n > /dev/null
meas tran g_c when v(xdut.acc_q)=$&vh fall=1 td=209.9n > /dev/null
meas tran g_p10 when v(xdut.pg)=$&vh rise=1 td=209.9n > /dev/null
let m_glitch = g_p6 - g_s
if g_p10 - g_c < m_glitch
  let m_glitch = g_p10 - g_c
end
* quiet supply current asleep (e7 at 150 ns): clock high 158-159.5 ns, clock low 168-168.9 ns
meas tran i_h avg i(vdd) from=158n to=159.5n > /dev/null
meas tran i_l avg i(vdd) from=168n to=168.9n > /dev/null
let i_st = abs(i_h)
if abs(i_l) > i_st
  let i_st = abs(i_l)
end

let t_wlen_ns = 1e9*t_wlen
let t_wen_ns = 1e9*t_wen
let t_sae_ns = 1e9*t_sae
let t_pre_off_ns = 1e9*t_pre
let t_wl_pre_ns = 1e9*t_wlpre
let t_a_ns = 1e9*t_a
let m_a_wlen_ns = 1e9*m_awl
let t_foot_ns = 1e9*t_foot
let t_wl_foot_ns = 1e9*t_wlft
let m_pre_glitch_ns = 1e9*m_glitch
let t_iso_sae_ns = 1e9*t_iso
let i_static_na = 1e9*i_st
echo "t_wlen_ns = $&t_wlen_ns"
echo "t_wen_ns = $&t_wen_ns"
echo "t_sae_ns = $&t_sae_ns"
echo "t_pre_off_ns = $&t_pre_off_ns"
echo "t_wl_pre_ns = $&t_wl_pre_ns"
echo "t_a_ns = $&t_a_ns"
echo "m_a_wlen_ns = $&m_a_wlen_ns"
echo "t_foot_ns = $&t_foot_ns"
echo "t_wl_foot_ns = $&t_wl_foot_ns"
echo "m_pre_glitch_ns = $&m_pre_glitch_ns"
echo "t_iso_sae_ns = $&t_iso_sae_ns"
echo "i_static_na = $&i_static_na"
echo "ctrl_errors = $&err"
.endc
.end
