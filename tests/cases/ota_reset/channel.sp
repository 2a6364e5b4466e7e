channel: channel capacitance of the Cyi gate that joins the OTA2 input in f1
* ==============================================================================
* channel.sp    channel capacitance of one transmission gate
* ==============================================================================

* ---- gates -------------------------------------------------------------------
* Both channel ends of each gate sit on one node at VCM, so the capacitance
* that its AC source sees is gate, overlap and junction together. One gate is
* on and the other off. The device lines are those of XYMDN and XYMDP in the
* reset bench.

VSUPPLY vdd  0 {vdd}
VON     on   0 dc {vdd/2} ac 1
VOFF    off  0 dc {vdd/2} ac 1

XONN    on   vdd  on   0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  mult=2  m=2
XONP    on   0    on   vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=5  m=5
XOFFN   off  0    off  0   sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5  mult=2  m=2
XOFFP   off  vdd  off  vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 mult=5  m=5

* ---- capacitance -------------------------------------------------------------

.control
ac lin 1 1meg 1meg
let c_on_ff  = 1e15 * abs(i(von)) / (2 * pi * 1meg)
let c_off_ff = 1e15 * abs(i(voff)) / (2 * pi * 1meg)
print c_on_ff c_off_ff
.endc

.end
