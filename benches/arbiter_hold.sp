* Arbiter hold bench on START and STOP lines

* The threshold search stops at a 1 ps bracket and runs at a 5 ps step, because the checks only need to
* lie 10 ps and about 1 ps from it, and at 1 ps either side may win

* Stimulus timing and trim word
.param tfirst = 20p
.param tedge = 30p
.param period = 100n
* Flat top shortened by one edge, so that high and low phases are each half the period at mid-swing
.param width = {period/2-tedge}
.param d_3 = 0 e_3 = 0 d_4 = 0 e_4 = 0
.param c0 = 0 c1 = 0 c2 = 0 c3 = 0 c4 = 0

* Line pieces read at falling node 3 and rising node 4, each entered at node 2, so that one or two stages
* shape the edge into the node read. Only that node's stage carries an arbiter, because every other
* arbiter sits behind its taps and does not load the line. The rising piece runs one stage past its
* arbiter, so that nodes 3 to 5 can time the calibration.
.subckt line3 SIN TIN Q QN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 VDD VSS
X3 SIN TIN S3 T3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 PS2 PT2 VDD VSS stage_rise
X4 S3 T3 S4 T4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 PS3 PT3 VDD VSS stage_fall
XA3 PS3 PT3 Q QN VDD VSS arb_nand
CQ Q VSS 2f
CQN QN VSS 2f
.ends

.subckt line4 SIN TIN Q QN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 VDD VSS
X3 SIN TIN S3 T3 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 PS2 PT2 VDD VSS stage_rise
X4 S3 T3 S4 T4 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 PS3 PT3 VDD VSS stage_fall
X5 S4 T4 S5 T5 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 PS4 PT4 VDD VSS stage_rise
X6 S5 T5 S6 T6 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 PS5 PT5 VDD VSS stage_fall
XA4 PS4 PT4 Q QN VDD VSS arb_nand
CQ Q VSS 2f
CQN QN VSS 2f
.ends

* Supplies and trim word
Vdd vdd 0 {vdd}
Vtrim0 trim0 0 {vdd*c0}
Vtrim1 trim1 0 {vdd*c1}
Vtrim2 trim2 0 {vdd*c2}
Vtrim3 trim3 0 {vdd*c3}
Vtrim4 trim4 0 {vdd*c4}
Vtrimb0 trimb0 0 {vdd*(1-c0)}
Vtrimb1 trimb1 0 {vdd*(1-c1)}
Vtrimb2 trimb2 0 {vdd*(1-c2)}
Vtrimb3 trimb3 0 {vdd*(1-c3)}
Vtrimb4 trimb4 0 {vdd*(1-c4)}

* Drive the pair read at falling node 3; STOP's second edge in the hold checks is set apart
Vstart_3 start_3 0 PULSE(0 {vdd} {tfirst+max(0,-d_3)} {tedge} {tedge} {width} {period})
Vstop_3 stop_3 stop2_3 PULSE(0 {vdd} {tfirst+max(0,d_3)} {tedge} {tedge} {width} {2*period})
Vstop2_3 stop2_3 0 PULSE(0 {vdd} {tfirst+max(0,-d_3)+period+e_3} {tedge} {tedge} {width} {2*period})
Xl3 start_3 stop_3 q_3 qn_3 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 vdd 0 line3

* Drive the pair read at rising node 4
Vstart_4 start_4 0 PULSE(0 {vdd} {tfirst+max(0,-d_4)} {tedge} {tedge} {width} {period})
Vstop_4 stop_4 stop2_4 PULSE(0 {vdd} {tfirst+max(0,d_4)} {tedge} {tedge} {width} {2*period})
Vstop2_4 stop2_4 0 PULSE(0 {vdd} {tfirst+max(0,-d_4)+period+e_4} {tedge} {tedge} {width} {2*period})
Xl4 start_4 stop_4 q_4 qn_4 trim0 trim1 trim2 trim3 trim4 trimb0 trimb1 trimb2 trimb3 trimb4 vdd 0 line4

