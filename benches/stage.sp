* Vernier stage bench

.param dstop=250p pulse=0 load=0 line=1 edge=30p

* Short line, START node k loaded by stage k+1; the measured nodes 3 and 4 carry their arbiters
.subckt shortline S0 T0 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 VDD VSS
X1 S0 T0 S1 T1 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 PS0 PT0 VDD VSS stage_rise
X2 S1 T1 S2 T2 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 PS1 PT1 VDD VSS stage_fall
X3 S2 T2 S3 T3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 PS2 PT2 VDD VSS stage_rise
X4 S3 T3 S4 T4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 PS3 PT3 VDD VSS stage_fall
X5 S4 T4 S5 T5 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 PS4 PT4 VDD VSS stage_rise
X6 S5 T5 S6 T6 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 PS5 PT5 VDD VSS stage_fall
XA3 PS3 PT3 Q3 QN3 VDD VSS arb_nand
XA4 PS4 PT4 Q4 QN4 VDD VSS arb_nand
.ends

* Supplies and trim word
Vdd vdd 0 {vdd}
Vss vss 0 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrimb0 trimb0 0 {vdd}
Vtrimb1 trimb1 0 {vdd}
Vtrimb2 trimb2 0 {vdd}
Vtrimb3 trimb3 0 {vdd}
Vtrimb4 trimb4 0 {vdd}

.if (line == 1)

* START launched dstop ahead of STOP, so that START leads at the measured nodes as in a conversion
Vs s0 0 pwl(0 0 50p 0 {50p+edge} {vdd})
Vt t0 0 pwl(0 0 {50p+dstop} 0 {50p+dstop+edge} {vdd})
XL s0 t0 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 vdd vss shortline

.endif

.if (load == 1)

* Load replica of one falling START node, trim at code 0
Vramp ramp 0 pwl(0 {vdd} 50p {vdd} {50p+edge} 0)
XR ramp vdd rsout rtout vss vss vss vss vss vdd vdd vdd vdd vdd rtaps rtapt vdd vss stage_fall
XRA rtaps rtapt rq rqn vdd vss arb_nand

* Reference capacitor through the same lines
Vref ref 0 pwl(0 {vdd} 50p {vdd} {50p+edge} 0)
Cref ref 0 25f

.endif

.if (pulse == 1)

* Pulse line of 31 stages and one load stage, STOP held idle. The arbiters are left off, because they
* hang behind the tap buffers and do not load the line nodes
Vpulse p0 0 pulse(0 {vdd} 100p {edge} {edge} 200p 100n)
XP0 p0 vss p1 r1 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps0 papt0 vdd vss stage_rise
XP1 p1 r1 p2 r2 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps1 papt1 vdd vss stage_fall
XP2 p2 r2 p3 r3 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps2 papt2 vdd vss stage_rise
XP3 p3 r3 p4 r4 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps3 papt3 vdd vss stage_fall
XP4 p4 r4 p5 r5 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps4 papt4 vdd vss stage_rise
XP5 p5 r5 p6 r6 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps5 papt5 vdd vss stage_fall
XP6 p6 r6 p7 r7 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps6 papt6 vdd vss stage_rise
XP7 p7 r7 p8 r8 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps7 papt7 vdd vss stage_fall
XP8 p8 r8 p9 r9 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps8 papt8 vdd vss stage_rise
XP9 p9 r9 p10 r10 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps9 papt9 vdd vss stage_fall
XP10 p10 r10 p11 r11 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps10 papt10 vdd vss stage_rise
XP11 p11 r11 p12 r12 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps11 papt11 vdd vss stage_fall
XP12 p12 r12 p13 r13 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps12 papt12 vdd vss stage_rise
XP13 p13 r13 p14 r14 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps13 papt13 vdd vss stage_fall
XP14 p14 r14 p15 r15 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps14 papt14 vdd vss stage_rise
XP15 p15 r15 p16 r16 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps15 papt15 vdd vss stage_fall
XP16 p16 r16 p17 r17 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps16 papt16 vdd vss stage_rise
XP17 p17 r17 p18 r18 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps17 papt17 vdd vss stage_fall
XP18 p18 r18 p19 r19 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps18 papt18 vdd vss stage_rise
XP19 p19 r19 p20 r20 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps19 papt19 vdd vss stage_fall
XP20 p20 r20 p21 r21 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps20 papt20 vdd vss stage_rise
XP21 p21 r21 p22 r22 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps21 papt21 vdd vss stage_fall
XP22 p22 r22 p23 r23 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps22 papt22 vdd vss stage_rise
XP23 p23 r23 p24 r24 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps23 papt23 vdd vss stage_fall
XP24 p24 r24 p25 r25 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps24 papt24 vdd vss stage_rise
XP25 p25 r25 p26 r26 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps25 papt25 vdd vss stage_fall
XP26 p26 r26 p27 r27 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps26 papt26 vdd vss stage_rise
XP27 p27 r27 p28 r28 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps27 papt27 vdd vss stage_fall
XP28 p28 r28 p29 r29 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps28 papt28 vdd vss stage_rise
XP29 p29 r29 p30 r30 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps29 papt29 vdd vss stage_fall
XP30 p30 r30 p31 r31 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps30 papt30 vdd vss stage_rise
XP31 p31 r31 p32 r32 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 paps31 papt31 vdd vss stage_fall

