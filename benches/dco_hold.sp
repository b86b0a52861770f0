* DCO-driven STOP hold bench

.param tedge=20p
.param tstart=100p
.param thigh=500p

Vdd vdd 0 {vdd}
Vss vss 0 0

* Trim at mid-scale
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 {vdd}

* START stays high, STOP falls after 500 ps as from a 1 GHz DCO, so every Q must stay 0
Vstart s0 0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd})
Vstop t0 0 pwl(0 0 {tstart} 0 {tstart+tedge} {vdd} {tstart+thigh} {vdd} {tstart+thigh+tedge} 0)

* Short line, each node loaded as in the block
X1 s0 t0 s1 t1 trim0 trim1 trim2 trim3 trim4 ps1 pt1 vdd vss stage_rise
X2 s1 t1 s2 t2 trim0 trim1 trim2 trim3 trim4 ps2 pt2 vdd vss stage_fall
X3 s2 t2 s3 t3 trim0 trim1 trim2 trim3 trim4 ps3 pt3 vdd vss stage_rise
X4 s3 t3 s4 t4 trim0 trim1 trim2 trim3 trim4 ps4 pt4 vdd vss stage_fall
X5 s4 t4 s5 t5 trim0 trim1 trim2 trim3 trim4 ps5 pt5 vdd vss stage_rise
X6 s5 t5 s6 t6 trim0 trim1 trim2 trim3 trim4 ps6 pt6 vdd vss stage_fall
XA1 s1 t1 q1 qn1 vdd vss arb_nor
XA2 s2 t2 q2 qn2 vdd vss arb_nand
XA3 s3 t3 q3 qn3 vdd vss arb_nor
XA4 s4 t4 q4 qn4 vdd vss arb_nand

.control
set num_threads=1
tran 1p 3n

* Read each Q once STOP has decided every node, and again at the end
meas tran qcap1 find v(q1) at=450p
meas tran qcap2 find v(q2) at=450p
meas tran qcap3 find v(q3) at=450p
meas tran qcap4 find v(q4) at=450p
meas tran qend1 find v(q1) at=2.9n
meas tran qend2 find v(q2) at=2.9n
meas tran qend3 find v(q3) at=2.9n
meas tran qend4 find v(q4) at=2.9n
meas tran supply find v(vdd) at=1n
let half = 0.5 * supply
let held_capture = (qcap1 lt half) and (qcap2 lt half) and (qcap3 lt half) and (qcap4 lt half)
let held_end = (qend1 lt half) and (qend2 lt half) and (qend3 lt half) and (qend4 lt half)
let held = held_capture and held_end
echo "word_hold = $&held"
.endc
.end
