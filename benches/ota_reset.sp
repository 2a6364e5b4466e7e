ota_reset: avel_ota1 and avel_ota2 with their capacitors, reset after full scale and released
* ==============================================================================
* ota_reset.sp    integrator residual after reset and release
* ==============================================================================

.param period = 160n
.param phase  = 76n
.param edge   = 0.2n
.param lead   = 1n
.param unit   = 3.5

* ---- supply and reference ----------------------------------------------------
* The reference diode stands for the ibias pin of avel_dsm, with the 10 uA
* drawn out of it. Both OTAs take VBP from it.

VSUPPLY vdd  0 {vdd}
VCMREF  vcm  0 {vdd/2}
XREF1   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF2   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF3   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF4   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
IREF    vbp  0 10u

* ---- sequence ----------------------------------------------------------------
* Cycle 0 is a reset that starts the run from a defined operating point.
* Cycles 1 to 3 take full scale, cycle 4 is the reset under test with zero
* input, and the residual is read in cycle 5, 2 ns before its f2 edge. rst and
* the input change at the cycle boundary, 2 ns before f1.

VRST    rst  0 pwl(0 {vdd}  {period} {vdd}  {period + edge} 0
+                  {4*period} 0  {4*period + edge} {vdd}  {5*period} {vdd}  {5*period + edge} 0)
VRSTB   rstb 0 pwl(0 0  {period} 0  {period + edge} {vdd}
+                  {4*period} {vdd}  {4*period + edge} 0  {5*period} 0  {5*period + edge} {vdd})
VXP     xp   0 pwl(0 {vdd/2}  {period} {vdd/2}  {period + edge} {vdd}
+                  {4*period} {vdd}  {4*period + edge} {vdd/2})
VXM     xm   0 pwl(0 {vdd/2}  {period} {vdd/2}  {period + edge} 0
+                  {4*period} 0  {4*period + edge} {vdd/2})

* ---- clocks ------------------------------------------------------------------
* f1 from 2 ns and f2 from 80 ns in every cycle, 76 ns each, so the gap after
* f1 is 2 ns and the gap after f2 is 6 ns. f1e falls a lead before f1.

VF1     f1   0 pulse(0 {vdd} 2n {edge} {edge} {phase - edge} {period})
VF1B    f1b  0 pulse({vdd} 0 2n {edge} {edge} {phase - edge} {period})
VF1E    f1e  0 pulse(0 {vdd} 2n {edge} {edge} {phase - edge - lead} {period})
VF1EB   f1eb 0 pulse({vdd} 0 2n {edge} {edge} {phase - edge - lead} {period})
VF2     f2   0 pulse(0 {vdd} 80n {edge} {edge} {phase - edge} {period})
VF2B    f2b  0 pulse({vdd} 0 80n {edge} {edge} {phase - edge} {period})

* ---- first integrator --------------------------------------------------------
* Every switch is the LVT transmission gate of avel_tgate_lvt (nfet 2/0.5 twice,
* pfet 2/0.35 five times), written with m. Keep mult equal to m, because the
* kit takes the mismatch area from mult and ngspice the current from m.
*
* The sampling network is simplified. The input is sampled through the gates
* alone, without the bootstrapped switch, and each side's Cs1 is two groups of
* four units, each group on a gate of four unit gates. The DAC holds code 4,
* the code of the reset cycle, so in f2 one group of each side goes to VDD and
* the other to VSS. At full scale the first integrator then gains FS in every
* cycle, and both OTAs are driven into their rails before the reset.

XOTA1   vp1 vm1 o1p o1m vcm vbp rst rstb f1 f1b f2 f2b vdd 0 avel_ota1

XCSPH   tsp  bhp  sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} mult=4 m=4
XCSPL   tsp  blp  sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} mult=4 m=4
XCSMH   tsm  bhm  sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} mult=4 m=4
XCSML   tsm  blm  sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} mult=4 m=4
XCF1P   vp1  o1m  sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} mult=8 m=8
XCF1M   vm1  o1p  sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} mult=8 m=8

* bottom plates, input in f1
XSPHN   xp   f1   bhp  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  mult=8  m=8
XSPHP   xp   f1b  bhp  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=20 m=20
XSPLN   xp   f1   blp  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  mult=8  m=8
XSPLP   xp   f1b  blp  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=20 m=20
XSMHN   xm   f1   bhm  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  mult=8  m=8
XSMHP   xm   f1b  bhm  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=20 m=20
XSMLN   xm   f1   blm  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  mult=8  m=8
XSMLP   xm   f1b  blm  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=20 m=20

* bottom plates, code 4 in f2
XDPHN   vdd  f2   bhp  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  mult=8  m=8
XDPHP   vdd  f2b  bhp  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=20 m=20
XDPLN   0    f2   blp  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  mult=8  m=8
XDPLP   0    f2b  blp  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=20 m=20
XDMHN   vdd  f2   bhm  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  mult=8  m=8
XDMHP   vdd  f2b  bhm  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=20 m=20
XDMLN   0    f2   blm  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  mult=8  m=8
XDMLP   0    f2b  blm  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=20 m=20

