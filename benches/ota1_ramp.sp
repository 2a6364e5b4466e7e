ota1_ramp: avel_ota1 open-loop differential gain on its clocked CMFB, slow input ramp
* ==============================================================================
* ota1_ramp.sp    open-loop gain of OTA1 with the CMFB clocked
* ==============================================================================

.param cload  = 270f
.param period = 160n
.param phase  = 76n
.param gap    = 2n
.param edge   = 1n
.param span   = 0.1m
.param stop   = 64u

* ---- supply and reference ----------------------------------------------------
* The reference diode stands for the ibias pin of avel_dsm, with the 10 uA
* drawn out of it.

VSUPPLY vdd  0 {vdd}
VCMREF  vcm  0 {vdd/2}
XREF1   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF2   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF3   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF4   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
IREF    vbp  0 10u

* ---- clocks ------------------------------------------------------------------
* PH2 is high at time zero, so the sampling capacitors of the CMFB start from
* their refresh levels. Each phase is flat for 76 ns with 1 ns edges and 2 ns
* gaps, which fills the 160 ns period.

VPH2    ph2  0 pulse({vdd} 0 {phase} {edge} {edge} {period - phase - 2*edge} {period})
VPH2B   ph2b 0 pulse(0 {vdd} {phase} {edge} {edge} {period - phase - 2*edge} {period})
VPH1    ph1  0 pulse(0 {vdd} {phase + edge + gap} {edge} {edge} {phase} {period})
VPH1B   ph1b 0 pulse({vdd} 0 {phase + edge + gap} {edge} {edge} {phase} {period})
VRST    rst  0 0
VRSTB   rstb 0 {vdd}

* ---- OTA ---------------------------------------------------------------------
* The CMFB has no DC path, so its control node starts near VBN and the outputs
* at VDD/2. The first 200 cycles let the CMFB and the open-loop pole settle,
* because the pole of the loaded output lies near 3 us.

XDUT    inp inm outp outm vcm vbp rst rstb ph1 ph1b ph2 ph2b vdd 0 avel_ota1
.ic v(xdut.cmc)={0.405*vdd} v(outp)={vdd/2} v(outm)={vdd/2}

* ---- DC feedback, ramp and load ----------------------------------------------
* Each input takes its DC level from the opposite output through 1 GH, which
* passes no more than femtoamperes within the run, so the loop is open for
* the ramp. The input difference rises by span over the run.

LFBP    outm inp 1e9
LFBM    outp inm 1e9
CINP    inp  rampp 1
CINM    inm  rampm 1
VRAMPP  rampp 0 pwl(0 0 {stop} {span/2})
VRAMPM  rampm 0 pwl(0 0 {stop} {-span/2})
CLP     outp 0 {cload}
CLM     outm 0 {cload}

* ---- gain between two ends of PH2 --------------------------------------------
* Samples are taken 1 ns before PH2 falls. The gain is the chord from cycle 200
* to cycle 399, and again from cycle 299 to cycle 399. The two agree once the
* open-loop pole has settled to the ramp and the output stays linear. The
* inputs must follow the ramp sources, or the 1 GH paths are not open.

.csparam stop = {stop}
* Gear integration, because the trapezoidal rule lost its timestep near VBP
* at ss_hot on the extracted OTA1 of commit 48b5589.
.option method=gear
.control
save v(outp) v(outm) v(inp) v(inm) v(rampp) v(rampm) v(vcm)
tran 10n $&stop
let period = 160n
let first  = 200
let last   = 399
let middle = floor((first + last) / 2)
let cm     = (v(outp) + v(outm)) / 2 - v(vcm)
let vout   = v(outp) - v(outm)
let vin    = v(inp) - v(inm)
let vramp  = v(rampp) - v(rampm)

let early  = first * period + 75n
let centre = middle * period + 75n
let late   = last * period + 75n
let cycle  = late - period
meas tran out_first find vout at=$&early
meas tran out_middle find vout at=$&centre
meas tran out_last find vout at=$&late
meas tran in_first find vin at=$&early
meas tran in_middle find vin at=$&centre
meas tran in_last find vin at=$&late
meas tran ramp_first find vramp at=$&early
meas tran ramp_last find vramp at=$&late
meas tran cm_first_v find cm at=$&early
meas tran cm_last_v find cm at=$&late
meas tran cm_high max cm from=$&cycle to=$&late
meas tran cm_low min cm from=$&cycle to=$&late

let ramp_gain    = (out_last - out_first) / (in_last - in_first)
let late_gain    = (out_last - out_middle) / (in_last - in_middle)
let ramp_gain_db = db(ramp_gain)
let input_error  = (in_last - in_first) / (ramp_last - ramp_first) - 1
let cm_ripple_v  = cm_high - cm_low
print ramp_gain late_gain ramp_gain_db input_error cm_ripple_v
echo "runs: one transient of 400 clock cycles"
rusage time
.endc

.end
