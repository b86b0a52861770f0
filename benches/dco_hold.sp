* DCO-driven STOP hold bench

* STOP is a 1 GHz DCO edge 30 ps behind START, so the crossing lies mid-line and the word holds 1s and 0s
.param tedge=20p
.param tstart=100p
.param tlag=30p
.param thigh=500p

Vdd vdd 0 {vdd}
Vss vss 0 0

* Trim at mid-scale
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 {vdd}
Vtrimb0 trimb0 0 {vdd}
Vtrimb1 trimb1 0 {vdd}
Vtrimb2 trimb2 0 {vdd}
Vtrimb3 trimb3 0 {vdd}
Vtrimb4 trimb4 0 0

* START stays high; STOP falls after 500 ps, as from a 1 GHz DCO
Vstart s0 0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd})
Vstop t0 0 pwl(0 0 {tstart+tlag} 0 {tstart+tlag+tedge} {vdd} {tstart+tlag+thigh} {vdd} {tstart+tlag+thigh+tedge} 0)

* Short line, each node loaded as in the block, an arbiter on the taps of nodes 1 to 6
X1 s0 t0 s1 t1 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 ps0 pt0 vdd vss stage_rise
X2 s1 t1 s2 t2 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 ps1 pt1 vdd vss stage_fall
X3 s2 t2 s3 t3 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 ps2 pt2 vdd vss stage_rise
X4 s3 t3 s4 t4 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 ps3 pt3 vdd vss stage_fall
X5 s4 t4 s5 t5 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 ps4 pt4 vdd vss stage_rise
X6 s5 t5 s6 t6 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 ps5 pt5 vdd vss stage_fall
X7 s6 t6 s7 t7 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 ps6 pt6 vdd vss stage_rise
XA1 ps1 pt1 q1 qn1 vdd vss arb_nand
XA2 ps2 pt2 q2 qn2 vdd vss arb_nand
XA3 ps3 pt3 q3 qn3 vdd vss arb_nand
XA4 ps4 pt4 q4 qn4 vdd vss arb_nand
XA5 ps5 pt5 q5 qn5 vdd vss arb_nand
XA6 ps6 pt6 q6 qn6 vdd vss arb_nand

.control
set num_threads=1
tran 1p 3n 0 5p

* Read every arbiter five stage delays after STOP reaches node 6, before STOP's falling edge can reach
* the nodes where it won, and again at the end
let half = 0.5*v(vdd)[0]
let ts1 = -1
let ts6 = -1
let tt6 = -1
meas tran ts1 when v(s1)=$&half cross=1 > meas.log
meas tran ts6 when v(s6)=$&half cross=1 > meas.log
meas tran tt6 when v(t6)=$&half cross=1 > meas.log
let capture = tt6 + (ts6 - ts1)
let edges = (ts1 gt 0) and (ts6 gt 0) and (tt6 gt 0)
if edges eq 0
  let capture = 1.5e-9
  echo "dco_hold: no edge reached node 6, so the word is read at 1.5 ns"
end
let ones = 0
let zeros = 0
let held = 1
let decided_all = 1
foreach node 1 2 3 4 5 6
  meas tran qcap find v(q$node) at=$&capture > meas.log
  meas tran qncap find v(qn$node) at=$&capture > meas.log
  meas tran qend find v(q$node) at=2.9n > meas.log
  meas tran qnend find v(qn$node) at=2.9n > meas.log

  * A decision is one output high and the other low
  let decided = ((qcap gt half) and (qncap lt half)) or ((qcap lt half) and (qncap gt half))
  let kept = ((qcap gt half) eq (qend gt half)) and ((qncap gt half) eq (qnend gt half))
  if decided eq 0
    let decided_all = 0
  end
  if (decided eq 0) or (kept eq 0)
    let held = 0
    echo "dco_hold: node $node decided $&decided, kept $&kept"
  end
  if qcap gt half
    let ones = ones + 1
  else
    let zeros = zeros + 1
  end
end

* A word of only 1s or only 0s shows no crossing, as a dead or stuck line would
if (ones eq 0) or (zeros eq 0)
  let held = 0
  let decided_all = 0
  echo "dco_hold: the word has $&ones ones and $&zeros zeros, so no crossing was seen"
end
let word_decided = decided_all*edges
let word_hold = held
let capture_ps = 1e12*capture
print capture_ps
print word_decided
print word_hold
.endc
.end
