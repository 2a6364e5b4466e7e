mirror_dc: avel_mirror_n output current against its 1:4 ratio
* ==============================================================================
* mirror_dc.sp    mirror ratio error at equal drain voltages
* ==============================================================================

.param iref       = 10u
.param doff       = 0
.param servo_gain = 1e5

* ---- supply and drain targets ------------------------------------------------

VSUPPLY vsupply 0       {vdd}
VMID    mid     0       {vdd/2}
VOUT    dout    0       {vdd/2 + doff}

* ---- reference current and gate servo ----------------------------------------
* G is a port of the cell, so an ideal amplifier drives it until DREF sits at
* VDD/2 with the reference current flowing in. This belongs in a bench only.

IREF    vsupply refin   {iref}
VSENSE  refin   dref    0
EGATE   g       0       dref mid {servo_gain}

* ---- device under test -------------------------------------------------------

XDUT    dref dout g 0 0 avel_mirror_n

* ---- figures -----------------------------------------------------------------
* A failed operating point leaves no vectors, so the print below errors out
* and nothing is reported in place of a figure.

.control
op
let iref_a          = i(vsense)
let iout_a          = -i(vout)
let ratio_error_pct = 100 * (iout_a / (4 * iref_a) - 1)
let dref_v          = v(dref)
let dout_v          = v(dout)
let gate_v          = v(g)
print ratio_error_pct dref_v dout_v gate_v
.endc

.end
