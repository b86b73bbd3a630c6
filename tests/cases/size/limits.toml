# ============================================================================
# limits.toml    Three corners and their limits for the size suite
# ============================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt_27"
process = "tt"
vdd     = 1.8
temp    = 27
params  = {inl_limit_lsb = 1.0, dnl_limit_lsb = 0.5, update_hz = 20e6}

[[corner]]
name    = "ff_m40"
process = "ff"
vdd     = 1.8
temp    = -40
params  = {inl_limit_lsb = 1.5, dnl_limit_lsb = 0.75, update_hz = 20e6}

[[corner]]
name    = "ss_85"
process = "ss"
vdd     = 1.6
temp    = 85
params  = {inl_limit_lsb = 1.0, dnl_limit_lsb = 0.5, update_hz = 20e6}

[[spec]]
name      = "inl_yield"
figure    = "static.inl_pass"
min       = 0.9
corners   = ["tt_27", "ff_m40"]

[[spec]]
name      = "full_scale"
figure    = "dc.ifs_ua"
unit      = "uA"
min       = 242.9625
max       = 268.5375
