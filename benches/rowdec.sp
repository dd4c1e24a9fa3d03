* rowdec: WLEN to the far wordline, the address race, wordline off and a decode sweep

.param rseg=0.16 cseg=0.4f cgate=0.9f cvert=24f lag=0.3n

VDD VDD 0 {vdd}
VREF vref 0 {vdd}

* ---- inputs: race part (PWL) in series with the decode sweep (PULSE, from 100 ns)
VA0 a0s a0p PWL(0 {vdd} 12n {vdd} 12.06n 0 22n 0 22.06n {vdd} 32n {vdd} 32.06n 0 42n 0 42.06n {vdd}
+ 52n {vdd} 52.06n 0 {62n+lag} 0 {62.06n+lag} {vdd} 72n {vdd} 72.06n 0 {82n+lag} 0 {82.06n+lag} {vdd} 95n {vdd} 95.06n 0)
VA0P a0p 0 PULSE(0 {vdd} 105n 60p 60p 4.94n 10n)
VA1 a1s a1p PWL(0 {vdd} 32n {vdd} 32.06n 0 42n 0 42.06n {vdd} 72n {vdd} 72.06n 0 {82n+lag} 0 {82.06n+lag} {vdd}
+ 95n {vdd} 95.06n 0)
VA1P a1p 0 PULSE(0 {vdd} 110n 60p 60p 9.94n 20n)
VA2 a2s a2p PWL(0 {vdd} 32n {vdd} 32.06n 0 42n 0 42.06n {vdd} 72n {vdd} 72.06n 0 {82n+lag} 0 {82.06n+lag} {vdd}
+ 95n {vdd} 95.06n 0)
VA2P a2p 0 PULSE(0 {vdd} 120n 60p 60p 19.94n 40n)
VA3 a3s a3p PWL(0 {vdd} 32n {vdd} 32.06n 0 42n 0 42.06n {vdd} 72n {vdd} 72.06n 0 {82n+lag} 0 {82.06n+lag} {vdd}
+ 95n {vdd} 95.06n 0)
VA3P a3p 0 PULSE(0 {vdd} 140n 60p 60p 39.94n 80n)
VEN ens enp PWL(0 0 2n 0 2.06n {vdd} 10n {vdd} 10.06n 0 22n 0 22.06n {vdd} 30n {vdd} 30.06n 0
+ 42n 0 42.06n {vdd} 50n {vdd} 50.06n 0 62n 0 62.06n {vdd} 70n {vdd} 70.06n 0
+ 82n 0 82.06n {vdd} 90n {vdd} 90.06n 0)
VENP enp 0 PULSE(0 {vdd} 101n 60p 60p 2.44n 5n)

* the control's drivers
XBA0 A0 a0s VDD 0 sg13g2_buf_2
XBA1 A1 a1s VDD 0 sg13g2_buf_2
XBA2 A2 a2s VDD 0 sg13g2_buf_2
XBA3 A3 a3s VDD 0 sg13g2_buf_2
XBEN WLEN ens VDD 0 sg13g2_buf_2

* ---- the decoder
* on its own supply VDDR, so that its leakage can be read apart from the loads and drivers
VDDR VDDR 0 {vdd}
* wordline clamps off, as awake
VCLAMP CLAMP 0 0
XDUT A0 A1 A2 A3 WLEN CLAMP WLn0 WLn1 WLn2 WLn3 WLn4 WLn5 WLn6 WLn7 WLn8 WLn9 WLn10 WLn11 WLn12
+ WLn13 WLn14 WLn15 VDDR VDDR 0 rowdec

* estimated vertical wires of the decoder's inner lines
CWLE xdut.wle 0 {cvert}
CPL0 xdut.pl0 0 {cvert}
CPL1 xdut.pl1 0 {cvert}
CPL2 xdut.pl2 0 {cvert}
CPL3 xdut.pl3 0 {cvert}
CPH0 xdut.ph0 0 {cvert}
CPH1 xdut.ph1 0 {cvert}
CPH2 xdut.ph2 0 {cvert}
CPH3 xdut.ph3 0 {cvert}

