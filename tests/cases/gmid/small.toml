# ==============================================================================
# small.toml    two short curves with round numbers
# ==============================================================================
# The current of the tt curve rises by 10, 10, 4 and 2.25 times from point to
# point, so the geometric middle of each step is easy to state (0.0316, 0.316,
# 2 and 6 uA/um).

[[curve]]
device    = "nfet_01v8_lvt"
corner    = "tt"
w_um      = 2
l_um      = 0.5
vds       = 0.9
vgs       = [0.2, 0.3, 0.4, 0.5, 0.6]
id_ua_um  = [0.01, 0.1, 1.0, 4.0, 9.0]
gm_id     = [25.0, 24.0, 20.0, 12.0, 8.0]
gm_ro     = [80.0, 82.0, 90.0, 70.0, 50.0]
vdsat     = [0.05, 0.05, 0.07, 0.12, 0.18]
vth       = [0.45, 0.45, 0.45, 0.46, 0.47]
cgg_ff_um = [1.0, 1.2, 1.5, 1.8, 2.0]

[[curve]]
device    = "nfet_01v8_lvt"
corner    = "ss_hot"
w_um      = 2
l_um      = 0.5
vds       = 0.81
vgs       = [0.2, 0.3, 0.4, 0.5, 0.6]
id_ua_um  = [0.02, 0.2, 1.5, 5.0, 10.0]
gm_id     = [22.0, 21.0, 17.0, 10.0, 7.0]
gm_ro     = [70.0, 72.0, 80.0, 60.0, 45.0]
vdsat     = [0.05, 0.06, 0.08, 0.13, 0.19]
vth       = [0.42, 0.42, 0.42, 0.43, 0.44]
cgg_ff_um = [1.0, 1.2, 1.4, 1.7, 1.9]
