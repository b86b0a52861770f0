* Vernier stage Monte Carlo bench

* Trim code calibrated at nominal tt by the stage bench, which checks that the two agree
.param code=14 dstop=250p edge=30p

* Short line, START node k loaded by stage k+1; the measured nodes 3 and 4 carry their arbiters. The
* stages are the cells signed off on Magic's netlist, so that every finger draws its own width and length
* offsets. Node 5 needs no load of its own for the steps at nodes 2 to 4.
.subckt shortline S0 T0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 VDD VSS
X1 S0 T0 S1 T1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 PS0 PT0 VDD VSS stage_rise_mc
X2 S1 T1 S2 T2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 PS1 PT1 VDD VSS stage_fall_mc
X3 S2 T2 S3 T3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 PS2 PT2 VDD VSS stage_rise_mc
X4 S3 T3 S4 T4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 PS3 PT3 VDD VSS stage_fall_mc
X5 S4 T4 S5 T5 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 PS4 PT4 VDD VSS stage_rise_mc
XA3 PS3 PT3 Q3 QN3 VDD VSS arb_nand
XA4 PS4 PT4 Q4 QN4 VDD VSS arb_nand
.ends

* Supplies and the fixed trim word
Vdd vdd 0 {vdd}
Vss vss 0 0
Vtrim0 trim0 0 {vdd*(code % 2)}
Vtrim1 trim1 0 {vdd*(floor(code/2) % 2)}
Vtrim2 trim2 0 {vdd*(floor(code/4) % 2)}
Vtrim3 trim3 0 {vdd*(floor(code/8) % 2)}
Vtrim4 trim4 0 {vdd*(floor(code/16) % 2)}
Vtrimb0 trimb0 0 {vdd*(1 - (code % 2))}
Vtrimb1 trimb1 0 {vdd*(1 - (floor(code/2) % 2))}
Vtrimb2 trimb2 0 {vdd*(1 - (floor(code/4) % 2))}
Vtrimb3 trimb3 0 {vdd*(1 - (floor(code/8) % 2))}
Vtrimb4 trimb4 0 {vdd*(1 - (floor(code/16) % 2))}

* START launched dstop ahead of STOP, as in a conversion
Vs s0 0 pwl(0 0 50p 0 {50p+edge} {vdd})
Vt t0 0 pwl(0 0 {50p+dstop} 0 {50p+dstop+edge} {vdd})
XL s0 t0 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 vdd vss shortline

.control
set num_threads=1

* Measure both steps at half supply
tran 1p 0.8n 0 2p
let half = v(vdd)[0]/2
set vh = "$&half"
meas tran ts2 when v(xl.s2)=$vh cross=1 > meas.log
meas tran ts3 when v(xl.s3)=$vh cross=1 > meas.log
meas tran ts4 when v(xl.s4)=$vh cross=1 > meas.log
meas tran tt2 when v(xl.t2)=$vh cross=1 > meas.log
meas tran tt3 when v(xl.t3)=$vh cross=1 > meas.log
meas tran tt4 when v(xl.t4)=$vh cross=1 > meas.log
let step_fall_ps = 1e12*((ts3 - ts2) - (tt3 - tt2))
let step_rise_ps = 1e12*((ts4 - ts3) - (tt4 - tt3))

* START must still lead by three steps at node 4
let lead_steps = 2e12*(tt4 - ts4)/(step_fall_ps + step_rise_ps)
if lead_steps ge 3
  print step_fall_ps
  print step_rise_ps
else
  echo "stage mc: START leads node 4 by $&lead_steps steps only"
end
.endc
.end
