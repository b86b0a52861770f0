* Arbiter offsets for Monte Carlo

* Trim code calibrated at nominal tt by the stage bench, which checks that the two agree
.param code=14
.param tfirst = 20p
.param tedge = 30p
.param d_3 = 0 d_4 = 0

* Line pieces read at falling node 3 and rising node 4: the sources drive the node before, one stage shapes
* the edge and the next carries the arbiter on its taps. The offset is read as the skew at the node
* itself, so the stages ahead of it in the full line would only add line mismatch, which the search
* takes out.
.subckt line3 SIN TIN Q QN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 VDD VSS
X3 SIN TIN S3 T3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 PS2 PT2 VDD VSS stage_rise
X4 S3 T3 S4 T4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 PS3 PT3 VDD VSS stage_fall
XA3 PS3 PT3 Q QN VDD VSS arb_nand
CQ Q VSS 2f
CQN QN VSS 2f
.ends

.subckt line4 SIN TIN Q QN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 VDD VSS
X4 SIN TIN S4 T4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 PS3 PT3 VDD VSS stage_fall
X5 S4 T4 S5 T5 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 PS4 PT4 VDD VSS stage_rise
XA4 PS4 PT4 Q QN VDD VSS arb_nand
CQ Q VSS 2f
CQN QN VSS 2f
.ends

* Supplies and the fixed trim word
Vdd vdd 0 {vdd}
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

* Rising edges into node 2 ahead of the falling node 3
Vstart_3 start_3 0 PWL(0 0 {tfirst+max(0,-d_3)} 0 {tfirst+max(0,-d_3)+tedge} {vdd})
Vstop_3 stop_3 0 PWL(0 0 {tfirst+max(0,d_3)} 0 {tfirst+max(0,d_3)+tedge} {vdd})
Xl3 start_3 stop_3 q_3 qn_3 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 vdd 0 line3

* Falling edges into node 3 ahead of the rising node 4
Vstart_4 start_4 0 PWL(0 {vdd} {tfirst+max(0,-d_4)} {vdd} {tfirst+max(0,-d_4)+tedge} 0)
Vstop_4 stop_4 0 PWL(0 {vdd} {tfirst+max(0,d_4)} {vdd} {tfirst+max(0,d_4)+tedge} 0)
Xl4 start_4 stop_4 q_4 qn_4 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 vdd 0 line4

.control
set num_threads=1

* Declare every value kept across runs
let span = 10e-12
let nsteps = 6
let settle = 0.5e-9
let tfirst = 20e-12
let tedge = 30e-12
let t0 = 0
let t1 = 0
let t2 = 0
let t3 = 0
let step = 0
let tstop = 0
let tend = 0
let tmp = 0
let vsup = 0
let lev = 0
foreach k 3 4
  let ok_{$k} = 1
  let ta0_{$k} = 0
  let tb0_{$k} = 0
  let skew_{$k} = 0
  let lo_{$k} = 0
  let hi_{$k} = 0
  let skew_lo_{$k} = 0
  let skew_hi_{$k} = 0
  let try_{$k} = 0
  let win_{$k} = 0
  let moved_lo_{$k} = 0
  let moved_hi_{$k} = 0
end
op
let vsup = v(vdd)
let lev = 0.5*vsup
destroy all

* Read the line skew at zero source delay
tran 1p 1n 0 10p
foreach k 3 4
  meas tran amax max v(xl{$k}.s{$k}) >> measures.log
  meas tran amin min v(xl{$k}.s{$k}) >> measures.log
  meas tran bmax max v(xl{$k}.t{$k}) >> measures.log
  meas tran bmin min v(xl{$k}.t{$k}) >> measures.log
  if amax < lev | amin > lev | bmax < lev | bmin > lev
    echo "arbiter mc: $k line edges do not reach the arbiter in 1 ns"
    let ok_$k = 0
  else
    meas tran ta when v(xl{$k}.s{$k})=$&lev cross=1 >> measures.log
    meas tran tb when v(xl{$k}.t{$k})=$&lev cross=1 >> measures.log
    let ta0_{$k} = ta
    let tb0_{$k} = tb
    let tmp = tb - ta
    let lo_{$k} = 0 - tmp - span
    let hi_{$k} = 0 - tmp + span
  end
end
destroy all

* Stop each search run once the later edge has had time to resolve
foreach k 3 4
  if ok_$k = 1
    let tmp = ta0_$k
    if lo_$k < 0
      let tmp = ta0_$k - lo_$k
    end
    if tmp + settle > tstop
      let tstop = tmp + settle
    end
    let tmp = tb0_$k
    if hi_$k > 0
      let tmp = tb0_$k + hi_$k
    end
    if tmp + settle > tstop
      let tstop = tmp + settle
    end
  end
end

* Halve each bracket from its middle; an undecided latch fails the search, and so does an end that
* never moves, because the offset then lies outside the bracket
let step = 0
while step < nsteps
  if ok_3 = 0 & ok_4 = 0
    break
  end
  foreach k 3 4
    let tmp = 0.5*(lo_{$k} + hi_{$k})
    let try_{$k} = tmp
  end

  * Move the sources' edges directly, because a reset would parse the models again for every run
  foreach k 3 4
    let t0 = tfirst
    let t2 = tfirst
    if try_$k < 0
      let t0 = tfirst - try_$k
    else
      let t2 = tfirst + try_$k
    end
    let t1 = t0 + tedge
    let t3 = t2 + tedge
    if $k = 3
      alter vstart_3 pwl = [ 0 0 $&t0 0 $&t1 $&vsup ]
      alter vstop_3 pwl = [ 0 0 $&t2 0 $&t3 $&vsup ]
    else
      alter vstart_4 pwl = [ 0 $&vsup $&t0 $&vsup $&t1 0 ]
      alter vstop_4 pwl = [ 0 $&vsup $&t2 $&vsup $&t3 0 ]
    end
  end
  let tend = tstop - 2e-12
  tran 1p $&tstop 0 2p
  foreach k 3 4
    if ok_$k = 1
      meas tran ta when v(xl{$k}.s{$k})=$&lev cross=1 >> measures.log
      meas tran tb when v(xl{$k}.t{$k})=$&lev cross=1 >> measures.log
      meas tran qend find v(q_{$k}) at=$&tend >> measures.log
      meas tran qnend find v(qn_{$k}) at=$&tend >> measures.log
      let skew_{$k} = tb - ta
      let win_{$k} = qend - qnend
      if abs(win_$k) < lev
        echo "arbiter mc: $k latch undecided at the end of a search run"
        let ok_$k = 0
      end
      if win_$k > 0
        let hi_{$k} = try_$k
        let skew_hi_{$k} = skew_$k
        let moved_hi_{$k} = 1
      else
        let lo_{$k} = try_$k
        let skew_lo_{$k} = skew_$k
        let moved_lo_{$k} = 1
      end
    end
  end
  destroy all
  let step = step + 1
end
foreach k 3 4
  if moved_lo_$k = 0 | moved_hi_$k = 0
    echo "arbiter mc: $k bracket does not hold, one end never moved"
    let ok_$k = 0
  end
end
echo "arbiter mc: search done after $&nsteps halvings"

* Print the offsets, as START's lead at the node when the latch changes sides
if ok_3 = 1
  let fall_offset_ps = 0.5e12*(skew_lo_3 + skew_hi_3)
  print fall_offset_ps
end
if ok_4 = 1
  let rise_offset_ps = 0.5e12*(skew_lo_4 + skew_hi_4)
  print rise_offset_ps
end
.endc
.end
