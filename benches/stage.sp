* Vernier stage bench

.param line=1 load=0 pulse=0 edge=30p

* Supplies and trim word
Vdd vdd 0 {vdd}
Vss vss 0 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0

.if (line == 1)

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

.endif

.if (load == 1)

* Load replica of one falling START node, trim at code 0
Vramp ramp 0 pwl(0 {vdd} 50p {vdd} {50p+edge} 0)
XL ramp vdd lsout ltout vss vss vss vss vss ltaps ltapt vdd vss stage_fall
XLA ramp vdd lq lqn vdd vss arb_nor

* Reference capacitor through the same lines
Vref ref 0 pwl(0 {vdd} 50p {vdd} {50p+edge} 0)
Cref ref 0 25f

.endif

.if (pulse == 1)

* Pulse line of 31 stages and one load stage, STOP held idle
Vpulse p0 0 pulse(0 {vdd} 100p {edge} {edge} 200p 100n)
XP0 p0 vss p1 r1 trim0 trim1 trim2 trim3 trim4 paps0 papt0 vdd vss stage_rise
XP1 p1 r1 p2 r2 trim0 trim1 trim2 trim3 trim4 paps1 papt1 vdd vss stage_fall
XP2 p2 r2 p3 r3 trim0 trim1 trim2 trim3 trim4 paps2 papt2 vdd vss stage_rise
XP3 p3 r3 p4 r4 trim0 trim1 trim2 trim3 trim4 paps3 papt3 vdd vss stage_fall
XP4 p4 r4 p5 r5 trim0 trim1 trim2 trim3 trim4 paps4 papt4 vdd vss stage_rise
XP5 p5 r5 p6 r6 trim0 trim1 trim2 trim3 trim4 paps5 papt5 vdd vss stage_fall
XP6 p6 r6 p7 r7 trim0 trim1 trim2 trim3 trim4 paps6 papt6 vdd vss stage_rise
XP7 p7 r7 p8 r8 trim0 trim1 trim2 trim3 trim4 paps7 papt7 vdd vss stage_fall
XP8 p8 r8 p9 r9 trim0 trim1 trim2 trim3 trim4 paps8 papt8 vdd vss stage_rise
XP9 p9 r9 p10 r10 trim0 trim1 trim2 trim3 trim4 paps9 papt9 vdd vss stage_fall
XP10 p10 r10 p11 r11 trim0 trim1 trim2 trim3 trim4 paps10 papt10 vdd vss stage_rise
XP11 p11 r11 p12 r12 trim0 trim1 trim2 trim3 trim4 paps11 papt11 vdd vss stage_fall
XP12 p12 r12 p13 r13 trim0 trim1 trim2 trim3 trim4 paps12 papt12 vdd vss stage_rise
XP13 p13 r13 p14 r14 trim0 trim1 trim2 trim3 trim4 paps13 papt13 vdd vss stage_fall
XP14 p14 r14 p15 r15 trim0 trim1 trim2 trim3 trim4 paps14 papt14 vdd vss stage_rise
XP15 p15 r15 p16 r16 trim0 trim1 trim2 trim3 trim4 paps15 papt15 vdd vss stage_fall
XP16 p16 r16 p17 r17 trim0 trim1 trim2 trim3 trim4 paps16 papt16 vdd vss stage_rise
XP17 p17 r17 p18 r18 trim0 trim1 trim2 trim3 trim4 paps17 papt17 vdd vss stage_fall
XP18 p18 r18 p19 r19 trim0 trim1 trim2 trim3 trim4 paps18 papt18 vdd vss stage_rise
XP19 p19 r19 p20 r20 trim0 trim1 trim2 trim3 trim4 paps19 papt19 vdd vss stage_fall
XP20 p20 r20 p21 r21 trim0 trim1 trim2 trim3 trim4 paps20 papt20 vdd vss stage_rise
XP21 p21 r21 p22 r22 trim0 trim1 trim2 trim3 trim4 paps21 papt21 vdd vss stage_fall
XP22 p22 r22 p23 r23 trim0 trim1 trim2 trim3 trim4 paps22 papt22 vdd vss stage_rise
XP23 p23 r23 p24 r24 trim0 trim1 trim2 trim3 trim4 paps23 papt23 vdd vss stage_fall
XP24 p24 r24 p25 r25 trim0 trim1 trim2 trim3 trim4 paps24 papt24 vdd vss stage_rise
XP25 p25 r25 p26 r26 trim0 trim1 trim2 trim3 trim4 paps25 papt25 vdd vss stage_fall
XP26 p26 r26 p27 r27 trim0 trim1 trim2 trim3 trim4 paps26 papt26 vdd vss stage_rise
XP27 p27 r27 p28 r28 trim0 trim1 trim2 trim3 trim4 paps27 papt27 vdd vss stage_fall
XP28 p28 r28 p29 r29 trim0 trim1 trim2 trim3 trim4 paps28 papt28 vdd vss stage_rise
XP29 p29 r29 p30 r30 trim0 trim1 trim2 trim3 trim4 paps29 papt29 vdd vss stage_fall
XP30 p30 r30 p31 r31 trim0 trim1 trim2 trim3 trim4 paps30 papt30 vdd vss stage_rise
XP31 p31 r31 p32 r32 trim0 trim1 trim2 trim3 trim4 paps31 papt31 vdd vss stage_fall
XB1 p1 r1 b1 bn1 vdd vss arb_nor
XB2 p2 r2 b2 bn2 vdd vss arb_nand
XB3 p3 r3 b3 bn3 vdd vss arb_nor
XB4 p4 r4 b4 bn4 vdd vss arb_nand
XB5 p5 r5 b5 bn5 vdd vss arb_nor
XB6 p6 r6 b6 bn6 vdd vss arb_nand
XB7 p7 r7 b7 bn7 vdd vss arb_nor
XB8 p8 r8 b8 bn8 vdd vss arb_nand
XB9 p9 r9 b9 bn9 vdd vss arb_nor
XB10 p10 r10 b10 bn10 vdd vss arb_nand
XB11 p11 r11 b11 bn11 vdd vss arb_nor
XB12 p12 r12 b12 bn12 vdd vss arb_nand
XB13 p13 r13 b13 bn13 vdd vss arb_nor
XB14 p14 r14 b14 bn14 vdd vss arb_nand
XB15 p15 r15 b15 bn15 vdd vss arb_nor
XB16 p16 r16 b16 bn16 vdd vss arb_nand
XB17 p17 r17 b17 bn17 vdd vss arb_nor
XB18 p18 r18 b18 bn18 vdd vss arb_nand
XB19 p19 r19 b19 bn19 vdd vss arb_nor
XB20 p20 r20 b20 bn20 vdd vss arb_nand
XB21 p21 r21 b21 bn21 vdd vss arb_nor
XB22 p22 r22 b22 bn22 vdd vss arb_nand
XB23 p23 r23 b23 bn23 vdd vss arb_nor
XB24 p24 r24 b24 bn24 vdd vss arb_nand
XB25 p25 r25 b25 bn25 vdd vss arb_nor
XB26 p26 r26 b26 bn26 vdd vss arb_nand
XB27 p27 r27 b27 bn27 vdd vss arb_nor
XB28 p28 r28 b28 bn28 vdd vss arb_nand
XB29 p29 r29 b29 bn29 vdd vss arb_nor
XB30 p30 r30 b30 bn30 vdd vss arb_nand
XB31 p31 r31 b31 bn31 vdd vss arb_nor

