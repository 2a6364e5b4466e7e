devices: one finger of each noisy device of avel_ota1 alone at its own operating point
* ==============================================================================
* devices.sp    drain current noise of the OTA1 pair, source and sink
* ==============================================================================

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

* ---- DC feedback -------------------------------------------------------------
* Each input takes its DC level from the opposite output, as in reset.

LFBP    outm inp 1e9
LFBM    outp inm 1e9

* ---- single fingers ----------------------------------------------------------
* One finger of the pair, the PMOS source and the CMFB sink, each between
* ideal sources. The control block sets the sources to the terminal voltages
* of the first finger of side p, so the drain current noise can be read
* through a zero-volt source and a current-controlled source of 1 ohm.

XPAIR   dpair gpair spair 0 sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.75 ad=0.435 as=0.435 pd=3.58 ps=3.58
VGPAIR  gpair 0 dc 0 ac 1
VSPAIR  spair 0 0
VDPAIR  dpair 0 0
HPAIR   ipair 0 VDPAIR 1

XTOP    dtop gtop vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
VGTOP   gtop 0 dc 0 ac 1
VDTOP   dtop 0 0
HTOP    itop 0 VDTOP 1

XSINK   dsink gsink 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
VGSINK  gsink 0 dc 0 ac 1
VDSINK  dsink 0 0
HSINK   isink 0 VDSINK 1

* ---- figures -----------------------------------------------------------------
* Densities are read at point 5 of the sweep, 31.6 MHz, where the input-referred
* density of the OTA is flat.

.control
op
let pair_g = v(inp)
let pair_s = v(xdut.tail)
let pair_d = v(xdut.fm)
let top_g  = v(vbp)
let top_d  = v(xdut.fp)
let sink_g = v(xdut.cmc)
let sink_d = v(xdut.np)
alter vgpair dc = $&pair_g
alter vspair = $&pair_s
alter vdpair = $&pair_d
alter vgtop  dc = $&top_g
alter vdtop  = $&top_d
alter vgsink dc = $&sink_g
alter vdsink = $&sink_d

op
let ota_pair_gm = @m.xdut.xmip1.msky130_fd_pr__nfet_01v8_lvt[gm]
let ota_top_gm  = @m.xdut.xmsp1.msky130_fd_pr__pfet_01v8[gm]
let ota_sink_gm = @m.xdut.xmkp1.msky130_fd_pr__nfet_01v8[gm]
let pair_gm     = @m.xpair.msky130_fd_pr__nfet_01v8_lvt[gm]
let top_gm      = @m.xtop.msky130_fd_pr__pfet_01v8[gm]
let sink_gm     = @m.xsink.msky130_fd_pr__nfet_01v8[gm]
print ota_pair_gm ota_top_gm ota_sink_gm pair_gm top_gm sink_gm

noise v(ipair) vgpair dec 10 10meg 100meg
setplot previous
let pair_a2 = onoise_spectrum[5]^2
print pair_a2

noise v(itop) vgtop dec 10 10meg 100meg
setplot previous
let top_a2 = onoise_spectrum[5]^2
print top_a2

noise v(isink) vgsink dec 10 10meg 100meg
setplot previous
let sink_a2 = onoise_spectrum[5]^2
print sink_a2
echo "devices done"
.endc

.end
