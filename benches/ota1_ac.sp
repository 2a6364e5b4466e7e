ota1_ac: avel_ota1 open-loop differential gain, CMFB from an ideal common-mode sense
* ==============================================================================
* ota1_ac.sp    open-loop gain of OTA1 with the CMFB closed
* ==============================================================================

.param cload  = 270f
.param period = 160n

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

* ---- clocks parked -----------------------------------------------------------
* CS stays joined across the outputs, and reset is off.

VPH1    ph1  0 {vdd}
VPH1B   ph1b 0 0
VPH2    ph2  0 0
VPH2B   ph2b 0 {vdd}
VRST    rst  0 0
VRSTB   rstb 0 {vdd}

* ---- OTA and common-mode sense -----------------------------------------------
* A switched-capacitor CMFB has no DC path, so CMC is driven from the output
* common mode with the CMFB's own DC gain of one. The output is clipped to the
* rails, because an unclipped sense finds a false operating point.

XDUT    inp inm outp outm vcm vbp rst rstb ph1 ph1b ph2 ph2b vdd 0 avel_ota1
BCMC    xdut.cmc 0 V = max(0, min({vdd}, v(xdut.vbn) + (v(outp) + v(outm)) / 2 - v(vcm)))

* ---- DC equivalent of the CS reset ------------------------------------------
* CS is reset to VCM in PH2 and rejoined in PH1, which draws the charge of its
* output node times the output's distance from VCM every period. Each output
* therefore sees one period over that capacitance to VCM. A second copy of
* the cell, on its own supply with every switch open and its other nodes held,
* gives the capacitance of its SOP node at the corner before the resistors are
* set: CS, the two switches on it and, in an extracted cell, its wiring.

RSCP    outp vcm 1e12
RSCM    outm vcm 1e12
VPSUP   pvdd 0 {vdd}
VPIN    pin  0 {vdd/2}
VPOUT   pout 0 {vdd/2}
XPROBE  pin pin pout pout vcm vbp 0 pvdd 0 pvdd 0 pvdd pvdd 0 avel_ota1
VPCMC   xprobe.cmc 0 {0.405*vdd}
VPSCP   xprobe.scp 0 {0.405*vdd}
VPLATE  xprobe.sop 0 dc {vdd/2} ac 1
.csparam period = {period}

* ---- DC feedback and load ----------------------------------------------------
* Each input takes its DC level from the opposite output through 1 GH, so the
* input common mode is the output common mode, as in reset.

LFBP    outm inp 1e9
LFBM    outp inm 1e9
CINP    inp  acp 1
CINM    inm  acm 1
VACP    acp  0 dc 0 ac 0.5
VACM    acm  0 dc 0 ac -0.5
CLP     outp 0 {cload}
CLM     outm 0 {cload}

.control
ac lin 1 1meg 1meg
let cs_ff = mag(i(vplate)) / (2 * pi * 1meg) * 1e15
let rsc   = period / (cs_ff * 1e-15)
print cs_ff
alter @vplate[acmag] = 0
alter rscp = $&rsc
alter rscm = $&rsc
op
let cm_v     = (v(outp) + v(outm)) / 2
let cm_error = cm_v - v(vcm)
let idd      = -i(vsupply) - 10u
print cm_error
let idd_ua = idd * 1e6
print idd_ua
ac dec 20 1 10g
let diff  = mag(v(outp) - v(outm)) / mag(v(inp) - v(inm))
let gain  = db(diff)
meas ac gain_db find gain at=10
meas ac ugf_hz when diff = 1 fall = 1
echo "runs: one operating point and one AC sweep"
rusage time
.endc

.end
