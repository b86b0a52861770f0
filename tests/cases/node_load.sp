* Node load check
* The stage bench's charge measurement, applied to one falling START node and to a plain 25 fF capacitor.

Vdd vdd 0 {vdd}
Vss vss 0 0

* Load replica of one falling START node, trim at code 0
Vramp ramp 0 pwl(0 {vdd} 50p {vdd} 80p 0)
XL ramp vdd lsout ltout vss vss vss vss vss vdd vdd vdd vdd vdd ltaps ltapt vdd vss stage_fall
XLA ltaps ltapt lq lqn vdd vss arb_nand

* Reference capacitor through the same lines
Vref ref 0 pwl(0 {vdd} 50p {vdd} 80p 0)
Cref ref 0 25f

.control
set num_threads=1
tran 1p 0.5n
meas tran qload integ i(vramp) from=0 to=0.5n
meas tran qref integ i(vref) from=0 to=0.5n
let node_load_ff = 1e15*abs(qload)/1.2
let ref_ff = 1e15*abs(qref)/1.2
print node_load_ff
print ref_ff
.endc
.end
