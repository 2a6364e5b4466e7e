ota1_step: avel_ota1 settling in the first integrator, switches frozen in f2
* ==============================================================================
* ota1_step.sp    OTA1 settling of the f2 transfer
* ==============================================================================

.param period   = 160n
.param phase    = 76n
.param edge     = 0.2n
.param decision = 4n
.param dacedge  = 0.5n
.param resets   = 2
.param unit     = 3.5
.param cwire    = 40f
.param tmax     = 0.1n

* Step shares of FS. The large one is the largest f2 step of the loop at
* -6 dBFS with every threshold 0.25 LSB towards zero, over OSR 32 and 128.
.param large    = 0.73
.param quarter  = 0.25
.param share    = {large}

* ---- timing ------------------------------------------------------------------
* Cycle 0 starts at 2 ns, and f2 starts half a period after f1. Reset is held
* for the first cycles, the next cycle takes Y1 to -step/2, and the one after
* steps it to +step/2 in an f2 that never ends.

.param tpre    = {2n + resets * period + period / 2}
.param tf2     = {tpre + period}
.param tstart  = {tf2 + decision}
.param tend    = {tf2 + phase}
.param tfinal  = {tend + 10 * period}
.param tstop   = {tfinal + 4n}
.csparam tstart  = {tstart}
.csparam tend    = {tend}
.csparam tfinal  = {tfinal}
.csparam tstop   = {tstop}
.csparam tmax    = {tmax}
.csparam full    = {vdd}
.csparam large   = {large}
.csparam quarter = {quarter}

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
* VPH2H holds f2 high from the step cycle on.

VPH1    ph1  0    pulse(0 {vdd} 2n {edge} {edge} {phase - edge} {period} {resets + 2})
VPH2    ph2  ph2h pulse(0 {vdd} {2n + period / 2} {edge} {edge} {phase - edge} {period} {resets + 1})
VPH2H   ph2h 0    pwl(0 0 {tf2} 0 {tf2 + edge} {vdd})
VRST    rst  0    pwl(0 {vdd} {resets * period} {vdd} {resets * period + edge} 0)
BPH1B   ph1b 0    V = {vdd} - v(ph1)
BPH2B   ph2b 0    V = {vdd} - v(ph2)
BRSTB   rstb 0    V = {vdd} - v(rst)

* ---- CMFB start --------------------------------------------------------------
* A switched-capacitor CMFB has no DC path, so an ideal common-mode sense
* drives CMC through the operating point and cycle 0, and lets go in the gap
* after its f2. It leaves CC and CS with the charge of the CMFB's own steady
* state, so the clocked CMFB takes over without a jump.

BSENSE  sense 0   V = max(0, min({vdd}, v(xdut.vbn) + (v(outp) + v(outm)) / 2 - v(vcm)))
SSENSE  sense xdut.cmc hold 0 sense_switch
VHOLD   hold 0    pwl(0 1 {period - 1n} 1 {period - 1n + edge} 0)
.model sense_switch sw vt=0.5 ron=1 roff=1e15

* ---- DAC bottom plates -------------------------------------------------------
* Each side's eight Cs1 bottom plates move together, a decision time into f2.

VDAC    dac  0    pwl(0 0 {tpre + decision} 0 {tpre + decision + dacedge} {share * vdd / 4}
+                     {tstart} {share * vdd / 4} {tstart + dacedge} {-share * vdd / 4})
EBOTP   botp vcm  dac 0 1
EBOTM   botm vcm  dac 0 -1

* ---- first integrator --------------------------------------------------------
* Side p integrates into OUTP through INM. The top-plate switches have the
* sizes of the Cs1 unit gate. Each group is one kit device with m, and mult is
* kept equal to m, because the kit takes the mismatch area from mult.

XCSP    botp topp sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} mult=8 m=8
XCSM    botm topm sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} mult=8 m=8
XCFP    inm  outp sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} mult=8 m=8
XCFM    inp  outm sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} mult=8 m=8