.control
set num_threads=1

* Source timing for the runs that move edges with alter, which needs no reset and so no new parse
let tfirst = 20e-12
let tedge = 30e-12
let period = 100e-9
let width = period/2 - tedge
let period2 = 2*period
let first = 1
let level = 0
let other = 0
let t0 = 0
let t2 = 0

* Declare every value kept across runs
let span = 8e-12
let nsteps = 4
let settle = 0.7e-9
let step = 0
let tstop = 0
let tend = 0
let lev = 0
let vsup = 0
let tmp = 0
let lead = 0
let conv = 0
let nconv = 0
let spacing = 0
let wstart = 0
let wend = 0
let next = 0
let back = 0
let edge = 0
let good = 0
let shift = 0
let code = 0
let trial = 0
let bits = 0
let mean = 0
let step_cal = 0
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
  let moved_lo_{$k} = 0
  let moved_hi_{$k} = 0
  let mid_{$k} = 0
  let later_{$k} = 0
  let win_{$k} = 0
  let off_{$k} = 0
  let check_1_{$k} = 1
  let check_2_{$k} = 1
  let check_3_{$k} = 1
  let swing_1_{$k} = 1
  let swing_2_{$k} = 1
  let swing_3_{$k} = 1
end

* Calibrate the trim with the block's MSB-first search, START far ahead of STOP
echo "arbiter hold: calibrating the trim"
alterparam d_4 = 250p
foreach bit 4 3 2 1 0
  let trial = code + 2^$bit
  let bits = trial
  foreach index 0 1 2 3 4
    let tmp = bits % 2
    alterparam c$index = $&tmp
    if first = 0
      let level = vsup*tmp
      let other = vsup - level
      alter vtrim$index dc = $&level
      alter vtrimb$index dc = $&other
    end
    let bits = floor(bits/2)
  end
  if first = 1
    reset
    let first = 0
  end
  tran 1p 0.9n 0 5p
  let vsup = v(vdd)[0]
  let lev = 0.5*vsup
  meas tran ts3 when v(xl4.s3)=$&lev cross=1 >> measures.log
  meas tran ts5 when v(xl4.s5)=$&lev cross=1 >> measures.log
  meas tran tt3 when v(xl4.t3)=$&lev cross=1 >> measures.log
  meas tran tt5 when v(xl4.t5)=$&lev cross=1 >> measures.log
  let mean = 0.5e12*((ts5 - ts3) - (tt5 - tt3))
  if 32*mean le 346
    let code = trial
    let step_cal = mean
  end
  destroy all
end
if code = 0
  foreach index 0 1 2 3 4
    alterparam c$index = 0
  end
  reset
  tran 1p 0.9n 0 5p
  meas tran ts3 when v(xl4.s3)=$&lev cross=1 >> measures.log
  meas tran ts5 when v(xl4.s5)=$&lev cross=1 >> measures.log
  meas tran tt3 when v(xl4.t3)=$&lev cross=1 >> measures.log
  meas tran tt5 when v(xl4.t5)=$&lev cross=1 >> measures.log
  let step_cal = 0.5e12*((ts5 - ts3) - (tt5 - tt3))
  destroy all
end
if (code = 0 & 32*step_cal > 346) | code = 31
  echo "arbiter hold: calibration ends at code $&code with the reading on the wrong side"
  let ok_3 = 0
  let ok_4 = 0
end
let bits = code
foreach index 0 1 2 3 4
  let tmp = bits % 2
  alterparam c$index = $&tmp
  let bits = floor(bits/2)
end
alterparam d_4 = 0
echo "arbiter hold: code $&code, step $&step_cal ps"

