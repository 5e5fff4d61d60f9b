# The mission profile of sky130_fd_sc_hd__xnor2_1 as params/profile.toml held it when the stress level moved to
# VDD/2, kept here so that the stacked-device test runs on a fixed waveform. The test replaces V_stress_V by the
# level params/profile.toml holds now.
corner = "tt_125C_1v80"
V_stress_V = 0.9
lifetime_years = 10.0
tmax_ps = 5.0

[cell.sky130_fd_sc_hd__xnor2_1]
vector_ns = 2.0
vectors = 40
seed = 1104
load_fF = 5.0
probability = { A = 0.2, B = 0.5 }
