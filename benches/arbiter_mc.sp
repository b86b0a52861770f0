* Arbiter offsets for Monte Carlo

* Set the stimulus timing
.param tfirst = 20p
.param tedge = 30p
.param d_nand = 0 d_nor = 0

* Build five stages of both lines, with arbiters beside the node read and trim code 16
.subckt line_pair SIN TIN S2 T2 S3 T3 S4 T4 Q2 QN2 Q3 QN3 Q4 QN4 TRIMMID VDD VSS
X1 SIN TIN S1 T1 VSS VSS VSS VSS TRIMMID TAPS1 TAPT1 VDD VSS stage_rise
X2 S1 T1 S2 T2 VSS VSS VSS VSS TRIMMID TAPS2 TAPT2 VDD VSS stage_fall
X3 S2 T2 S3 T3 VSS VSS VSS VSS TRIMMID TAPS3 TAPT3 VDD VSS stage_rise
X4 S3 T3 S4 T4 VSS VSS VSS VSS TRIMMID TAPS4 TAPT4 VDD VSS stage_fall
X5 S4 T4 S5 T5 VSS VSS VSS VSS TRIMMID TAPS5 TAPT5 VDD VSS stage_rise
XA2 S2 T2 Q2 QN2 VDD VSS arb_nand
XA3 S3 T3 Q3 QN3 VDD VSS arb_nor
XA4 S4 T4 Q4 QN4 VDD VSS arb_nand
CQ2 Q2 VSS 2f
CQN2 QN2 VSS 2f
CQ3 Q3 VSS 2f
CQN3 QN3 VSS 2f
CQ4 Q4 VSS 2f
CQN4 QN4 VSS 2f
.ends

* Feed the supplies
Vdd vdd 0 {vdd}
Vtrim trim_mid 0 {vdd}

* Drive the NAND pair, read at rising node 4
Vstart_nand start_nand 0 PULSE(0 {vdd} {tfirst+max(0,-d_nand)} {tedge} {tedge} 10n 20n)
Vstop_nand stop_nand 0 PULSE(0 {vdd} {tfirst+max(0,d_nand)} {tedge} {tedge} 10n 20n)
Xnand start_nand stop_nand s2_nand t2_nand s3_nand t3_nand a_nand b_nand q2_nand qn2_nand q3_nand qn3_nand q_nand qn_nand trim_mid vdd 0 line_pair

* Drive the NOR pair, read at falling node 3
Vstart_nor start_nor 0 PULSE(0 {vdd} {tfirst+max(0,-d_nor)} {tedge} {tedge} 10n 20n)
Vstop_nor stop_nor 0 PULSE(0 {vdd} {tfirst+max(0,d_nor)} {tedge} {tedge} 10n 20n)
Xnor start_nor stop_nor s2_nor t2_nor a_nor b_nor s4_nor t4_nor q2_nor qn2_nor q_nor qn_nor q4_nor qn4_nor trim_mid vdd 0 line_pair

* Seed the idle line levels, so that each operating point converges without gmin stepping
.nodeset v(xnand.s1)={vdd} v(xnand.t1)={vdd} v(s2_nand)=0 v(t2_nand)=0 v(s3_nand)={vdd} v(t3_nand)={vdd}
.nodeset v(a_nand)=0 v(b_nand)=0 v(xnand.s5)={vdd} v(xnand.t5)={vdd}
.nodeset v(xnor.s1)={vdd} v(xnor.t1)={vdd} v(s2_nor)=0 v(t2_nor)=0 v(a_nor)={vdd} v(b_nor)={vdd}
.nodeset v(s4_nor)=0 v(t4_nor)=0 v(xnor.s5)={vdd} v(xnor.t5)={vdd}

.control
set num_threads=1

* Declare every value kept across runs
let span = 25e-12
let nsteps = 8
let settle = 1.0e-9
let step = 0
let tstop = 0
let tend = 0
let lev = 0
let tmp = 0
foreach flav nand nor
  let ok_{$flav} = 1
  let ta0_{$flav} = 0
  let tb0_{$flav} = 0
  let lo_{$flav} = 0
  let hi_{$flav} = 0
  let lo0_{$flav} = 0
  let hi0_{$flav} = 0
  let skew_{$flav} = 0
  let skew_lo_{$flav} = 0
  let skew_hi_{$flav} = 0
  let try_{$flav} = 0
end

* Read the line skew at zero source delay
echo "arbiter mc: line skew at zero source delay"
tran 1p 2n 0 10p
let lev = 0.5*v(vdd)[0]
foreach flav nand nor
  meas tran amax max v(a_{$flav}) >> measures.log
  meas tran amin min v(a_{$flav}) >> measures.log
  meas tran bmax max v(b_{$flav}) >> measures.log
  meas tran bmin min v(b_{$flav}) >> measures.log
  if amax < lev | amin > lev | bmax < lev | bmin > lev
    echo "arbiter mc: $flav line edges do not reach the arbiter in 2 ns"
    let ok_$flav = 0
  else
    meas tran ta when v(a_{$flav})=$&lev cross=1 >> measures.log
    meas tran tb when v(b_{$flav})=$&lev cross=1 >> measures.log
    let ta0_{$flav} = ta
    let tb0_{$flav} = tb
    let tmp = tb - ta
    let lo_{$flav} = 0 - tmp - span
    let hi_{$flav} = 0 - tmp + span
    let lo0_{$flav} = lo_$flav
    let hi0_{$flav} = hi_$flav
    let tmp = ta + span + settle
    if tmp > tstop
      let tstop = tmp
    end
    let tmp = tb + hi_$flav + settle
    if tmp > tstop
      let tstop = tmp
    end
  end
end
destroy all

* Halve each bracket, and reject one that never moved an end
let step = 0
while step < nsteps
  if ok_nand = 0 & ok_nor = 0
    break
  end
  foreach flav nand nor
    let tmp = 0.5*(lo_{$flav} + hi_{$flav})
    let try_{$flav} = tmp
    alterparam d_{$flav} = $&tmp
  end
  reset
  let tend = tstop - 2e-12
  tran 1p $&tstop 0 5p
  foreach flav nand nor
    if ok_$flav = 1
      meas tran ta when v(a_{$flav})=$&lev cross=1 >> measures.log
      meas tran tb when v(b_{$flav})=$&lev cross=1 >> measures.log
      meas tran qend find v(q_{$flav}) at=$&tend >> measures.log
      meas tran qnend find v(qn_{$flav}) at=$&tend >> measures.log
      let skew_{$flav} = tb - ta
      if qend > qnend
        let hi_{$flav} = try_$flav
        let skew_hi_{$flav} = skew_$flav
      else
        let lo_{$flav} = try_$flav
        let skew_lo_{$flav} = skew_$flav
      end
    end
  end
  destroy all
  let step = step + 1
end
foreach flav nand nor
  if lo_$flav = lo0_$flav | hi_$flav = hi0_$flav
    echo "arbiter mc: $flav offset lies outside its bracket"
    let ok_$flav = 0
  end
end

* Print the offsets
foreach flav nand nor
  if ok_$flav = 1
    let {$flav}_offset_ps = 0.5e12*(skew_lo_{$flav} + skew_hi_{$flav})
    print {$flav}_offset_ps
  end
end
if ok_nand = 1 & ok_nor = 1
  let offset_diff_ps = abs(nand_offset_ps - nor_offset_ps)
  print offset_diff_ps
end
.endc
.end
