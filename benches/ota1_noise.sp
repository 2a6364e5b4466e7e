ota1_noise: avel_ota1 input-referred differential noise and its f2 sample, CMFB from an ideal common-mode sense
* ==============================================================================
* ota1_noise.sp    input-referred noise density of OTA1
* ==============================================================================

.param cs1   = 213f
.param cf1   = 213f
.param cnext = 107f

* ---- supply and reference ----------------------------------------------------
* The reference diode stands for the ibias pin of avel_dsm, with the 10 uA
* drawn out of it. The f2 copy below has a reference of its own.

VSUPPLY vdd  0 {vdd}
VCMREF  vcm  0 {vdd/2}
XREF1   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF2   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF3   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF4   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
IREF    vbp  0 10u
XREF5   vbpf vbpf vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF6   vbpf vbpf vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF7   vbpf vbpf vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF8   vbpf vbpf vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
IREFF   vbpf 0 10u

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

* ---- DC feedback and drive ---------------------------------------------------
* The OTA runs open loop. Each input takes its DC level from the opposite
* output through 1 GH and is driven through 1 F from one differential source,
* so from 1 Hz up the inputs follow the source and the input-referred density
* is that of the OTA alone. The zero-volt sources carry the input current.

LFBP    outm inp 1e9
LFBM    outp inm 1e9
VDIFF   drive 0 dc 0 ac 1
EDRVP   acp   0 drive 0 0.5
EDRVM   acm   0 drive 0 -0.5
VSENP   acp   senp 0
VSENM   acm   senm 0
CINP    senp  inp 1
CINM    senm  inm 1

* ---- load --------------------------------------------------------------------
* Each output carries the f2 load of its side, Cy and Cyi (cnext) and Cf1 in
* series with Cs1 and the input capacitance, (1 - beta) Cf1. The control block
* sets the load once the input capacitance is measured. No wiring is added, so
* the UGF and the sampled noise lean high.

CLP     outp 0 {cnext}
CLM     outm 0 {cnext}

* ---- f2 copy -----------------------------------------------------------------
* A second OTA1 in the f2 configuration gives the noise that each transfer
* leaves at the summing nodes. Cs1 runs from each summing node to its bottom
* plate, which a noiseless source holds, and Cf1 from the opposite output.
* The inductors set the operating point and are open from 1 kHz up.

XF2     sump summ f2p f2m vcm vbpf rst rstb ph1 ph1b ph2 ph2b vdd 0 avel_ota1
BCMCF   xf2.cmc 0 V = max(0, min({vdd}, v(xf2.vbn) + (v(f2p) + v(f2m)) / 2 - v(vcm)))
LF2P    f2m sump 1e9
LF2M    f2p summ 1e9
CF1P    f2m sump {cf1}
CF1M    f2p summ {cf1}
CS1P    sump bottomp {cs1}
CS1M    summ bottomm {cs1}
VF2     plate 0 dc 0 ac 1
EPLATEP bottomp 0 plate 0 0.5
EPLATEM bottomm 0 plate 0 -0.5
CF2P    f2p 0 {cnext}
CF2M    f2m 0 {cnext}

.csparam cs1_f   = {cs1}
.csparam cf1_f   = {cf1}
.csparam cnext_f = {cnext}

* ---- figures -----------------------------------------------------------------
* A failed analysis leaves no vectors, so the lets below error out and no
* figure is printed in its place. The sweep has 20 points a decade from 1 Hz,
* so point 20 is 10 Hz. The spectrum is written to spectrum.txt as
* input-referred density in V^2/Hz, one line per point. The f2 copy is swept
* twice, the second time a decade further up, to show that its integral has
* converged.

.control
op
let cm_error    = (v(outp) + v(outm)) / 2 - v(vcm)
let f2_cm_error = (v(f2p) + v(f2m)) / 2 - v(vcm)
let gm_finger_us = @m.xdut.xmip1.msky130_fd_pr__nfet_01v8_lvt[gm] * 1e6
print cm_error f2_cm_error gm_finger_us

ac lin 1 1meg 1meg
let cin_ff   = imag(i(vsenp) / v(inp)) / (2 * pi * 1meg) * 1e15
let beta     = cf1_f / (cf1_f + cs1_f + cin_ff * 1e-15)
let cload    = cnext_f + (1 - beta) * cf1_f
let cload_ff = cload * 1e15
print cin_ff beta cload_ff
alter clp = $&cload
alter clm = $&cload

ac dec 20 1 10g
let diff = mag(v(outp) - v(outm))
let gain = db(diff)
meas ac gain_db find gain at=10
meas ac ugf_hz when diff = 1 fall = 1

noise v(outp, outm) vdiff dec 20 1 10g
setplot previous
let density = inoise_spectrum^2
let nv      = inoise_spectrum * 1e9
let density_10hz_nv   = nv[20]
let density_1khz_nv   = nv[60]
let density_100khz_nv = nv[100]
let density_10mhz_nv  = nv[140]
let density_100mhz_nv = nv[160]
print density_10hz_nv density_1khz_nv density_100khz_nv density_10mhz_nv density_100mhz_nv
let noise_points = length(frequency)
print noise_points
set wr_singlescale
set wr_vecnames
wrdata spectrum.txt density

noise v(sump, summ) vf2 dec 20 1k 10g
let summing_v2 = onoise_total^2
print summing_v2
setplot previous
let summing_points = length(frequency)
print summing_points

noise v(sump, summ) vf2 dec 20 1k 100g
let summing_wide_v2 = onoise_total^2
print summing_wide_v2
echo "ota1_noise done"
rusage time
.endc

.end