* ---- wordline load. Rows 15 (measured), 14 and 0 (the previous rows of the race cases) carry
* the real access devices; the others carry them as 0.9 fF a cell (0.4 fF wire + 0.9 fF gates a
* section). Checked at ff_hot: WL15 lumped gives t_wlen_wl15 0.253 ns against 0.243 ns with real
* devices (4% slower, so conservative) at a third of the run time.
.subckt wlcell in out VDD VSS
R1 in out {rseg}
C1 out VSS {cseg}
XMAL VDD out VSS VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
XMAR VDD out VDD VSS sg13_lv_nmos w=0.20u l=0.13u ng=1 m=1
.ends
.subckt wlcelll in out VDD VSS
R1 in out {rseg}
C1 out VSS {cseg+cgate}
.ends
.subckt wordline n WF VDD VSS
X0 n c0 VDD VSS wlcell
X1 c0 c1 VDD VSS wlcell
X2 c1 c2 VDD VSS wlcell
X3 c2 c3 VDD VSS wlcell
X4 c3 c4 VDD VSS wlcell
X5 c4 c5 VDD VSS wlcell
X6 c5 c6 VDD VSS wlcell
X7 c6 c7 VDD VSS wlcell
X8 c7 c8 VDD VSS wlcell
X9 c8 c9 VDD VSS wlcell
X10 c9 c10 VDD VSS wlcell
X11 c10 c11 VDD VSS wlcell
X12 c11 c12 VDD VSS wlcell
X13 c12 c13 VDD VSS wlcell
X14 c13 c14 VDD VSS wlcell
X15 c14 WF VDD VSS wlcell
.ends
.subckt wordlinel n WF VDD VSS
X0 n c0 VDD VSS wlcelll
X1 c0 c1 VDD VSS wlcelll
X2 c1 c2 VDD VSS wlcelll
X3 c2 c3 VDD VSS wlcelll
X4 c3 c4 VDD VSS wlcelll
X5 c4 c5 VDD VSS wlcelll
X6 c5 c6 VDD VSS wlcelll
X7 c6 c7 VDD VSS wlcelll
X8 c7 c8 VDD VSS wlcelll
X9 c8 c9 VDD VSS wlcelll
X10 c9 c10 VDD VSS wlcelll
X11 c10 c11 VDD VSS wlcelll
X12 c11 c12 VDD VSS wlcelll
X13 c12 c13 VDD VSS wlcelll
X14 c13 c14 VDD VSS wlcelll
X15 c14 WF VDD VSS wlcelll
.ends
XW0 WLn0 WF0 VDD 0 wordline
XW1 WLn1 WF1 VDD 0 wordlinel
XW2 WLn2 WF2 VDD 0 wordlinel
XW3 WLn3 WF3 VDD 0 wordlinel
XW4 WLn4 WF4 VDD 0 wordlinel
XW5 WLn5 WF5 VDD 0 wordlinel
XW6 WLn6 WF6 VDD 0 wordlinel
XW7 WLn7 WF7 VDD 0 wordlinel
XW8 WLn8 WF8 VDD 0 wordlinel
XW9 WLn9 WF9 VDD 0 wordlinel
XW10 WLn10 WF10 VDD 0 wordlinel
XW11 WLn11 WF11 VDD 0 wordlinel
XW12 WLn12 WF12 VDD 0 wordlinel
XW13 WLn13 WF13 VDD 0 wordlinel
XW14 WLn14 WF14 VDD 0 wordline
XW15 WLn15 WF15 VDD 0 wordline

.option method=gear reltol=1e-4
.save i(vddr) v(vref) v(wlen) v(wln0) v(wln1) v(wln2) v(wln3) v(wln4) v(wln5) v(wln6) v(wln7) v(wln8)
+ v(wln9) v(wln10) v(wln11) v(wln12) v(wln13) v(wln14) v(wln15) v(wf0) v(wf1) v(wf2) v(wf3)
+ v(wf4) v(wf5) v(wf6) v(wf7) v(wf8) v(wf9) v(wf10) v(wf11) v(wf12) v(wf13) v(wf14) v(wf15)