* Read the line skew at zero source delay
reset
tran 1p 2n 0 10p
foreach k 3 4
  meas tran amax max v(xl{$k}.s{$k}) >> measures.log
  meas tran amin min v(xl{$k}.s{$k}) >> measures.log
  meas tran bmax max v(xl{$k}.t{$k}) >> measures.log
  meas tran bmin min v(xl{$k}.t{$k}) >> measures.log
  if amax < lev | amin > lev | bmax < lev | bmin > lev
    echo "arbiter hold: $k line edges do not reach the arbiter in 2 ns"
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
    let try_{$k} = 0.5*(lo_{$k} + hi_{$k})
  end

  * Move the edges of START and STOP
  foreach k 3 4
    let t0 = tfirst
    let t2 = tfirst
    if try_$k < 0
      let t0 = tfirst - try_$k
    else
      let t2 = tfirst + try_$k
    end
    alter vstart_$k pulse = [ 0 $&vsup $&t0 $&tedge $&tedge $&width $&period ]
    alter vstop_$k pulse = [ 0 $&vsup $&t2 $&tedge $&tedge $&width $&period2 ]
  end
  let tend = tstop - 2e-12
  tran 1p $&tstop 0 5p
  foreach k 3 4
    if ok_$k = 1
      meas tran ta when v(xl{$k}.s{$k})=$&lev cross=1 >> measures.log
      meas tran tb when v(xl{$k}.t{$k})=$&lev cross=1 >> measures.log
      meas tran qend find v(q_{$k}) at=$&tend >> measures.log
      meas tran qnend find v(qn_{$k}) at=$&tend >> measures.log
      let skew_{$k} = tb - ta
      let win_{$k} = qend - qnend
      if abs(win_$k) < lev
        echo "arbiter hold: $k latch undecided at the end of a search run"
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
    echo "arbiter hold: $k bracket does not hold, one end never moved"
    let ok_$k = 0
  end
end
echo "arbiter hold: search done after $&nsteps halvings"

* Take the threshold and the offset from the search, and report the offsets in the log
foreach k 3 4
  let mid_{$k} = 0.5*(lo_{$k} + hi_{$k})
  let off_{$k} = 0.5*(skew_lo_{$k} + skew_hi_{$k})
  let tmp = 1e12*off_{$k}
  echo "arbiter hold: node $k offset $&tmp ps from a 1 ps bracket"
end

