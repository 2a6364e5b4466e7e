# ==============================================================================
# ss_hot_plan.toml    loop figures of the OTA1 prototype at ss_hot
# ==============================================================================
# From AVEL architecture, section 7.3 (OTA1 prototype, unit of 61.3 fF at the
# high capacitor corner) and section 7.4 (outputs 0.35 V from each rail). The
# slew rate is the 25 uA tail over the 0.66 pF load, which is the rate behind
# the 15 ns slewing budget of section 7.3. The input capacitance of 60 fF gives
# the feedback factor of 0.47 of section 7.3. OTA2 is OTA1 at half of every
# width with about half the load, so it takes the same figures.

vdd          = 1.62
decision_ns  = 4.0
thresholds_v = [-0.70875, -0.50625, -0.30375, -0.10125, 0.10125, 0.30375, 0.50625, 0.70875]
sampled_v2   = 0.0
flicker_v2   = 0.0
seed         = 1

[units]
cs1 = [[61.3, 61.3, 61.3, 61.3, 61.3, 61.3, 61.3, 61.3], [61.3, 61.3, 61.3, 61.3, 61.3, 61.3, 61.3, 61.3]]
cf1 = [[61.3, 61.3, 61.3, 61.3, 61.3, 61.3, 61.3, 61.3], [61.3, 61.3, 61.3, 61.3, 61.3, 61.3, 61.3, 61.3]]
cx  = [[61.3, 61.3], [61.3, 61.3]]
cy  = [[61.3, 61.3], [61.3, 61.3]]
cyi = [[61.3, 61.3], [61.3, 61.3]]
cf2 = [[61.3, 61.3, 61.3, 61.3], [61.3, 61.3, 61.3, 61.3]]

[ota1]
gain_db       = 61.7
ugf_hz        = 61.0e6
slew_v_per_us = 37.88
swing_v       = 0.92
input_ff      = 60.0

[ota2]
gain_db       = 61.7
ugf_hz        = 61.0e6
slew_v_per_us = 37.88
swing_v       = 0.92
input_ff      = 60.0
