mirror_lambda: reference unit current at a fixed gate voltage
* ==============================================================================
* lambda.sp    reference drain current against drain voltage
* ==============================================================================

.param gate  = 0.72
.param drain = 0.9

* ---- fixed terminals ---------------------------------------------------------

VGATE   g       0       {gate}
VREF    dref    0       {drain}
VOUT    dout    0       {vdd/2}

* ---- device under test -------------------------------------------------------

XDUT    dref dout g 0 0 avel_mirror_n

* ---- figures -----------------------------------------------------------------

.control
op
let drain_v = v(dref)
let drain_a = -i(vref)
print drain_v drain_a
.endc

.end
