* Arbiter bench on START and STOP lines

* Set the stimulus timing
.param tfirst = 20p
.param tedge = 30p
.param period = 100n
* Flat top shortened by one edge, so that high and low phases are each half the period at mid-swing
.param width = {period/2-tedge}
.param d_nand = 0 d_nand2 = 0 d_nor = 0 d_nor2 = 0

* Build six stages of both lines, with an arbiter on every node and trim code 16
.subckt line_pair SIN TIN S3 T3 S4 T4 Q3 QN3 Q4 QN4 TRIMMID VDD VSS
X1 SIN TIN S1 T1 VSS VSS VSS VSS TRIMMID TAPS1 TAPT1 VDD VSS stage_rise
X2 S1 T1 S2 T2 VSS VSS VSS VSS TRIMMID TAPS2 TAPT2 VDD VSS stage_fall
X3 S2 T2 S3 T3 VSS VSS VSS VSS TRIMMID TAPS3 TAPT3 VDD VSS stage_rise
X4 S3 T3 S4 T4 VSS VSS VSS VSS TRIMMID TAPS4 TAPT4 VDD VSS stage_fall
X5 S4 T4 S5 T5 VSS VSS VSS VSS TRIMMID TAPS5 TAPT5 VDD VSS stage_rise
X6 S5 T5 S6 T6 VSS VSS VSS VSS TRIMMID TAPS6 TAPT6 VDD VSS stage_fall
XA1 S1 T1 Q1 QN1 VDD VSS arb_nor
XA2 S2 T2 Q2 QN2 VDD VSS arb_nand
XA3 S3 T3 Q3 QN3 VDD VSS arb_nor
XA4 S4 T4 Q4 QN4 VDD VSS arb_nand
XA5 S5 T5 Q5 QN5 VDD VSS arb_nor
CQ1 Q1 VSS 2f
CQN1 QN1 VSS 2f
CQ2 Q2 VSS 2f
CQN2 QN2 VSS 2f
CQ3 Q3 VSS 2f
CQN3 QN3 VSS 2f
CQ4 Q4 VSS 2f
CQN4 QN4 VSS 2f
CQ5 Q5 VSS 2f
CQN5 QN5 VSS 2f
.ends

* Feed the supplies
Vdd vdd 0 {vdd}
Vtrim trim_mid 0 {vdd}

* Drive the NAND pair, read at rising node 4
Vstart_nand start_nand 0 PULSE(0 {vdd} {tfirst+max(0,-d_nand)} {tedge} {tedge} {width} {period})
Vstop_nand stop_nand stop2_nand PULSE(0 {vdd} {tfirst+max(0,d_nand)} {tedge} {tedge} {width} {2*period})
Vstop2_nand stop2_nand 0 PULSE(0 {vdd} {tfirst+max(0,-d_nand)+period+d_nand2} {tedge} {tedge} {width} {2*period})
Xnand start_nand stop_nand s3_nand t3_nand a_nand b_nand q3_nand qn3_nand q_nand qn_nand trim_mid vdd 0 line_pair

* Drive the NOR pair, read at falling node 3
Vstart_nor start_nor 0 PULSE(0 {vdd} {tfirst+max(0,-d_nor)} {tedge} {tedge} {width} {period})
Vstop_nor stop_nor stop2_nor PULSE(0 {vdd} {tfirst+max(0,d_nor)} {tedge} {tedge} {width} {2*period})
Vstop2_nor stop2_nor 0 PULSE(0 {vdd} {tfirst+max(0,-d_nor)+period+d_nor2} {tedge} {tedge} {width} {2*period})
Xnor start_nor stop_nor a_nor b_nor s4_nor t4_nor q_nor qn_nor q4_nor qn4_nor trim_mid vdd 0 line_pair

* Seed the idle line levels, so that each operating point converges without gmin stepping
.nodeset v(xnand.s1)={vdd} v(xnand.t1)={vdd} v(xnand.s2)=0 v(xnand.t2)=0 v(s3_nand)={vdd} v(t3_nand)={vdd}
.nodeset v(a_nand)=0 v(b_nand)=0 v(xnand.s5)={vdd} v(xnand.t5)={vdd} v(xnand.s6)=0 v(xnand.t6)=0
.nodeset v(xnor.s1)={vdd} v(xnor.t1)={vdd} v(xnor.s2)=0 v(xnor.t2)=0 v(a_nor)={vdd} v(b_nor)={vdd}
.nodeset v(s4_nor)=0 v(t4_nor)=0 v(xnor.s5)={vdd} v(xnor.t5)={vdd} v(xnor.s6)=0 v(xnor.t6)=0

