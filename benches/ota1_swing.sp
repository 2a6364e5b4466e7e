ota1_swing: avel_ota1 saturation margins at the ends of the output swing, schematic only
* ==============================================================================
* ota1_swing.sp    saturation margins of OTA1 over its swing
* ==============================================================================

.param swing_fs = 0.45
.param sign     = 0

* ---- supply and reference ----------------------------------------------------

VSUPPLY vdd  0 {vdd}
VCMREF  vcm  0 {vdd/2}
XREF1   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF2   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF3   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XREF4   vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
IREF    vbp  0 10u

* ---- clocks parked -----------------------------------------------------------

VPH1    ph1  0 {vdd}
VPH1B   ph1b 0 0
VPH2    ph2  0 0
VPH2B   ph2b 0 {vdd}
VRST    rst  0 0
VRSTB   rstb 0 {vdd}

* ---- OTA, common-mode sense and output servo ---------------------------------
* The inputs follow the error of the differential output from its target, so
* the operating point holds the output there with the open-loop gain.

XDUT    inp inm outp outm vcm vbp rst rstb ph1 ph1b ph2 ph2b vdd 0 avel_ota1
BCMC    xdut.cmc 0 V = max(0, min({vdd}, v(xdut.vbn) + (v(outp) + v(outm)) / 2 - v(vcm)))
BINP    inp  0 V = v(vcm) + 0.5 * ({sign * swing_fs * vdd} - v(outp) + v(outm))
BINM    inm  0 V = v(vcm) - 0.5 * ({sign * swing_fs * vdd} - v(outp) + v(outm))

* ---- margins -----------------------------------------------------------------
* The first finger of each group has its drain first, so its vds is positive
* in the device's own sense for either type.

.control
set sides = ( pos mid neg )
let k = 1
foreach sign 1 0 -1
  alterparam sign = $sign
  reset
  op
  set side = $sides[$&k]
  let k = k + 1
  let out_diff = v(outp) - v(outm)
  echo "out_$side = $&out_diff"
  let m_pair = min(@m.xdut.xmip1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmip1.msky130_fd_pr__nfet_01v8_lvt[vdsat], @m.xdut.xmim1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xmim1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let m_tail = @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmt1.msky130_fd_pr__nfet_01v8[vdsat]
  let m_top  = min(@m.xdut.xmsp1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmsp1.msky130_fd_pr__pfet_01v8[vdsat], @m.xdut.xmsm1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmsm1.msky130_fd_pr__pfet_01v8[vdsat])
  let m_pcas = min(@m.xdut.xmcp1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmcp1.msky130_fd_pr__pfet_01v8[vdsat], @m.xdut.xmcm1.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xmcm1.msky130_fd_pr__pfet_01v8[vdsat])
  let m_ncas = min(@m.xdut.xmnp1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnp1.msky130_fd_pr__nfet_01v8[vdsat], @m.xdut.xmnm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmnm1.msky130_fd_pr__nfet_01v8[vdsat])
  let m_sink = min(@m.xdut.xmkp1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmkp1.msky130_fd_pr__nfet_01v8[vdsat], @m.xdut.xmkm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmkm1.msky130_fd_pr__nfet_01v8[vdsat])
  echo "margin_pair_$side = $&m_pair"
  echo "margin_tail_$side = $&m_tail"
  echo "margin_top_$side = $&m_top"
  echo "margin_pcas_$side = $&m_pcas"
  echo "margin_ncas_$side = $&m_ncas"
  echo "margin_sink_$side = $&m_sink"
  if k = 3
    let gm_finger = @m.xdut.xmip1.msky130_fd_pr__nfet_01v8_lvt[gm]
    let idd = -i(vsupply) - 10u
    echo "gm_finger_us = $&gm_finger"
    echo "idd_ua = $&idd"
  end
end
echo "runs: three operating points"
rusage time
.endc

.end