* top plates, VCM on f1e and the other side's OTA1 input in f2
XTPVN   vcm  f1e  tsp  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  mult=2  m=2
XTPVP   vcm  f1eb tsp  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=5  m=5
XTPIN   vm1  f2   tsp  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  mult=2  m=2
XTPIP   vm1  f2b  tsp  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=5  m=5
XTMVN   vcm  f1e  tsm  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  mult=2  m=2
XTMVP   vcm  f1eb tsm  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=5  m=5
XTMIN   vp1  f2   tsm  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  mult=2  m=2
XTMIP   vp1  f2b  tsm  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=5  m=5

* ---- second integrator -------------------------------------------------------
* Cx and Cy load the OTA2 input of their own side. Cyi samples o1 against VCM
* in f2 and in f1 joins VCM to the OTA2 input of the other side, so it adds
* Y1 / 2 to Y2 with the sign of the loop equations.

XOTA2   vp2 vm2 o2p o2m vcm vbp rst rstb f1 f1b f2 f2b vdd 0 avel_ota2

XCXP    cxp  vp2  sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} mult=2 m=2
XCXM    cxm  vm2  sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} mult=2 m=2
XCYP    o1p  vp2  sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} mult=2 m=2
XCYM    o1m  vm2  sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} mult=2 m=2
XCYIP   yap  ybp  sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} mult=2 m=2
XCYIM   yam  ybm  sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} mult=2 m=2
XCF2P   vp2  o2m  sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} mult=4 m=4
XCF2M   vm2  o2p  sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit} mult=4 m=4

* Cx input plates, VCM while rst is high and the input otherwise
XXPRN   vcm  rst  cxp  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  mult=2  m=2
XXPRP   vcm  rstb cxp  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=5  m=5
XXPIN   xp   rstb cxp  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  mult=2  m=2
XXPIP   xp   rst  cxp  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=5  m=5
XXMRN   vcm  rst  cxm  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  mult=2  m=2
XXMRP   vcm  rstb cxm  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=5  m=5
XXMIN   xm   rstb cxm  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  mult=2  m=2
XXMIP   xm   rst  cxm  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=5  m=5

* Cyi, o1 against VCM in f2
XYPON   o1p  f2   yap  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  mult=2  m=2
XYPOP   o1p  f2b  yap  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=5  m=5
XYPVN   vcm  f2   ybp  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  mult=2  m=2
XYPVP   vcm  f2b  ybp  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=5  m=5
XYMON   o1m  f2   yam  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  mult=2  m=2
XYMOP   o1m  f2b  yam  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=5  m=5
XYMVN   vcm  f2   ybm  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  mult=2  m=2
XYMVP   vcm  f2b  ybm  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=5  m=5

* Cyi, VCM into the other side's OTA2 input in f1
XYPCN   vcm  f1   yap  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  mult=2  m=2
XYPCP   vcm  f1b  yap  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=5  m=5
XYPDN   vm2  f1   ybp  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  mult=2  m=2
XYPDP   vm2  f1b  ybp  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=5  m=5
XYMCN   vcm  f1   yam  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  mult=2  m=2
XYMCP   vcm  f1b  yam  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=5  m=5
XYMDN   vp2  f1   ybm  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  mult=2  m=2
XYMDP   vp2  f1b  ybm  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=5  m=5

* ---- start -------------------------------------------------------------------
* The SC CMFB has no DC path, so each control node starts near its operating
* value and each output at VDD/2, which leaves CC near the charge that CS
* brings it. The run starts in reset, which gives the virtual grounds a DC
* path.

.ic v(xota1.cmc)=0.73 v(xota2.cmc)=0.73
.ic v(o1p)={vdd/2} v(o1m)={vdd/2} v(o2p)={vdd/2} v(o2m)={vdd/2}

* ---- residual ----------------------------------------------------------------
* The states before the reset are read at the f1 edge of cycle 3, and the
* residual 2 ns before the f2 edge of cycle 5.

.option method=gear
.control
tran 0.1n 880n
let y1  = v(o1p) - v(o1m)
let y2  = v(o2p) - v(o2m)
let cm1 = (v(o1p) + v(o1m)) / 2 - v(vcm)
let cm2 = (v(o2p) + v(o2m)) / 2 - v(vcm)
meas tran full1_v   find y1  at=558n
meas tran full2_v   find y2  at=558n
meas tran o1_cm_v   find cm1 at=878n
meas tran o2_cm_v   find cm2 at=878n
meas tran o1_diff_v find y1  at=878n
meas tran o2_diff_v find y2  at=878n
let residual1_mv = 1000 * abs(o1_diff_v)
let residual2_mv = 1000 * abs(o2_diff_v)
let residual_mv  = residual1_mv
if residual2_mv > residual1_mv
  let residual_mv = residual2_mv
end
print residual1_mv residual2_mv residual_mv
echo "runs: one transient of 5.5 cycles"
rusage time
.endc

.end
