quant_thresholds: eight avel_comp on avel_ladder, driven by avel_ota2 in f1 and by ideal sources
* ==============================================================================
* quant_thresholds.sp    quantizer thresholds in circuit and on ideal sources
* ==============================================================================

.param period = 160n
.param edge   = 0.2n
.param unit   = 3.5
.param cwire  = 30f
.param release = 4n
.param cmc0   = 0.73
.param ocm0   = 0.9
.param target = 0
.param ideal1 = 0
.param ideal2 = 0
.param ideal3 = 0
.param ideal4 = 0
.param ideal5 = 0
.param ideal6 = 0
.param ideal7 = 0
.param ideal8 = 0
.param ideal_clock = 1
.csparam full = {vdd}

* ---- supply and reference ----------------------------------------------------
* The reference diode stands for the ibias pin of avel_dsm, with the 10 uA
* drawn out of it.

VSUPPLY vdd  0 {vdd}
XREF1   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF2   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF3   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF4   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
IREF    vbp  0 10u

* ---- clocks ------------------------------------------------------------------
* A decision is one transient of 84 ns from the end of an f2 in reset. rst
* falls at 4 ns, the input steps at 5 ns, f1 runs from 5 ns to 81 ns, and the
* comparators latch as f1 falls. The warm-up runs the same clocks for twelve
* periods with rst held, so that the CMFB reaches its own steady state.

VF2     f2   0 pulse({vdd} 0 3n {edge} {edge} 81.6n {period})
VF2B    f2b  0 pulse(0 {vdd} 3n {edge} {edge} 81.6n {period})
VF1     f1   0 pulse(0 {vdd} 5n {edge} {edge} 75.8n {period})
VF1B    f1b  0 pulse({vdd} 0 5n {edge} {edge} 75.8n {period})
VLATCH  latch 0 pulse(0 {vdd} 81n {edge} {edge} 40n {period})
VLATCHI latchi 0 pulse(0 {vdd * ideal_clock} 81n {edge} {edge} 40n {period})
VRST    rst  0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
VRSTB   rstb 0 pwl(0 0 {release} 0 {release + edge} {vdd})

* ---- second integrator -------------------------------------------------------
* The input X steps through Cx into the virtual grounds 1 ns after the reset
* switches open, so Y2 moves by X * Cx / Cf2 = target. Cy stands on a held o1
* and Cyi on VCM, as in f1.

VXP     xp   0 pwl(0 {vdd/2} {release + 1n} {vdd/2} {release + 1n + edge} {vdd/2 + target})
VXM     xm   0 pwl(0 {vdd/2} {release + 1n} {vdd/2} {release + 1n + edge} {vdd/2 - target})
VO1     o1   0 {vdd/2}

XOTA2   vp2 vm2 o2p o2m vcm vbp rst rstb f1 f1b f2 f2b vdd 0 avel_ota2
XCXP    xp   vp2 sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} mult=2 m=2
XCXM    xm   vm2 sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} mult=2 m=2
XCYP    o1   vp2 sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} mult=2 m=2
XCYM    o1   vm2 sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} mult=2 m=2
XCYIP   vcm  vp2 sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} mult=2 m=2
XCYIM   vcm  vm2 sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} mult=2 m=2
XCF2P   vp2  o2m sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} mult=4 m=4
XCF2M   vm2  o2p sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} mult=4 m=4
CWIREP  o2p  0 {cwire}
CWIREM  o2m  0 {cwire}

* ---- bank on OTA2 ------------------------------------------------------------
* Comparator i takes taps 16 + k and 16 - k with k = 2i - 9, so its threshold
* on Y2 is k * VDD/16. OTA2 takes VCM from tap 16.

XLADDER t9 t11 t13 t15 t17 t19 t21 t23 vcm vdd 0 avel_ladder
XCOMP1  o2p o2m t9  t23 latch q1 qb1 vdd 0 avel_comp
XCOMP2  o2p o2m t11 t21 latch q2 qb2 vdd 0 avel_comp
XCOMP3  o2p o2m t13 t19 latch q3 qb3 vdd 0 avel_comp
XCOMP4  o2p o2m t15 t17 latch q4 qb4 vdd 0 avel_comp
XCOMP5  o2p o2m t17 t15 latch q5 qb5 vdd 0 avel_comp
XCOMP6  o2p o2m t19 t13 latch q6 qb6 vdd 0 avel_comp
XCOMP7  o2p o2m t21 t11 latch q7 qb7 vdd 0 avel_comp
XCOMP8  o2p o2m t23 t9  latch q8 qb8 vdd 0 avel_comp