.endif

.control
set num_threads=1
set pulse_steps = 6

* Read the supply
setplot const
let supply = 0
op
let supply = v(vdd)
destroy all
let half = supply/2
set vh = "$&half"
set vs = "$&supply"

* Sweep the trim word from code 31 down, so the slowest run sets the window
let codes = 32
let fall = vector(codes)
let rise = vector(codes)
let delay = vector(codes)
let taps_rise = 1
let stop = 1.5e-9
let code = codes - 1
while code ge 0
  let bits = code
  let bit = 0
  while bit lt 5
    let level = supply*(bits % 2)
    set level = "$&level"
    set bit = "$&bit"
    alter vtrim$bit dc = $level
    let bits = floor(bits/2)
    let bit = bit + 1
  end
  set stop = "$&stop"
  tran 1p $stop
  meas tran ts2 when v(s2)=$vh cross=1 > meas.log
  meas tran ts3 when v(s3)=$vh cross=1 > meas.log
  meas tran ts4 when v(s4)=$vh cross=1 > meas.log
  meas tran tt2 when v(t2)=$vh cross=1 > meas.log
  meas tran tt3 when v(t3)=$vh cross=1 > meas.log
  meas tran tt4 when v(t4)=$vh cross=1 > meas.log
  let fall[code] = 1e12*((ts3 - ts2) - (tt3 - tt2))
  let rise[code] = 1e12*((ts4 - ts3) - (tt4 - tt3))
  let delay[code] = 1e12*(ts4 - ts2)/2

  * Check on the slowest run that every tap starts low and ends high
  if code eq codes - 1
    let last = length(time) - 1
    foreach tap taps0 taps1 taps2 taps3 taps4 taps5 tapt0 tapt1 tapt2 tapt3 tapt4 tapt5
      let first_level = v($tap)[0]
      let last_level = v($tap)[last]
      if (first_level gt 0.1*supply) or (last_level lt 0.9*supply)
        let taps_rise = 0
        echo "tap $tap does not rise"
      end
    end
    let stop = ts4 + 100e-12
  end
  destroy all
  let code = code - 1
