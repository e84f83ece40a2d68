# ==============================================================================
# quad_checks.toml    edited quads and what the checker must find
# ==============================================================================

# Each case draws the example quad (nfet_01v8, 1/0.15 um, one finger, half
# dummies), applies one edit to its GDS and runs the checker. An empty finds
# means the edited quad must pass; finds is matched as words within a finding.
# A case with a miss is a known weakness of the check, kept as an expected failure.

[[case]]
name  = "clean"
edit  = "none"
finds = ""

[[case]]
name  = "out_p_met1_6nm_longer"
edit  = "stretch"
net   = "out_p"
dx    = 0.006
finds = "crossing: out_n has"

[[case]]
name  = "out_n_met1_6nm_longer"
edit  = "stretch"
net   = "out_n"
dx    = 0.006
finds = "crossing: out_n has"

[[case]]
name  = "out_p_met1_4nm_longer"
edit  = "stretch"
net   = "out_p"
dx    = 0.004
finds = ""

[[case]]
name  = "out_n_met1_4nm_longer"
edit  = "stretch"
net   = "out_n"
dx    = 0.004
finds = ""

[[case]]
name  = "out_p_extra_via"
edit  = "extra_via"
net   = "out_p"
finds = "via1"

[[case]]
name  = "out_n_extra_via"
edit  = "extra_via"
net   = "out_n"
finds = "via1"

[[case]]
name  = "clock_over_out_p"
edit  = "clock_over"
side  = "left"
finds = "clock crossings"

[[case]]
name  = "clock_over_out_n"
edit  = "clock_over"
side  = "right"
finds = "clock crossings"

[[case]]
name  = "out_p_paths_traded"
edit  = "trade"
dx    = 0.006
finds = "crossing: out_n has"
