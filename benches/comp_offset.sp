comp_offset: avel_comp input offset at a zero and at the outer threshold, by successive approximation
* ==============================================================================
* comp_offset.sp    comparator offset by successive approximation
* ==============================================================================

.param edge  = 0.2n
.param diff  = 0
.param level = 0
.param range = 80m
.csparam half      = {vdd/2}
.csparam range     = {range}
.csparam sixteenth = {vdd/16}

* ---- inputs ------------------------------------------------------------------
* The references sit level * VDD/32 either side of VCM, so the threshold is
* level * VDD/16, and the comparator fires when inp - inm exceeds it by its
* own offset. Level 0 is the row's zero threshold. Level 7 is the outer
* threshold, where one device of each pair is nearly off and the offset is
* larger. Each decision is one transient from the precharged state.

VSUPPLY vdd  0 {vdd}
VREFP   refp 0 {vdd/2 + level*vdd/32}
VREFM   refm 0 {vdd/2 - level*vdd/32}
VINP    inp  0 {vdd/2 + diff/2}
VINM    inm  0 {vdd/2 - diff/2}
VCLK    clk  0 pulse(0 {vdd} 2n {edge} {edge} 78n 160n)

XDUT    inp inm refp refm clk outp outm vdd 0 avel_comp

* ---- search ------------------------------------------------------------------
* Both ends of the range are decided first and must give 0 and 1. A
* comparator whose sense is swapped or whose offset lies outside the range
* fails there, and the bench prints no offset. Eight halvings leave an
* interval of 0.63 mV, whose centre is the offset.

.control
setplot const
let runs = 0
foreach level 0 7
  alterparam level = $level
  let centre = $level * sixteenth
  let low    = centre - range
  let high   = centre + range
  let valid  = 1

  alterparam diff = $&low
  reset
  tran 0.02n 6n
  meas tran decided find v(outp) at=5.9n
  set fired = "$&decided"
  destroy all
  setplot const
  let runs = runs + 1
  if $fired > half
    let valid = 0
  end

  alterparam diff = $&high
  reset
  tran 0.02n 6n
  meas tran decided find v(outp) at=5.9n
  set fired = "$&decided"
  destroy all
  setplot const
  let runs = runs + 1
  if $fired < half
    let valid = 0
  end

  let step = 0
  while step < 8
    let middle = (low + high) / 2
    alterparam diff = $&middle
    reset
    tran 0.02n 6n
    meas tran decided find v(outp) at=5.9n
    set fired = "$&decided"
    destroy all
    setplot const
    let runs = runs + 1
    if $fired > half
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end

  if valid
    let found = 1000 * ((low + high) / 2 - centre)
    if $level = 0
      let offset_mv = found
      print offset_mv
    else
      let outer_offset_mv = found
      print outer_offset_mv
    end
  else
    echo "the range ends at level $level gave no change of decision, so no offset is printed"
  end
end
echo "runs: $&runs transients of 6 ns"
rusage time
.endc

.end