end

* Print the steps of every code
let code = 0
while code lt codes
  let step_fall_ps = fall[code]
  let step_rise_ps = rise[code]
  print step_fall_ps
  print step_rise_ps
  let code = code + 1
end
print taps_rise

* Find the calibrated code and the largest rise from one code to the next
let mean = (fall + rise)/2
let cal = -1
let up_max = 0
let code = 0
while code lt codes
  if mean[code] le 10.8
    let cal = code
  end
  if code gt 0
    let up = mean[code] - mean[code - 1]
    if up gt up_max
      let up_max = up
    end
  end
  let code = code + 1
end
let code_step_max_ps = up_max
print code_step_max_ps

if cal ge 0
  let trim_code_cal = cal
  let step_cal_ps = mean[cal]
  let stage_delay_ps = delay[cal]
  let rise_fall_pct = 100*abs(rise[cal] - fall[cal])/mean[cal]
  print trim_code_cal
  print step_cal_ps
  print stage_delay_ps
  print rise_fall_pct
else
  echo "no trim code gives a mean step of 10.8 ps or less"
end

* Charge the load replica and the reference capacitor from the same ramp
alterparam line = 0
alterparam load = 1
reset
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
echo "reference capacitor reads $ref fF"
if abs(ref_ff - 25) le 0.125
  let node_load_ff = load_ff
  print node_load_ff
else
  echo "node load not printed, the reference check failed"
end

* Bisect the shortest pulse that crosses 31 stages at the calibrated code
if (cal ge 0) and ($pulse_steps gt 0)
  let stage = 1e-12*stage_delay_ps
  let edge = 30e-12
  let narrow = 2*stage
  let wide = 8*stage
  set edge = "$&edge"
  alterparam load = 0
  alterparam pulse = 1
  reset
  let bits = cal
  let bit = 0
  while bit lt 5
    let level = supply*(bits % 2)
    set level = "$&level"
    set bit = "$&bit"
    alter vtrim$bit dc = $level
    let bits = floor(bits/2)
    let bit = bit + 1
  end
  let ok = 0
  let wide_ok = 0
  let narrow_ok = 1
  let trial = -2
  while trial lt $pulse_steps
    let width = (narrow + wide)/2
    if trial eq -2
      let width = wide
    end
    if trial eq -1
      let width = narrow
    end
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
    echo "pulse of $width ps crosses 31 stages: $ok"
    if trial eq -2
      let wide_ok = ok
      if ok eq 0
        break
      end
    end
    if trial eq -1
      let narrow_ok = ok
      if ok eq 1
        break
      end
    end
    if trial ge 0
      if ok eq 1
        let wide = width
      else
        let narrow = width
      end
    end
    let trial = trial + 1
  end
  if (wide_ok eq 1) and (narrow_ok eq 0)
    let min_pulse_ps = 1e12*wide
    print min_pulse_ps
  else
    echo "pulse search failed, its bracket does not hold the threshold"
  end
end
.endc
.end