XVCMPN  topp ph1  vcm  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 mult=2 m=2
XVCMPP  topp ph1b vcm  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=5 m=5
XVCMMN  topm ph1  vcm  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 mult=2 m=2
XVCMMP  topm ph1b vcm  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=5 m=5
XSUMPN  topp ph2  inm  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 mult=2 m=2
XSUMPP  topp ph2b inm  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=5 m=5
XSUMMN  topm ph2  inp  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 mult=2 m=2
XSUMMP  topm ph2b inp  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=5 m=5

XDUT    inp inm outp outm vcm vbp rst rstb ph1 ph1b ph2 ph2b vdd 0 avel_ota1

* ---- load --------------------------------------------------------------------
* Cy and Cyi of each side stand on VCM, and cwire is the estimated wiring.

XLOADP  outp vcm sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} mult=4 m=4
XLOADM  outm vcm sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} mult=4 m=4
CWIREP  outp 0 {cwire}
CWIREM  outm 0 {cwire}

* ---- settling error ----------------------------------------------------------
* The error is the distance from the end of f2 to the value 10 periods later,
* as a share of the measured step. A step outside 0.9 to 1.1 of the intended
* one means the OTA did not make the transfer, and the run stops with an error.
* Output points lie on the tmax grid, so each value is read at its own index
* in full precision, where a measure would round it to seven digits.

.option interp
.control
let start_index = floor(tstart / tmax + 0.5)
let end_index   = floor(tend / tmax + 0.5)
let final_index = floor(tfinal / tmax + 0.5)

tran $&tmax $&tstop 0 $&tmax
let y1 = v(outp) - v(outm)
let large_start_v   = y1[start_index]
let large_end_v     = y1[end_index]
let large_final_v   = y1[final_index]
let large_step_v    = large_final_v - large_start_v
let large_ratio     = large_step_v / (large * full)
let large_error_pct = 100 * abs(large_end_v - large_final_v) / abs(large_step_v)

* Slew rate of the large step, from 1 ns after the 0.5 ns DAC edge to the end of f2
let slope_index   = floor((tstart + 1.5n) / tmax + 0.5)
let slope         = deriv(y1)
let slew_v_per_us = 1e-6 * vecmax(abs(slope[slope_index, end_index]))

alterparam share = $&quarter
reset
tran $&tmax $&tstop 0 $&tmax
let y1 = v(outp) - v(outm)
let quarter_start_v   = y1[start_index]
let quarter_end_v     = y1[end_index]
let quarter_final_v   = y1[final_index]
let quarter_step_v    = quarter_final_v - quarter_start_v
let quarter_ratio     = quarter_step_v / (quarter * full)
let quarter_error_pct = 100 * abs(quarter_end_v - quarter_final_v) / abs(quarter_step_v)

let large_start_v   = tran1.large_start_v
let large_end_v     = tran1.large_end_v
let large_final_v   = tran1.large_final_v
let large_step_v    = tran1.large_step_v
let large_ratio     = tran1.large_ratio
let large_error_pct = tran1.large_error_pct
let slew_v_per_us   = tran1.slew_v_per_us
print large_start_v large_end_v large_final_v quarter_start_v quarter_end_v quarter_final_v
print large_step_v quarter_step_v large_ratio quarter_ratio
if (large_ratio < 0.9) | (large_ratio > 1.1) | (quarter_ratio < 0.9) | (quarter_ratio > 1.1)
  echo "Error: an output step is outside 0.9 to 1.1 of the intended step, so no settling error is given"
else
  let error_pct = large_error_pct
  if quarter_error_pct > large_error_pct
    let error_pct = quarter_error_pct
  end
  print large_error_pct quarter_error_pct error_pct slew_v_per_us
end
echo "runs: two transients, the large step and FS/4"
rusage time
.endc

.end