.control
tran 5p 180n
let vd = v(vref)[0]
let vh = vd/2
let vl = 0.1*vd
let v9 = 0.9*vd
let bad = 0

* (1) WLEN rising to WL15 at column 15, address 15 held
let t1 = -1
meas tran t1 trig v(wlen) val=$&vh rise=1 targ v(wf15) val=$&vh rise=1 > /dev/null
if t1 <= 0
  echo "ERROR: t_wlen_wl15 not measured"
  let t1 = 999e-9
  let bad = bad + 1
end
let t1ns = t1*1e9
echo "t_wlen_wl15_ns = $&t1ns"

* (3) WLEN falling to WL15 at column 15 below 10%
let toff = -1
meas tran toff trig v(wlen) val=$&vh fall=1 targ v(wf15) val=$&vl fall=1 > /dev/null
if toff <= 0
  echo "ERROR: wl_off not measured"
  let toff = 999e-9
  let bad = bad + 1
end
let toffns = toff*1e9
echo "wl_off_ns = $&toffns"

* (2) the race: every wordline but 15, near end, over each case's high phase
let sync = 0
let late = 0
foreach c 22 42 62 82
  let tc0 = $c*1e-9
  let tc1 = ($c + 9.5)*1e-9
  let wc = 0
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
    let m = -1
    meas tran m max v(wln$j) from=$&tc0 to=$&tc1 > /dev/null
    if m < -0.5
      echo "ERROR: race max of wl$j not measured in case $c"
      let m = vd
      let bad = bad + 1
    end
    if m > wc
      let wc = m
    end
  end
  * the selected row must still rise fully
  let ms = -1
  meas tran ms max v(wf15) from=$&tc0 to=$&tc1 > /dev/null
  if ms < v9
    echo "ERROR: wl15 did not pass 90% in case $c"
    let wc = vd
    let bad = bad + 1
  end
  if $c < 50
    if wc > sync
      let sync = wc
    end
  else
    if wc > late
      let late = wc
    end
  end
end
let syncp = 100*sync/vd
let latep = 100*late/vd
let allp = syncp
if latep > allp
  let allp = latep
end
echo "wl_other_sync_pct = $&syncp"
echo "wl_other_late_pct = $&latep"
echo "wl_other_max_pct = $&allp"

* decode sweep: in window k only WLk may pass 10%, and WLk must pass 90% at the far end
let errs = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let tk0 = (100.5 + 5*$k)*1e-9
  let tk1 = (104.9 + 5*$k)*1e-9
  let rowbad = 0
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let m = -1
    meas tran m max v(wf$j) from=$&tk0 to=$&tk1 > /dev/null
    if m < -0.5
      let rowbad = 1
    end
    if $j = $k
      if m < v9
        let rowbad = 1
      end
    else
      if m > vl
        let rowbad = 1
      end
    end
  end
  if rowbad > 0
    echo "ERROR: decode of row $k"
    let errs = errs + 1
  end
end
echo "decode_errors = $&errs"

* decoder leakage, WLEN low, address 15, every wordline low: the settled state of the operating
* point, before the first edge (after an address change the NAND3 stack nodes take tens of ns
* to settle through leakage, so a later window reads high)
let ilk = -1
meas tran ilk avg i(vddr) from=0.5n to=1.9n > /dev/null
if ilk < -0.5
  echo "ERROR: leakage not measured"
  let ilk = 1
  let bad = bad + 1
end
let ilkna = -ilk*1e9
let wlmax = 0
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let m = -1
  meas tran m max v(wln$j) from=0 to=1.9n > /dev/null
  if m > wlmax
    let wlmax = m
  end
  if m < -0.5
    let wlmax = vd
  end
end
if wlmax > vl
  echo "ERROR: a wordline is high at the operating point"
  let ilkna = 1e6
  let bad = bad + 1
end
echo "i_leak_na = $&ilkna"
if bad > 0
  echo "ERROR: $&bad measures failed"
end
.endc
.end
