single_switch: one switch at a time into 1 pF, integrated noise
* ==============================================================================
* single_switch.sp    kT/C of a resistor and of single kit switches
* ==============================================================================

.param load = 1p

* ---- sources -----------------------------------------------------------------

VIN     vin   0 dc {vdd/2} ac 1
VHIGH   high  0 {vdd}
VLOW    low   0 0
VBOOST  boost 0 {vdd/2 + vdd}

* ---- one switch per load -----------------------------------------------------
* The devices match the unit gate's nmos and pmos and the main switch of the
* bootstrapped switch, each at zero drain-source voltage.

RRES    vin   dres 5k
XNFET   dnfet high  vin   low  sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5
XPFET   dpfet low   vin   high sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35
XMAIN   dmain boost vin   vin  sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15

CRES    dres  0 {load}
CNFET   dnfet 0 {load}
CPFET   dpfet 0 {load}
CMAIN   dmain 0 {load}

* ---- integrated noise --------------------------------------------------------

.control
noise v(dres) vin dec 20 1 1e15
let resistor_v2 = onoise_total^2
print resistor_v2
noise v(dnfet) vin dec 20 1 1e15
let nfet_v2 = onoise_total^2
print nfet_v2
noise v(dpfet) vin dec 20 1 1e15
let pfet_v2 = onoise_total^2
print pfet_v2
noise v(dmain) vin dec 20 1 1e15
let switch_v2 = onoise_total^2
print switch_v2
.endc

.end
