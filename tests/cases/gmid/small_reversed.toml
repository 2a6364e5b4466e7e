# ==============================================================================
# small_reversed.toml    the curves of small.toml in falling VGS
# ==============================================================================

[[curve]]
device    = "nfet_01v8_lvt"
corner    = "tt"
w_um      = 2
l_um      = 0.5
vds       = 0.9
vgs       = [0.6, 0.5, 0.4, 0.3, 0.2]
id_ua_um  = [9.0, 4.0, 1.0, 0.1, 0.01]
gm_id     = [8.0, 12.0, 20.0, 24.0, 25.0]
gm_ro     = [50.0, 70.0, 90.0, 82.0, 80.0]
vdsat     = [0.18, 0.12, 0.07, 0.05, 0.05]
vth       = [0.47, 0.46, 0.45, 0.45, 0.45]
cgg_ff_um = [2.0, 1.8, 1.5, 1.2, 1.0]

[[curve]]
device    = "nfet_01v8_lvt"
corner    = "ss_hot"
w_um      = 2
l_um      = 0.5
vds       = 0.81
vgs       = [0.6, 0.5, 0.4, 0.3, 0.2]
id_ua_um  = [10.0, 5.0, 1.5, 0.2, 0.02]
gm_id     = [7.0, 10.0, 17.0, 21.0, 22.0]
gm_ro     = [45.0, 60.0, 80.0, 72.0, 70.0]
vdsat     = [0.19, 0.13, 0.08, 0.06, 0.05]
vth       = [0.44, 0.43, 0.42, 0.42, 0.42]
cgg_ff_um = [1.9, 1.7, 1.4, 1.2, 1.0]
