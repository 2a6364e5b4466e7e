comp_decision: avel_comp latch clock to output at half swing, 1 mV overdrive of either sign
* ==============================================================================
* comp_decision.sp    comparator decision time at 1 mV
* ==============================================================================

.param edge      = 0.2n
.param overdrive = 1m
.param preset    = 10m
.param sign      = 1
.param cload     = 10f
.csparam half    = {vdd/2}

* ---- inputs ------------------------------------------------------------------
* The first latch edge takes the opposite sign with a larger overdrive, so the
* SR latch must change state on the second edge. References sit at VCM, so the
* threshold is zero.

VSUPPLY vdd  0 {vdd}
VREFP   refp 0 {vdd/2}
VREFM   refm 0 {vdd/2}
VINP    inp  0 pwl(0 {vdd/2 - sign*preset/2}  20n {vdd/2 - sign*preset/2}
+                  {20n + edge} {vdd/2 + sign*overdrive/2})
VINM    inm  0 pwl(0 {vdd/2 + sign*preset/2}  20n {vdd/2 + sign*preset/2}
+                  {20n + edge} {vdd/2 - sign*overdrive/2})
VCLK    clk  0 pulse(0 {vdd} 5n {edge} {edge} 10n 25n)

XDUT    inp inm refp refm clk outp outm vdd 0 avel_comp
CLOADP  outp 0 {cload}
CLOADM  outm 0 {cload}

* ---- decision time -------------------------------------------------------------
* Each sign reads the later of the two outputs, so both are valid when it ends.

.control
tran 0.01n 40n
meas tran clock_edge when v(clk)=half rise=2
meas tran rise_edge  when v(outp)=half rise=1 from=30n
meas tran fall_edge  when v(outm)=half fall=1 from=30n
let positive = 1e9 * (max(rise_edge, fall_edge) - clock_edge)
set positive = "$&positive"

alterparam sign = -1
reset
tran 0.01n 40n
meas tran clock_edge when v(clk)=half rise=2
meas tran rise_edge  when v(outm)=half rise=1 from=30n
meas tran fall_edge  when v(outp)=half fall=1 from=30n
let decision_neg_ns = 1e9 * (max(rise_edge, fall_edge) - clock_edge)
let decision_pos_ns = $positive

let decision_ns = decision_pos_ns
if decision_neg_ns > decision_pos_ns
  let decision_ns = decision_neg_ns
end
print decision_pos_ns decision_neg_ns decision_ns
echo "runs: two transients of 40 ns"
rusage time
.endc

.end
