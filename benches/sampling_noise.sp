sampling_noise: avel_bootstrap, eight avel_tgate_lvt and eight Cs1 units, static in f1
* ==============================================================================
* sampling_noise.sp    sampled noise of one Cs1 side in f1
* ==============================================================================

.param unit = 5
.param cin  = 60f
.param hold = 1e7

* ---- supplies and input ------------------------------------------------------

VSUPPLY vdd   0 {vdd}
VIN     vin   0 dc {vdd/2} ac 1
VCM     vcm   0 {vdd/2}

* ---- input switch ------------------------------------------------------------
* With CK high the boost capacitor floats, so the operating point of CT is not
* defined. CT is held at VIN + VDD, the level that the off phase leaves on it,
* through a resistor. Through 1e12 ohm the leakage of the off devices on CT
* pulls it down towards VDD, so 10 Mohm is used. Its noise does not change the
* figure.

XSW     vin vout vdd 0 vdd 0 avel_bootstrap
VBOOST  boost 0 {vdd/2 + vdd}
RHOLD   xsw.ct boost {hold}

* ---- unit gates and Cs1 units ------------------------------------------------
* The zero-volt sources carry each unit's current for the capacitance figure.

XG1     vout b1 vdd 0 vdd 0 avel_tgate_lvt
XG2     vout b2 vdd 0 vdd 0 avel_tgate_lvt
XG3     vout b3 vdd 0 vdd 0 avel_tgate_lvt
XG4     vout b4 vdd 0 vdd 0 avel_tgate_lvt
XG5     vout b5 vdd 0 vdd 0 avel_tgate_lvt
XG6     vout b6 vdd 0 vdd 0 avel_tgate_lvt
XG7     vout b7 vdd 0 vdd 0 avel_tgate_lvt
XG8     vout b8 vdd 0 vdd 0 avel_tgate_lvt

XC1     t1 b1 sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit}
XC2     t2 b2 sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit}
XC3     t3 b3 sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit}
XC4     t4 b4 sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit}
XC5     t5 b5 sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit}
XC6     t6 b6 sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit}
XC7     t7 b7 sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit}
XC8     t8 b8 sky130_fd_pr__cap_mim_m3_1 W={unit} L={unit}

VT1     t1 top 0
VT2     t2 top 0
VT3     t3 top 0
VT4     t4 top 0
VT5     t5 top 0
VT6     t6 top 0
VT7     t7 top 0
VT8     t8 top 0

* ---- top plate ---------------------------------------------------------------
* Cin stands in for the OTA1 input until that cell exists. The f2 feedback
* factor Cf1 / (Cf1 + Cs1 + Cin) = 0.47 at Cs1 = Cf1 = 491 fF gives about 60 fF.

XTOP    top vcm vdd 0 vdd 0 avel_tgate_lvt
CIN     top 0 {cin}

* ---- sampled voltage ---------------------------------------------------------
* The integrator takes the sum of the unit charges, so the figure is the mean
* voltage across the eight units.

BSUM    sum 0 V = (v(b1) + v(b2) + v(b3) + v(b4) + v(b5) + v(b6) + v(b7) + v(b8)) / 8 - v(top)

* ---- figures -----------------------------------------------------------------
* A failed analysis leaves no vectors, so the lets below error out and no
* figure is printed in its place. The source and drain resistances of the kit's
* devices against their junction capacitance keep the spectrum up far past
* 100 GHz, so the sweep runs to 100 THz. The second noise run is a decade wider
* at each end and shows that the integral has converged.

.control
op
let vin_v  = v(vin)
let gate_v = v(xsw.g)
print vin_v gate_v

ac lin 1 1meg 1meg
let array_ff = 0
let k = 1
while k <= 8
  let current  = i(vt$&k)
  let across   = v(b$&k) - v(top)
  let array_ff = array_ff + imag(current / across) / (2 * pi * 1meg) * 1e15
  let k = k + 1
end
print array_ff

noise v(sum) vin dec 20 1e4 1e14
let noise_v2 = onoise_total^2
print noise_v2
setplot previous
let noise_points = length(frequency)
print noise_points

noise v(sum) vin dec 20 1e3 1e15
let noise_wide_v2 = onoise_total^2
print noise_wide_v2
setplot previous
let noise_wide_points = length(frequency)
print noise_wide_points
echo "sampling_noise done"
rusage time
.endc

.end