.endif

.control
set num_threads=1
set pulse_steps = 3

* Read the supply
setplot const
let supply = 0
op
let supply = v(vdd)
destroy all
let half = supply/2
set vh = "$&half"
set vs = "$&supply"
echo "stage bench: supply $vs V"

* Sweep the trim word from code 31 down; START leads by dstop at the line input
let codes = 32
let mean = vector(codes)
let delays = vector(codes)
let stop = 1.0e-9
let taps_rise = 1
let dstop = 250e-12
let code = codes - 1
while code ge 0
  let bits = code
  let bit = 0
  while bit lt 5
    let level = supply*(bits % 2)
    let other = supply - level
    set level = "$&level"
    set other = "$&other"
    set bit = "$&bit"
    alter vtrim$bit dc = $level
    alter vtrimb$bit dc = $other
    let bits = floor(bits/2)
    let bit = bit + 1
  end
  set stop = "$&stop"
  tran 1p $stop 0 2p
  meas tran ts2 when v(xl.s2)=$vh cross=1 > meas.log
  meas tran ts3 when v(xl.s3)=$vh cross=1 > meas.log
  meas tran ts4 when v(xl.s4)=$vh cross=1 > meas.log
  meas tran tt2 when v(xl.t2)=$vh cross=1 > meas.log
  meas tran tt3 when v(xl.t3)=$vh cross=1 > meas.log
  meas tran tt4 when v(xl.t4)=$vh cross=1 > meas.log
  let fall = 1e12*((ts3 - ts2) - (tt3 - tt2))
  let rise = 1e12*((ts4 - ts3) - (tt4 - tt3))
  let delay = 1e12*(ts4 - ts2)/2
  let lead3 = 1e12*(tt3 - ts3)
  let lead4 = 1e12*(tt4 - ts4)
  let mean[code] = (fall + rise)/2
  let delays[code] = delay
  echo "code=$&code fall=$&fall rise=$&rise delay=$&delay lead3=$&lead3 lead4=$&lead4" >> steps.dat

  * Check on the slowest run that every tap starts low and ends high
  if code eq codes - 1
    let last = length(time) - 1
    foreach node 0 1 2 3 4 5
      foreach tap ps pt
        let first_level = v(xl.$tap$node)[0]
        let last_level = v(xl.$tap$node)[last]
        if (first_level gt 0.1*supply) or (last_level lt 0.9*supply)
          let taps_rise = 0
          echo "stage bench: tap $tap$node does not rise"
        end
      end
    end
    let stop = tt4 + 150e-12
  end
  destroy all
  let code = code - 1
end
print taps_rise

* Find the calibrated code with the MSB-first search of the block
let cal = 0
let bit = 4
while bit ge 0
  let trial = cal + 2^bit
  if 32*mean[trial] le 346
    let cal = trial
  end
  let bit = bit - 1
end
echo "calibrated=$&cal" >> steps.dat
set cal = "$&cal"
echo "stage bench: calibrated code $cal"

* Step at a lead of one step, at the calibrated code, on each measured node
let bits = cal
let bit = 0
while bit lt 5
  let level = supply*(bits % 2)
  let other = supply - level
  set level = "$&level"
  set other = "$&other"
  set bit = "$&bit"
  alter vtrim$bit dc = $level
  alter vtrimb$bit dc = $other
  let bits = floor(bits/2)
  let bit = bit + 1