* ---- bank on ideal sources ---------------------------------------------------
* A second ladder and eight comparators, each on its own ideal source at
* VDD/2, so the eight searches run together and only the taps take a kick.
* Their clock stops once their searches end, which shortens the later runs.

XLADDERI u9 u11 u13 u15 u17 u19 u21 u23 ucm vdd 0 avel_ladder
VIP1    a1 0 {vdd/2 + ideal1/2}
VIM1    b1 0 {vdd/2 - ideal1/2}
VIP2    a2 0 {vdd/2 + ideal2/2}
VIM2    b2 0 {vdd/2 - ideal2/2}
VIP3    a3 0 {vdd/2 + ideal3/2}
VIM3    b3 0 {vdd/2 - ideal3/2}
VIP4    a4 0 {vdd/2 + ideal4/2}
VIM4    b4 0 {vdd/2 - ideal4/2}
VIP5    a5 0 {vdd/2 + ideal5/2}
VIM5    b5 0 {vdd/2 - ideal5/2}
VIP6    a6 0 {vdd/2 + ideal6/2}
VIM6    b6 0 {vdd/2 - ideal6/2}
VIP7    a7 0 {vdd/2 + ideal7/2}
VIM7    b7 0 {vdd/2 - ideal7/2}
VIP8    a8 0 {vdd/2 + ideal8/2}
VIM8    b8 0 {vdd/2 - ideal8/2}
XIDEAL1 a1 b1 u9  u23 latchi p1 pb1 vdd 0 avel_comp
XIDEAL2 a2 b2 u11 u21 latchi p2 pb2 vdd 0 avel_comp
XIDEAL3 a3 b3 u13 u19 latchi p3 pb3 vdd 0 avel_comp
XIDEAL4 a4 b4 u15 u17 latchi p4 pb4 vdd 0 avel_comp
XIDEAL5 a5 b5 u17 u15 latchi p5 pb5 vdd 0 avel_comp
XIDEAL6 a6 b6 u19 u13 latchi p6 pb6 vdd 0 avel_comp
XIDEAL7 a7 b7 u21 u11 latchi p7 pb7 vdd 0 avel_comp
XIDEAL8 a8 b8 u23 u9  latchi p8 pb8 vdd 0 avel_comp

* ---- start -------------------------------------------------------------------
* The SC CMFB has no DC path, so CMC and the outputs start from the values
* that the warm-up leaves at the end of an f2.

.ic v(xota2.cmc)={cmc0} v(o2p)={ocm0} v(o2m)={ocm0}
.option method=gear

* ---- search ------------------------------------------------------------------
* Every threshold is found by successive approximation on the target Y2.
* The bank on OTA2 first decides at the nine points (2j - 8) * VDD/16, which
* bracket each threshold between its neighbours' midpoints and must give a
* clean thermometer code. The two end points lie at 9 * VDD/16 instead,
* because OTA2 falls short of its target near full swing and a common-mode
* error pushes the outer thresholds out. Eight halvings per threshold follow,
* 0.88 mV at 1.8 V and 1.32 mV for the two outer thresholds. A threshold is the mean of the Y2 read at the latch instant on
* either side of it. The ideal bank checks its brackets on the first two
* runs and halves on the next eight, alongside. A bracket that fails leaves
* error_lsb unprinted.

.control
setplot const
let lsb       = full / 8
let sixteenth = full / 16
let half      = full / 2
let runs      = 0

* warm-up in reset
alterparam release = 1
reset
tran 0.5n 1.922u
let common = (v(o2p) + v(o2m)) / 2
meas tran cmc_early find v(xota2.cmc) at=1.282u
meas tran cmc_late  find v(xota2.cmc) at=1.922u
meas tran common_late find common at=1.922u
let settle = 1000 * abs(cmc_late - cmc_early)
set settle_text = "$&settle"
set cmc_text    = "$&cmc_late"
set common_text = "$&common_late"
destroy all
setplot const
alterparam cmc0 = $cmc_text
alterparam ocm0 = $common_text
alterparam release = 4n
let runs = runs + 1
let cmfb_settle_mv = $settle_text

