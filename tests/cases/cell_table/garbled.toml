include = "signoff/prism.limits.toml"

[library
cells = ["prism_dr_and2_1", "prism_dr_xor2_1"
legal = "(A ^ A_N) & (B ^ B_N)"
