# ==============================================================================
# pair_checks.toml    edited pairs and what the checker must find
# ==============================================================================

# Each case draws the example pair (nfet_01v8, 4/1 um, 8 fingers, ABBA, two
# dummies), applies one edit to its GDS and runs the checker. An empty finds
# means the edited pair must pass.

[[case]]
name  = "clean"
edit  = "none"
finds = ""

[[case]]
name  = "b_shifted_6nm"
edit  = "shift"
net   = "gb"
dx    = 0.006
finds = "centroid"

[[case]]
name  = "a_shifted_6nm"
edit  = "shift"
net   = "ga"
dx    = 0.006
finds = "centroid"

[[case]]
name  = "b_shifted_4nm"
edit  = "shift"
net   = "gb"
dx    = 0.004
finds = ""

[[case]]
name  = "a_shifted_4nm"
edit  = "shift"
net   = "ga"
dx    = 0.004
finds = ""

[[case]]
name  = "left_dummy_missing"
edit  = "drop_dummy"
end   = "left"
finds = "dummies"

[[case]]
name  = "right_dummy_missing"
edit  = "drop_dummy"
end   = "right"
finds = "dummies"

[[case]]
name  = "left_dummy_longer"
edit  = "dummy_length"
end   = "left"
dl    = 0.1
finds = "has L"

[[case]]
name  = "right_dummy_longer"
edit  = "dummy_length"
end   = "right"
dl    = 0.1
finds = "has L"

[[case]]
name  = "left_dummy_floating"
edit  = "untie_dummy"
end   = "left"
finds = "not tied off"
