# A small release set for tests/test_release_resume.py: two kit corners, run on their committed plans
include = "signoff/ivshift.limits.toml"

[[corner]]
name = "ss_1p08V_125C_fresh"
process = "ss"
vdd = 1.08
temp = 125
lib = ["build/lib/ivshift_ss_1p08V_125C_fresh.lib"]

[[corner]]
name = "ff_1p32V_m40C_fresh"
process = "ff"
vdd = 1.32
temp = -40
lib = ["build/lib/ivshift_ff_1p32V_m40C_fresh.lib"]

[library]
cells = ["sg13g2_inv_1"]
netlist = "build/{corner}/{cell}.sp"