* search state
let low        = vector(8)
let high       = vector(8)
let y2_low     = vector(8)
let y2_high    = vector(8)
let ideal_low  = vector(8)
let ideal_high = vector(8)
let fired      = vector(8)
let ideal_fired = vector(8)
let circuit_ok = 1
let ideal_ok   = 1
let cm_worst   = 0
let index = 0
while index < 8
  let ideal_low[index]  = (2 * index - 8) * sixteenth
  let ideal_high[index] = (2 * index - 6) * sixteenth
  let index = index + 1
end

let point    = 0
let step     = 0
let halving  = 0
let searched = 0
let finished = 0
while finished = 0

  * targets
  if point < 9
    let y2_target = (2 * point - 8) * sixteenth
    if point = 0
      let y2_target = -9 * sixteenth
    end
    if point = 8
      let y2_target = 9 * sixteenth
    end
  else
    let y2_target = (low[searched] + high[searched]) / 2
  end
  alterparam target = $&y2_target
  let index = 0
  while index < 8
    if step = 0
      let value = ideal_low[index]
    else
      if step = 1
        let value = ideal_high[index]
      else
        let value = (ideal_low[index] + ideal_high[index]) / 2
      end
    end
    let number = index + 1
    set number = "$&number"
    alterparam ideal$number = $&value
    let index = index + 1
  end

  * one decision
  reset
  tran 0.5n 84n
  let y2     = v(o2p) - v(o2m)
  let common = (v(o2p) + v(o2m)) / 2 - v(vcm)
  meas tran y2_latch     find y2     at=80.9n
  meas tran common_latch find common at=80.9n
  set y2_text     = "$&y2_latch"
  set common_text = "$&common_latch"
  meas tran q1 find v(q1) at=83.9n
  set q1 = "$&q1"
  meas tran q2 find v(q2) at=83.9n
  set q2 = "$&q2"
  meas tran q3 find v(q3) at=83.9n
  set q3 = "$&q3"
  meas tran q4 find v(q4) at=83.9n
  set q4 = "$&q4"
  meas tran q5 find v(q5) at=83.9n
  set q5 = "$&q5"
  meas tran q6 find v(q6) at=83.9n
  set q6 = "$&q6"
  meas tran q7 find v(q7) at=83.9n
  set q7 = "$&q7"
  meas tran q8 find v(q8) at=83.9n
  set q8 = "$&q8"
  meas tran p1 find v(p1) at=83.9n
  set p1 = "$&p1"
  meas tran p2 find v(p2) at=83.9n
  set p2 = "$&p2"
  meas tran p3 find v(p3) at=83.9n
  set p3 = "$&p3"
  meas tran p4 find v(p4) at=83.9n
  set p4 = "$&p4"
  meas tran p5 find v(p5) at=83.9n
  set p5 = "$&p5"
  meas tran p6 find v(p6) at=83.9n
  set p6 = "$&p6"
  meas tran p7 find v(p7) at=83.9n
  set p7 = "$&p7"
  meas tran p8 find v(p8) at=83.9n
  set p8 = "$&p8"
  destroy all
  setplot const
  let runs = runs + 1
  let fired[0] = $q1 gt half
  let fired[1] = $q2 gt half
  let fired[2] = $q3 gt half
  let fired[3] = $q4 gt half
  let fired[4] = $q5 gt half
  let fired[5] = $q6 gt half
  let fired[6] = $q7 gt half
  let fired[7] = $q8 gt half
  let ideal_fired[0] = $p1 gt half
  let ideal_fired[1] = $p2 gt half
  let ideal_fired[2] = $p3 gt half
  let ideal_fired[3] = $p4 gt half
  let ideal_fired[4] = $p5 gt half
  let ideal_fired[5] = $p6 gt half
  let ideal_fired[6] = $p7 gt half
  let ideal_fired[7] = $p8 gt half
  if abs($common_text) > abs(cm_worst)
    let cm_worst = $common_text
  end

  * ideal bank
  if step < 10
    let index = 0
    while index < 8
      if step = 0
        if ideal_fired[index]
          let ideal_ok = 0
        end
      else
        if step = 1
          if ideal_fired[index] = 0
            let ideal_ok = 0
          end
        else
          if ideal_fired[index]
            let ideal_high[index] = (ideal_low[index] + ideal_high[index]) / 2
          else
            let ideal_low[index] = (ideal_low[index] + ideal_high[index]) / 2
          end
        end
      end
      let index = index + 1
    end
  end

  * bank on OTA2
  if point < 9
    echo "bracket $&point: y2 $y2_text, outputs $q1 $q2 $q3 $q4 $q5 $q6 $q7 $q8"
    let index = 0
    while index < 8
      if index < point
        if fired[index] = 0
          let circuit_ok = 0
        end
      else
        if fired[index]
          let circuit_ok = 0
        end
      end
      let index = index + 1
    end
    if point > 0
      let high[point - 1]    = y2_target
      let y2_high[point - 1] = $y2_text
    end
    if point < 8
      let low[point]    = y2_target
      let y2_low[point] = $y2_text
    end
    let point = point + 1
  else
    if fired[searched]
      let high[searched]    = y2_target
      let y2_high[searched] = $y2_text
    else
      let low[searched]    = y2_target
      let y2_low[searched] = $y2_text
    end
    let halving = halving + 1
    if halving = 8
      let halving  = 0
      let searched = searched + 1
      if searched = 8
        let finished = 1
      end
    end
  end
  let step = step + 1
  if step = 10
    alterparam ideal_clock = 0
  end