.control
set num_threads=1

* Declare every value kept across runs
let tfirst = 20e-12
let span = 25e-12
let nsteps = 11
let settle = 1.0e-9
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
let guard = 0
let good = 0
let shift = 0
foreach flav nand nor
  let ok_{$flav} = 1
  let ta0_{$flav} = 0
  let tb0_{$flav} = 0
  let skew_{$flav} = 0
  let lo_{$flav} = 0
  let hi_{$flav} = 0
  let skew_lo_{$flav} = 0
  let skew_hi_{$flav} = 0
  let try_{$flav} = 0
  let mid_{$flav} = 0
  let later_{$flav} = 0
  let win_{$flav} = 0
  let res2_{$flav} = 0
  let res10_{$flav} = 0
  let slope_start_{$flav} = 0
  let slope_stop_{$flav} = 0
  let off_{$flav} = 0
  let check_1_{$flav} = 1
  let swing_1_{$flav} = 1
  let swing_2_{$flav} = 1
  let check_2_{$flav} = 1
end

* Read the line skew at zero source delay
echo "arbiter bench: line skew at zero source delay"
tran 1p 2n 0 10p
let vsup = v(vdd)[0]
let lev = 0.5*vsup
foreach flav nand nor
  meas tran amax max v(a_{$flav}) >> measures.log
  meas tran amin min v(a_{$flav}) >> measures.log
  meas tran bmax max v(b_{$flav}) >> measures.log
  meas tran bmin min v(b_{$flav}) >> measures.log
  if amax < lev | amin > lev | bmax < lev | bmin > lev
    echo "arbiter bench: $flav line edges do not reach the arbiter in 2 ns"
    let ok_$flav = 0
  else
    meas tran ta when v(a_{$flav})=$&lev cross=1 >> measures.log
    meas tran tb when v(b_{$flav})=$&lev cross=1 >> measures.log
    let ta0_{$flav} = ta
    let tb0_{$flav} = tb
    let tmp = tb - ta
    let lo_{$flav} = 0 - tmp - span
    let hi_{$flav} = 0 - tmp + span
  end
end
destroy all

* Stop each search run once the later edge has had time to resolve
foreach flav nand nor
  if ok_$flav = 1
    let tmp = ta0_$flav
    if lo_$flav < 0
      let tmp = ta0_$flav - lo_$flav
    end
    if tmp + settle > tstop
      let tstop = tmp + settle
    end
    let tmp = tb0_$flav
    if hi_$flav > 0
      let tmp = tb0_$flav + hi_$flav
    end
    if tmp + settle > tstop
      let tstop = tmp + settle
    end
  end
end

* Try both bracket ends, then halve each bracket
let step = -2
while step < nsteps
  if ok_nand = 0 & ok_nor = 0
    break
  end
  foreach flav nand nor
    let tmp = 0.5*(lo_{$flav} + hi_{$flav})
    if step = -2
      let tmp = lo_$flav
    end
    if step = -1
      let tmp = hi_$flav
    end
    let try_{$flav} = tmp
    alterparam d_{$flav} = $&tmp
  end
  reset
  let tend = tstop - 2e-12
  tran 1p $&tstop 0 5p
  foreach flav nand nor
    if ok_$flav = 1
      meas tran amax max v(a_{$flav}) >> measures.log
      meas tran amin min v(a_{$flav}) >> measures.log
      meas tran bmax max v(b_{$flav}) >> measures.log
      meas tran bmin min v(b_{$flav}) >> measures.log
      if amax < lev | amin > lev | bmax < lev | bmin > lev
        echo "arbiter bench: $flav line edges lost during the search"
        let ok_$flav = 0
      end
    end
    if ok_$flav = 1
      meas tran ta when v(a_{$flav})=$&lev cross=1 >> measures.log
      meas tran tb when v(b_{$flav})=$&lev cross=1 >> measures.log
      meas tran qend find v(q_{$flav}) at=$&tend >> measures.log
      meas tran qnend find v(qn_{$flav}) at=$&tend >> measures.log
      let skew_{$flav} = tb - ta
      let win_{$flav} = qend - qnend
      if step < 0 & abs(win_$flav) < lev
        echo "arbiter bench: $flav undecided at a bracket end"
        let ok_$flav = 0
      end
      if step = -2 & win_$flav > 0
        echo "arbiter bench: $flav bracket does not hold, A wins at its low end"
        let ok_$flav = 0
      end
      if step = -1 & win_$flav < 0
        echo "arbiter bench: $flav bracket does not hold, B wins at its high end"
        let ok_$flav = 0
      end
      if win_$flav > 0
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
echo "arbiter bench: search done after $&nsteps halvings"

