* senseamp: reads at a 100 mV split, write isolation and offset by bisection

.param split=0.1
* signed split of cycle 0: reads 0 in the main run; the offset search moves it
.param d0=-0.1
.param rbl=1k cbl=50f cq=12f

Xsa BL BLB BLSEL_N SAE Q CLAMPQ VDD VDD 0 senseamp
* output clamp off, as awake
VCLQ CLAMPQ 0 0
Vsup VDD 0 {vdd}

* bitline sources: BL falls in cycles 0 (by -d0), 2 (write, to 0.1 V) and 4; BLB in 0 (by d0),
* 1, 3 and 5 (write). The ramp runs on to +2.3 ns at the same slope; the split at SAE 50% is
* then the nominal one less the 1 kohm x 50 fF lag.
VBLS BLS 0 PWL(0 {vdd} 1n {vdd} 2.3n {vdd-1.3*max(0,-d0)} 10.5n {vdd-1.3*max(0,-d0)} 11n {vdd}
+ 41n {vdd} 41.3n 0.1 50.5n 0.1 51n {vdd}
+ 81n {vdd} 82.3n {vdd-1.3*split} 90.5n {vdd-1.3*split} 91n {vdd})
VBLBS BLBS 0 PWL(0 {vdd} 1n {vdd} 2.3n {vdd-1.3*max(0,d0)} 10.5n {vdd-1.3*max(0,d0)} 11n {vdd}
+ 21n {vdd} 22.3n {vdd-1.3*split} 30.5n {vdd-1.3*split} 31n {vdd}
+ 61n {vdd} 62.3n {vdd-1.3*split} 70.5n {vdd-1.3*split} 71n {vdd}
+ 101n {vdd} 101.3n 0.1 110.5n 0.1 111n {vdd})
RBL BLS BL {rbl}
RBLB BLBS BLB {rbl}
CBL BL 0 {cbl}
CBLB BLB 0 {cbl}

* SAE on reads only (cycles 0, 1, 3, 4); BLSEL_N low from precharge-off to SAE
VSAE SAE 0 PWL(0 0 2n 0 2.1n {vdd} 10n {vdd} 10.1n 0
+ 22n 0 22.1n {vdd} 30n {vdd} 30.1n 0
+ 62n 0 62.1n {vdd} 70n {vdd} 70.1n 0
+ 82n 0 82.1n {vdd} 90n {vdd} 90.1n 0)
VSEL BLSEL_N 0 PWL(0 {vdd} 0.9n {vdd} 1n 0 2n 0 2.1n {vdd}
+ 20.9n {vdd} 21n 0 22n 0 22.1n {vdd}
+ 60.9n {vdd} 61n 0 62n 0 62.1n {vdd}
+ 80.9n {vdd} 81n 0 82n 0 82.1n {vdd})

* Q: 10 fF of load and 2 fF of wire
CQ Q 0 {cq}

* start from Q = 0: the keeper is bistable and an operating point may land either way
* (a .nodeset did not hold under mismatch); .ic holds only the operating point, not the run
.ic v(q)=0 v(xsa.qb)={vdd}

.control
save v(vdd) v(bl) v(blb) v(sae) v(q) v(xsa.sl) v(xsa.slb) i(vsup)
tran 10p 120n
let vh = v(vdd)[0]/2
let vd = v(vdd)[0]
let err = 0

* read 1, cycle 1: SAE rise 2 to Q rising; preset to -1 so that a failed meas shows
let t_q1 = -1
meas tran t_q1 trig v(sae) val=$&vh rise=2 targ v(q) val=$&vh td=21n rise=1
let t_q0 = -1
meas tran t_q0 trig v(sae) val=$&vh rise=4 targ v(q) val=$&vh td=81n fall=1
if t_q1 le 0
  let err = err + 1
end
if t_q0 le 0
  let err = err + 1
end

* split at SAE 50% on the bitlines and on the latch nodes
meas tran ts1 when v(sae)=$&vh rise=2
meas tran ts0 when v(sae)=$&vh rise=4
meas tran b1 find v(bl) at=$&ts1
meas tran bb1 find v(blb) at=$&ts1
meas tran b0 find v(bl) at=$&ts0
meas tran bb0 find v(blb) at=$&ts0
meas tran s1 find v(xsa.sl) at=$&ts1
meas tran sb1 find v(xsa.slb) at=$&ts1
meas tran s0 find v(xsa.sl) at=$&ts0
meas tran sb0 find v(xsa.slb) at=$&ts0