* Check hold and reset: 10 MS/s 10 ps and 1 ps either side, then a short train, winners alternating
foreach mode 1 2 3
  let spacing = 100e-9
  let nconv = 2
  let shift = 10e-12
  if $mode = 2
    let shift = 1e-12
  end
  if $mode = 3
    * High and low phases each about as long as the shortest pulse that crosses the line, with margin
    let spacing = 400e-12
    if vsup < 1.14
      let spacing = 600e-12
    end
    if vsup > 1.26
      let spacing = 300e-12
    end
    let nconv = 8
  end
  echo "arbiter hold: hold check $mode, $&nconv conversions every $&spacing s, $&shift s from the offset"
  alterparam period = $&spacing
  foreach k 3 4
    let tmp = mid_{$k} + shift
    alterparam d_{$k} = $&tmp
    let tmp = mid_{$k} - shift
    alterparam e_{$k} = $&tmp
  end
  reset
  let tmp = 0
  foreach k 3 4
    let lead = ta0_$k
    if mid_$k < 0
      let lead = ta0_$k - mid_$k
    end
    if lead > tmp
      let tmp = lead
    end
  end
  let tmp = tmp + nconv*spacing + 200e-12
  if $mode = 3
    tran 1p $&tmp 0 5p
  else
    tran 1p $&tmp 0 500p
  end
  foreach k 3 4
    if ok_$k = 0
      let check_{$mode}_{$k} = 0
    end
    let conv = 1
    while conv <= nconv & ok_$k = 1
      * The window of a conversion runs from its tap edges to the next conversion's tap edges
      let good = 1
      let edge = 2*conv - 1
      foreach name pa pb ppa ppb ta tb na nb
        let $name = -1
      end
      meas tran pa when v(xl{$k}.ps{$k})=$&lev rise=$&conv >> measures.log
      meas tran pb when v(xl{$k}.pt{$k})=$&lev rise=$&conv >> measures.log
      meas tran ppa when v(xl{$k}.ps{$k})=$&lev fall=$&conv >> measures.log
      meas tran ppb when v(xl{$k}.pt{$k})=$&lev fall=$&conv >> measures.log
      meas tran ta when v(xl{$k}.s{$k})=$&lev cross=$&edge >> measures.log
      meas tran tb when v(xl{$k}.t{$k})=$&lev cross=$&edge >> measures.log
      if pa < 0 | pb < 0 | ppa < 0 | ppb < 0 | ta < 0 | tb < 0
        echo "arbiter hold: $k conversion $&conv of check $mode has taps or line nodes that do not swing"
        let swing_{$mode}_{$k} = 0
        let good = 0
        let check_{$mode}_{$k} = 0
        break
      end
      let wstart = pa - 20e-12
      if pb < pa
        let wstart = pb - 20e-12
      end
      let back = ppa
      if ppb < ppa
        let back = ppb
      end
      let wend = wstart + spacing
      if conv < nconv
        let next = conv + 1
        meas tran na when v(xl{$k}.ps{$k})=$&lev rise=$&next >> measures.log
        meas tran nb when v(xl{$k}.pt{$k})=$&lev rise=$&next >> measures.log
        let wend = na - 20e-12
        if nb < na
          let wend = nb - 20e-12
        end
        if na < 0 | nb < 0
          echo "arbiter hold: $k conversion $&next of check $mode never reaches the arbiter"
          let good = 0
        end
      end
      let skew_{$k} = tb - ta
      set winner = qn
      set loser = q
      if skew_$k > off_$k
        set winner = q
        set loser = qn
      end

      * At 1 ps from the offset either side may win, so the winner is the output that rose
      if $mode = 2
        meas tran qearly find v(q_{$k}) at=$&back >> measures.log
        if qearly > lev
          set winner = q
          set loser = qn
        else
          set winner = qn
          set loser = q
        end
      end
      meas tran wstartval find v({$winner}_{$k}) at=$&wstart >> measures.log
      meas tran wmax max v({$winner}_{$k}) from=$&wstart to=$&back >> measures.log
      meas tran lmax max v({$loser}_{$k}) from=$&wstart to=$&wend >> measures.log
      if wstartval > lev
        echo "arbiter hold: $k conversion $&conv of check $mode starts with its winner high"
        let good = 0
      end
      if wmax < lev
        echo "arbiter hold: $k conversion $&conv of check $mode has no winner before its inputs return"
        let good = 0
      end
      if lmax > 0.25*vsup
        echo "arbiter hold: $k conversion $&conv of check $mode raises the losing output"
        let good = 0
      end
      if good = 1
        meas tran tw when v({$winner}_{$k})=$&lev rise=1 td=$&wstart >> measures.log
        meas tran wmin min v({$winner}_{$k}) from=$&tw to=$&back >> measures.log
        meas tran qidle find v(q_{$k}) at=$&wend >> measures.log
        meas tran qnidle find v(qn_{$k}) at=$&wend >> measures.log
        if wmin < 0.4*vsup
          echo "arbiter hold: $k conversion $&conv of check $mode drops the winning output"
          let good = 0
        end
        if qidle > 0.25*vsup | qnidle > 0.25*vsup
          echo "arbiter hold: $k conversion $&conv of check $mode does not return to idle before the next one"
          let good = 0
        end
      end
      if good = 0
        let check_{$mode}_{$k} = 0
      end
      let conv = conv + 1
    end
  end
  destroy all
end

* Print the hold checks over both nodes, unless a line node never swung
if ok_3 = 1 & ok_4 = 1 & swing_1_3 = 1 & swing_1_4 = 1 & swing_2_3 = 1 & swing_2_4 = 1
  let holds_10msps = check_1_3 * check_1_4 * check_2_3 * check_2_4
  print holds_10msps
end
if ok_3 = 1 & ok_4 = 1 & swing_3_3 = 1 & swing_3_4 = 1
  let holds_train = check_3_3 * check_3_4
  print holds_train
end
.endc
.end