* Print the offsets
foreach flav nand nor
  let mid_{$flav} = 0.5*(lo_{$flav} + hi_{$flav})
  let off_{$flav} = 0.5*(skew_lo_{$flav} + skew_hi_{$flav})
  if ok_$flav = 1
    let {$flav}_offset_ps = 1e12*off_{$flav}
    print {$flav}_offset_ps
  end
end
if ok_nand = 1 & ok_nor = 1
  let offset_diff_ps = abs(nand_offset_ps - nor_offset_ps)
  print offset_diff_ps
end

* Time the decision at 2 ps and 10 ps from each offset
foreach shift_ps 2 -2 10 -10
  echo "arbiter bench: resolution at $shift_ps ps from the offset"
  let shift = $shift_ps * 1e-12
  foreach flav nand nor
    let tmp = mid_{$flav} + shift
    alterparam d_{$flav} = $&tmp
  end
  reset
  let tmp = tstop + 1e-9
  tran 1p $&tmp 0 2p
  foreach flav nand nor
    if ok_$flav = 1
      meas tran ta when v(a_{$flav})=$&lev cross=1 >> measures.log
      meas tran tb when v(b_{$flav})=$&lev cross=1 >> measures.log
      let later_{$flav} = ta
      if tb > ta
        let later_{$flav} = tb
      end
      if shift > 0
        meas tran wmax max v(q_{$flav}) >> measures.log
        meas tran lmax max v(qn_{$flav}) >> measures.log
      else
        meas tran wmax max v(qn_{$flav}) >> measures.log
        meas tran lmax max v(q_{$flav}) >> measures.log
      end
      if wmax < lev | lmax > lev
        echo "arbiter bench: $flav picks the wrong winner at $shift_ps ps"
        let ok_$flav = 0
      end
    end
    if ok_$flav = 1
      if shift > 0
        meas tran tw when v(q_{$flav})=$&lev rise=1 >> measures.log
      else
        meas tran tw when v(qn_{$flav})=$&lev rise=1 >> measures.log
      end
      let tmp = tw - later_$flav
      if abs(shift) < 5e-12 & tmp > res2_$flav
        let res2_{$flav} = tmp
      end
      if abs(shift) > 5e-12 & tmp > res10_$flav
        let res10_{$flav} = tmp
      end
      if shift > 1e-12 & shift < 3e-12
        let tmp = 0.2*vsup
        meas tran a20 when v(a_{$flav})=$&tmp cross=1 >> measures.log
        meas tran b20 when v(b_{$flav})=$&tmp cross=1 >> measures.log
        let tmp = 0.8*vsup
        meas tran a80 when v(a_{$flav})=$&tmp cross=1 >> measures.log
        meas tran b80 when v(b_{$flav})=$&tmp cross=1 >> measures.log
        let slope_start_{$flav} = abs(a80 - a20)
        let slope_stop_{$flav} = abs(b80 - b20)
      end
    end
  end
  destroy all
end

* Print resolution times and edge slopes
foreach flav nand nor
  if ok_$flav = 1
    let {$flav}_resolve_ps = 1e12*res2_{$flav}
    let {$flav}_resolve10_ps = 1e12*res10_{$flav}
    let {$flav}_start_slope_ps = 1e12*slope_start_{$flav}
    let {$flav}_stop_slope_ps = 1e12*slope_stop_{$flav}
    print {$flav}_resolve_ps {$flav}_resolve10_ps {$flav}_start_slope_ps {$flav}_stop_slope_ps
  end
end