end
foreach node 3 4
  tran 1p $stop 0 2p
  meas tran ts$node when v(xl.s$node)=$vh cross=1 > meas.log
  meas tran tt$node when v(xl.t$node)=$vh cross=1 > meas.log
  let launch = 50e-12 + dstop - (tt$node - ts$node) + 1e-12*mean[cal]
  let ramp_end = launch + 30e-12
  set launch = "$&launch"
  set ramp_end = "$&ramp_end"
  destroy all
  alter vt pwl = [ 0 0 $launch 0 $ramp_end $vs ]
  tran 1p $stop 0 2p
  meas tran ts2 when v(xl.s2)=$vh cross=1 > meas.log
  meas tran ts3 when v(xl.s3)=$vh cross=1 > meas.log
  meas tran ts4 when v(xl.s4)=$vh cross=1 > meas.log
  meas tran tt2 when v(xl.t2)=$vh cross=1 > meas.log
  meas tran tt3 when v(xl.t3)=$vh cross=1 > meas.log
  meas tran tt4 when v(xl.t4)=$vh cross=1 > meas.log
  let fall = 1e12*((ts3 - ts2) - (tt3 - tt2))
  let rise = 1e12*((ts4 - ts3) - (tt4 - tt3))
  let lead = 1e12*(tt$node - ts$node)
  echo "lead1 node=$node fall=$&fall rise=$&rise lead=$&lead" >> steps.dat
  destroy all
  let launch = 50e-12 + dstop
  let ramp_end = launch + 30e-12
  set launch = "$&launch"
  set ramp_end = "$&ramp_end"
  alter vt pwl = [ 0 0 $launch 0 $ramp_end $vs ]
end

* Charge the load replica and the reference capacitor from the same ramp
alterparam line = 0
alterparam load = 1
reset
foreach bit 0 1 2 3 4
  alter vtrim$bit dc = 0
  alter vtrimb$bit dc = $vs
end
let load_ff = 0
let ref_ff = 0
tran 1p 0.5n
meas tran qload integ i(vramp) from=0 to=0.5n > meas.log
meas tran qref integ i(vref) from=0 to=0.5n > meas.log
let load_ff = 1e15*abs(qload)/supply
let ref_ff = 1e15*abs(qref)/supply
destroy all

* Accept the node load only if the reference reads 25 fF within 0.5 percent
set ref = "$&ref_ff"
echo "stage bench: reference capacitor reads $ref fF"
if abs(ref_ff - 25) le 0.125
  let node_load_ff = load_ff
  print node_load_ff
else
  echo "stage bench: node load not printed, the reference check failed"
end

* Bisect the shortest pulse that crosses 31 stages at the calibrated code, at the slow corner only,
* because the pulse is widest there and the 31-stage line is the costliest run of the bench. The bracket
* ends are not run; a search in which no pulse crossed, or every pulse crossed, fails instead.
if supply lt 1.14
alterparam load = 0
alterparam pulse = 1
reset
let bits = cal
let bit = 0
while bit lt 5
  let level = supply*(bits % 2)
  let other = supply - level
  set level = "$&level"
  set other = "$&other"
  set bit = "$&bit"
  alter vtrim$bit dc = $level
  alter vtrimb$bit dc = $other
  let bits = floor(bits/2)
  let bit = bit + 1
end
let stage = 1e-12*delays[cal]
let edge = 30e-12
let narrow = 2.5*stage
let wide = 5*stage
set edge = "$&edge"
let wide_ok = 0
let narrow_ok = 1
let ok = 0
let trial = 0
while trial lt $pulse_steps
  let width = (narrow + wide)/2
  let flat = width - edge
  let stop = 150e-12 + width + 36*stage
  let settled = stop - 20e-12
  set flat = "$&flat"
  set stop = "$&stop"
  set settled = "$&settled"
  alter vpulse pulse = [ 0 $vs 100p $edge $edge $flat 100n ]
  tran 5p $stop
  meas tran low min v(p31) from=0 to=$settled > meas.log
  meas tran high find v(p31) at=$settled > meas.log
  let ok = (low lt 0.1*supply) and (high gt 0.9*supply)
  destroy all
  let width_ps = 1e12*width
  set width = "$&width_ps"
  set ok = "$&ok"
  echo "stage bench: pulse of $width ps crosses 31 stages: $ok"
  if ok eq 1
    let wide = width
    let wide_ok = 1
  else
    let narrow = width
    let narrow_ok = 0
  end
  let trial = trial + 1
end
if (wide_ok eq 1) and (narrow_ok eq 0)
  let min_pulse_ps = 1e12*wide
  print min_pulse_ps
else
  echo "stage bench: pulse search failed, its bracket does not hold the threshold"
end
end
.endc
.end