* Q after each cycle, through each write, and in the reads that leave it
meas tran q19 find v(q) at=19n
meas tran q39 find v(q) at=39n
meas tran q99 find v(q) at=99n
meas tran qmin_w0 min v(q) from=40n to=60n
meas tran qmax_w1 max v(q) from=100n to=120n
meas tran qmax_r0 max v(q) from=0 to=20n
meas tran qmin_r1 min v(q) from=60n to=80n
if q19 gt vh
  let err = err + 1
end
if q39 lt vh
  let err = err + 1
end
if q99 gt vh
  let err = err + 1
end
if qmin_w0 lt vh
  let err = err + 1
end
if qmax_w1 gt vh
  let err = err + 1
end
if qmax_r0 gt vh
  let err = err + 1
end
if qmin_r1 lt vh
  let err = err + 1
end
let q_glitch_mv = 1000 * max(qmax_r0, vd - qmin_r1)
* latch nodes through the writes: how much of the 0.1 V bitline leaks past the isolation
meas tran slmin_w0 min v(xsa.sl) from=40n to=60n
meas tran slbmin_w1 min v(xsa.slb) from=100n to=120n

* supply current: holding (the operating point at t = 0, SAE low, BLSEL_N high) and latched
* (SAE high, mean over 8-9.9 ns). Between them the floating tail recharges by leakage for tens
* of ns; that decaying nA is not a static path, so windows after SAE falls are not used.
meas tran i_lat avg i(vsup) from=8n to=9.9n
let i_hold = i(vsup)[0]

let t_sae_q1_ns = t_q1 * 1e9
let t_sae_q0_ns = t_q0 * 1e9
let t_sae_q_ns = max(t_sae_q1_ns, t_sae_q0_ns)
let split_mv = 1000 * min(b1 - bb1, bb0 - b0)
let sl_split_mv = 1000 * min(s1 - sb1, sb0 - s0)
let write_droop_mv = 1000 * (vd - min(slmin_w0, slbmin_w1))
let i_hold_na = abs(i_hold) * 1e9
let i_lat_na = abs(i_lat) * 1e9
echo "t_sae_q1_ns = $&t_sae_q1_ns"
echo "t_sae_q0_ns = $&t_sae_q0_ns"
echo "t_sae_q_ns = $&t_sae_q_ns"
echo "split_mv = $&split_mv"
echo "sl_split_mv = $&sl_split_mv"
echo "q_glitch_mv = $&q_glitch_mv"
echo "write_droop_mv = $&write_droop_mv"
echo "i_hold_na = $&i_hold_na"
echo "i_lat_na = $&i_lat_na"

* offset: bisection on the signed split of cycle 0 (d0 > 0 reads 1). Each tran makes a new
* plot, so the search's own vectors live in the const plot, seen from every plot.
set e0 = $&err
set h0 = $&vh
setplot const
let errc = $e0
let vhc = $h0
let lo = -0.04
let hi = 0.04
alterparam d0 = $&lo
reset
tran 2p 3.5n
let om = v(xsa.sl)[length(v(xsa.sl)) - 1] - v(xsa.slb)[length(v(xsa.slb)) - 1]
if om ge 0
  setplot const
  let errc = errc + 1
end
alterparam d0 = $&hi
reset
tran 2p 3.5n
let om = v(xsa.sl)[length(v(xsa.sl)) - 1] - v(xsa.slb)[length(v(xsa.slb)) - 1]
if om le 0
  setplot const
  let errc = errc + 1
end
setplot const
let k = 0
while k lt 9
  setplot const
  let mid = (lo + hi) / 2
  alterparam d0 = $&mid
  reset
  tran 2p 3.5n
  let om = v(xsa.sl)[length(v(xsa.sl)) - 1] - v(xsa.slb)[length(v(xsa.slb)) - 1]
  if om gt 0
    setplot const
    let hi = mid
  else
    setplot const
    let lo = mid
  end
  let k = k + 1
end
* the difference actually on the bitlines at SAE 50%, at the decision point
let mid = (lo + hi) / 2
alterparam d0 = $&mid
reset
tran 2p 3.5n
meas tran tso when v(sae)=$&vhc rise=1
meas tran bo find v(bl) at=$&tso
meas tran bbo find v(blb) at=$&tso
let offset_mv = 1000 * (bo - bbo)
echo "offset_mv = $&offset_mv"
echo "sa_errors = $&errc"
.endc
.end