* Check hold and reset at 10 MS/s, then a short-pulse train, with alternating winners
foreach mode 1 2
  if $mode = 1
    let spacing = 100e-9
    let nconv = 2
    echo "arbiter bench: hold check, 2 conversions at 10 MS/s"
  else
    * High and low phases each as long as the shortest pulse that crosses the line, with margin
    let spacing = 400e-12
    if vsup < 1.14
      let spacing = 600e-12
    end
    if vsup > 1.26
      let spacing = 300e-12
    end
    let nconv = 8
    echo "arbiter bench: train check, 8 conversions every $&spacing s"
  end
  let guard = 0.25*spacing
  if guard > 250e-12
    let guard = 250e-12
  end
  alterparam period = $&spacing
  foreach flav nand nor
    let tmp = mid_{$flav} + 10e-12
    alterparam d_{$flav} = $&tmp
    let tmp = mid_{$flav} - 10e-12
    alterparam d_{$flav}2 = $&tmp
  end
  reset
  let tmp = 0
  foreach flav nand nor
    let lead = ta0_$flav
    if mid_$flav < 0
      let lead = ta0_$flav - mid_$flav
    end
    if lead > tmp
      let tmp = lead
    end
  end
  let tmp = tmp + nconv*spacing - guard + 20e-12
  if $mode = 1
    tran 1p $&tmp 0 500p
  else
    tran 1p $&tmp 0 2p
  end
  foreach flav nand nor
    if ok_$flav = 0
      let check_{$mode}_{$flav} = 0
    end
    let lead = ta0_$flav
    if mid_$flav < 0
      let lead = ta0_$flav - mid_$flav
    end
    let conv = 1
    while conv <= nconv & ok_$flav = 1
      let wstart = lead + (conv - 1)*spacing - guard
      if wstart < 2e-12
        let wstart = 2e-12
      end
      * Every conversion, the last one too, has until the guard before the next one to reset
      let wend = wstart + spacing
      let good = 1
      foreach pin a b
        meas tran pmax max v({$pin}_{$flav}) from=$&wstart to=$&wend >> measures.log
        meas tran pmin min v({$pin}_{$flav}) from=$&wstart to=$&wend >> measures.log
        meas tran pstart find v({$pin}_{$flav}) at=$&wstart >> measures.log
        meas tran pend find v({$pin}_{$flav}) at=$&wend >> measures.log
        if pmax < 0.85*vsup | pmin > 0.15*vsup | (pstart - lev)*(pend - lev) < 0
          let good = 0
        end
      end
      if good = 0
        echo "arbiter bench: $flav conversion $&conv of check $mode has inputs that do not swing rail to rail"
        let swing_{$mode}_{$flav} = 0
      end
      if good = 1
        meas tran ta when v(a_{$flav})=$&lev cross=1 td=$&wstart >> measures.log
        meas tran tb when v(b_{$flav})=$&lev cross=1 td=$&wstart >> measures.log
        meas tran tta when v(a_{$flav})=$&lev cross=2 td=$&wstart >> measures.log
        meas tran ttb when v(b_{$flav})=$&lev cross=2 td=$&wstart >> measures.log
        let skew_{$flav} = tb - ta
        let tmp = tta
        if ttb < tmp
          let tmp = ttb
        end
        set winner = qn
        set loser = q
        if skew_$flav > off_$flav
          set winner = q
          set loser = qn
        end
        meas tran wmax max v({$winner}_{$flav}) from=$&wstart to=$&tmp >> measures.log
        meas tran lmax max v({$loser}_{$flav}) from=$&wstart to=$&wend >> measures.log
        if wmax < lev
          echo "arbiter bench: $flav conversion $&conv of check $mode has no winner before its inputs return"
          let good = 0
        end
        if lmax > 0.25*vsup
          echo "arbiter bench: $flav conversion $&conv of check $mode raises the losing output"
          let good = 0
        end
      end
      if good = 1
        meas tran wstartval find v({$winner}_{$flav}) at=$&wstart >> measures.log
        if wstartval > lev
          echo "arbiter bench: $flav conversion $&conv of check $mode starts with its winner high"
          let good = 0
        end
      end
      if good = 1
        meas tran tw when v({$winner}_{$flav})=$&lev rise=1 td=$&wstart >> measures.log
        meas tran wmin min v({$winner}_{$flav}) from=$&tw to=$&tmp >> measures.log
        meas tran qidle find v(q_{$flav}) at=$&wend >> measures.log
        meas tran qnidle find v(qn_{$flav}) at=$&wend >> measures.log
        if wmin < 0.4*vsup
          echo "arbiter bench: $flav conversion $&conv of check $mode drops the winning output"
          let good = 0
        end
        if qidle > 0.25*vsup | qnidle > 0.25*vsup
          echo "arbiter bench: $flav conversion $&conv of check $mode does not return to idle"
          let good = 0
        end
      end
      if good = 0
        let check_{$mode}_{$flav} = 0
      end
      let conv = conv + 1
    end
  end
  destroy all
end

* Print the hold checks over both flavours, unless an input never swung
if ok_nand = 1 & ok_nor = 1 & swing_1_nand = 1 & swing_1_nor = 1
  let holds_10msps = check_1_nand * check_1_nor
  print holds_10msps
end
if ok_nand = 1 & ok_nor = 1 & swing_2_nand = 1 & swing_2_nor = 1
  let holds_train = check_2_nand * check_2_nor
  print holds_train
end
.endc
.end