end

* ---- figures -----------------------------------------------------------------

let threshold = 1000 * (y2_low + y2_high) / 2
let ideal     = 1000 * (ideal_low + ideal_high) / 2
let error     = 0
let ideal_error = 0
let difference  = 0
let index = 0
while index < 8
  let nominal = 1000 * (2 * index - 7) * sixteenth
  if abs(threshold[index] - nominal) > error
    let error = abs(threshold[index] - nominal)
  end
  if abs(ideal[index] - nominal) > ideal_error
    let ideal_error = abs(ideal[index] - nominal)
  end
  if abs(threshold[index] - ideal[index]) > difference
    let difference = abs(threshold[index] - ideal[index])
  end
  let index = index + 1
end
let threshold1_mv = threshold[0]
let threshold2_mv = threshold[1]
let threshold3_mv = threshold[2]
let threshold4_mv = threshold[3]
let threshold5_mv = threshold[4]
let threshold6_mv = threshold[5]
let threshold7_mv = threshold[6]
let threshold8_mv = threshold[7]
let ideal_threshold1_mv = ideal[0]
let ideal_threshold2_mv = ideal[1]
let ideal_threshold3_mv = ideal[2]
let ideal_threshold4_mv = ideal[3]
let ideal_threshold5_mv = ideal[4]
let ideal_threshold6_mv = ideal[5]
let ideal_threshold7_mv = ideal[6]
let ideal_threshold8_mv = ideal[7]
let o2_cm_mv = 1000 * cm_worst
let source_difference_mv = difference
let ideal_error_lsb = ideal_error / (1000 * lsb)

if circuit_ok
  print threshold1_mv threshold2_mv threshold3_mv threshold4_mv
  print threshold5_mv threshold6_mv threshold7_mv threshold8_mv
  let error_lsb = error / (1000 * lsb)
  print error_lsb
else
  echo "a bracket of the bank on OTA2 gave a wrong code, so error_lsb is not printed"
end
if ideal_ok
  print ideal_threshold1_mv ideal_threshold2_mv ideal_threshold3_mv ideal_threshold4_mv
  print ideal_threshold5_mv ideal_threshold6_mv ideal_threshold7_mv ideal_threshold8_mv
  print ideal_error_lsb
else
  echo "a bracket of the ideal bank gave a wrong decision, so its thresholds are not printed"
end
if circuit_ok and ideal_ok
  print source_difference_mv
end
print o2_cm_mv cmfb_settle_mv
echo "runs: $&runs transients, a warm-up of 12 periods and decisions of 84 ns"
rusage time
.endc

.end
