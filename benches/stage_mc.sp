* Vernier stage Monte Carlo bench

.param code=14 edge=30p

* Supplies and a fixed trim word
Vdd vdd 0 {vdd}
Vss vss 0 0
Vtrim0 trim0 0 {vdd*(code % 2)}
Vtrim1 trim1 0 {vdd*(floor(code/2) % 2)}
Vtrim2 trim2 0 {vdd*(floor(code/4) % 2)}
Vtrim3 trim3 0 {vdd*(floor(code/8) % 2)}
Vtrim4 trim4 0 {vdd*(floor(code/16) % 2)}

* Short loaded line, both lines from one edge. X0 and X1 shape the edge,
* X2 drives the falling node s3 and X3 the rising node s4, X4 and X5 load them.
Vin s0 0 pwl(0 0 50p 0 {50p+edge} {vdd})
X0 s0 s0 s1 t1 trim0 trim1 trim2 trim3 trim4 taps0 tapt0 vdd vss stage_rise
X1 s1 t1 s2 t2 trim0 trim1 trim2 trim3 trim4 taps1 tapt1 vdd vss stage_fall
X2 s2 t2 s3 t3 trim0 trim1 trim2 trim3 trim4 taps2 tapt2 vdd vss stage_rise
X3 s3 t3 s4 t4 trim0 trim1 trim2 trim3 trim4 taps3 tapt3 vdd vss stage_fall
X4 s4 t4 s5 t5 trim0 trim1 trim2 trim3 trim4 taps4 tapt4 vdd vss stage_rise
X5 s5 t5 s6 t6 trim0 trim1 trim2 trim3 trim4 taps5 tapt5 vdd vss stage_fall
XA1 s1 t1 q1 qn1 vdd vss arb_nor
XA2 s2 t2 q2 qn2 vdd vss arb_nand
XA3 s3 t3 q3 qn3 vdd vss arb_nor
XA4 s4 t4 q4 qn4 vdd vss arb_nand
XA5 s5 t5 q5 qn5 vdd vss arb_nor
XA6 s6 t6 q6 qn6 vdd vss arb_nand

.control
set num_threads=1

* Measure both steps at half supply
tran 1p 0.8n
let half = v(vdd)[0]/2
set vh = "$&half"
meas tran ts2 when v(s2)=$vh cross=1 > meas.log
meas tran ts3 when v(s3)=$vh cross=1 > meas.log
meas tran ts4 when v(s4)=$vh cross=1 > meas.log
meas tran tt2 when v(t2)=$vh cross=1 > meas.log
meas tran tt3 when v(t3)=$vh cross=1 > meas.log
meas tran tt4 when v(t4)=$vh cross=1 > meas.log
let step_fall_ps = 1e12*((ts3 - ts2) - (tt3 - tt2))
let step_rise_ps = 1e12*((ts4 - ts3) - (tt4 - tt3))
print step_fall_ps
print step_rise_ps
.endc
.end
