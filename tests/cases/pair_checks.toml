# ==============================================================================
# pair_checks.toml    edited pairs and what the checker must find
# ==============================================================================

# Each case draws one of the cells below (the example pair unless it names
# another), applies one edit to its GDS and runs the checker. An empty finds
# means the edited cell must pass; lacks names a finding that must not appear.
# Both are matched as words within a finding.

[cells.pair]
dev      = "nfet_01v8"
w        = 4
l        = 1
fingers  = 8
pattern  = "ABBA"
dummies  = 2

[cells.ratio21]
dev      = "nfet_01v8"
w        = 2
l        = 1
fingers  = 2
pattern  = "ABBA"
dummies  = 2
ratio    = "2:1"

[cells.ratio221]
dev      = "nfet_01v8"
w        = 2
l        = 1
fingers  = 2
pattern  = "ABBA"
dummies  = 2
ratio    = "2:2:1"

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
name  = "b_shifted_5nm"
edit  = "shift"
net   = "gb"
dx    = 0.005
finds = ""

[[case]]
name  = "a_shifted_5nm"
edit  = "shift"
net   = "ga"
dx    = 0.005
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

# A dummy L at the 5 nm limit passes in either direction. The outer edge moves, so
# the dummy's pitch changes by half as much and stays within its own limit.

[[case]]
name  = "left_dummy_6nm_longer"
edit  = "dummy_length"
end   = "left"
dl    = 0.006
finds = "has L 1.006"

[[case]]
name  = "right_dummy_6nm_shorter"
edit  = "dummy_length"
end   = "right"
dl    = -0.006
finds = "has L 0.994"

[[case]]
name  = "left_dummy_5nm_shorter"
edit  = "dummy_length"
end   = "left"
dl    = -0.005
finds = ""

[[case]]
name  = "right_dummy_5nm_longer"
edit  = "dummy_length"
end   = "right"
dl    = 0.005
finds = ""

[[case]]
name  = "left_dummy_floating"
edit  = "untie_dummy"
end   = "left"
finds = "not tied off"

# ------------------------------------------------------------------------------
# finger counts of matched groups
# ------------------------------------------------------------------------------

[[case]]
name  = "a_finger_removed"
edit  = "drop_finger"
net   = "ga"
index = 1
finds = "counts:"

[[case]]
name  = "b_finger_removed"
edit  = "drop_finger"
net   = "gb"
index = 2
finds = "counts:"

[[case]]
name  = "ratio21_clean"
cell  = "ratio21"
edit  = "none"
finds = ""

[[case]]
name  = "ratio221_clean"
cell  = "ratio221"
edit  = "none"
finds = ""

[[case]]
name  = "ratio21_a_unit_missing"
cell  = "ratio21"
edit  = "drop_unit"
net   = "ga"
finds = "counts:"

[[case]]
name  = "ratio221_a_unit_missing"
cell  = "ratio221"
edit  = "drop_unit"
net   = "ga"
finds = "counts:"

[[case]]
name  = "ratio221_b_unit_missing"
cell  = "ratio221"
edit  = "drop_unit"
net   = "gb"
finds = "counts:"

[[case]]
name  = "ratio21_marker_3_1"
cell  = "ratio21"
edit  = "marker"
text  = "ratio 3:1"
finds = "counts:"

[[case]]
name  = "ratio221_marker_2_1_1"
cell  = "ratio221"
edit  = "marker"
text  = "ratio 2:1:1"
finds = "counts:"

[[case]]
name  = "ratio221_marker_two_groups"
cell  = "ratio221"
edit  = "marker"
text  = "ratio 2:1"
finds = "ratio:"

[[case]]
name  = "ratio221_b_shifted_6nm"
cell  = "ratio221"
edit  = "shift"
net   = "gb"
dx    = 0.006
finds = "centroid:"

[[case]]
name  = "ratio221_c_shifted_6nm"
cell  = "ratio221"
edit  = "shift"
net   = "gc"
dx    = 0.006
finds = "centroid:"

[[case]]
name  = "ratio221_c_shifted_5nm"
cell  = "ratio221"
edit  = "shift"
net   = "gc"
dx    = 0.005
finds = ""

[[case]]
name  = "ratio21_a_shifted_6nm"
cell  = "ratio21"
edit  = "shift"
net   = "ga"
dx    = 0.006
finds = "centroid:"

[[case]]
name  = "ratio21_a_shifted_5nm"
cell  = "ratio21"
edit  = "shift"
net   = "ga"
dx    = 0.005
finds = ""

# ------------------------------------------------------------------------------
# W and L of every matched finger
# ------------------------------------------------------------------------------

[[case]]
name  = "a_notched_20_percent"
edit  = "notch"
net   = "ga"
index = 2
dw    = 0.8
finds = "size:"

[[case]]
name  = "a_notched_6nm"
edit  = "notch"
net   = "ga"
index = 2
dw    = 0.006
finds = "size:"

[[case]]
name  = "a_notched_5nm"
edit  = "notch"
net   = "ga"
index = 2
dw    = 0.005
finds = ""

[[case]]
name  = "b_notched_6nm"
edit  = "notch"
net   = "gb"
index = 1
dw    = 0.006
finds = "size:"

[[case]]
name  = "b_notched_5nm"
edit  = "notch"
net   = "gb"
index = 1
dw    = 0.005
finds = ""

[[case]]
name  = "ratio221_c_notched_6nm"
cell  = "ratio221"
edit  = "notch"
net   = "gc"
dw    = 0.006
finds = "size:"

# ------------------------------------------------------------------------------
# gates tied to their own source or drain
# ------------------------------------------------------------------------------

# The contact sits 55 nm from the gate edge, so 60 nm lands on it and 50 nm
# stops short. The 50 nm cases still move a centroid, which is found as such.

[[case]]
name  = "a_gate_on_drain_contact"
edit  = "tie"
net   = "ga"
toward = "drain"
dx    = 0.06
finds = "tied:"

[[case]]
name  = "b_gate_on_drain_contact"
edit  = "tie"
net   = "gb"
index = 3
toward = "drain"
dx    = 0.06
finds = "tied:"

[[case]]
name  = "a_gate_short_of_drain_contact"
edit  = "tie"
net   = "ga"
toward = "drain"
dx    = 0.05
finds = "centroid:"
lacks = "tied:"

[[case]]
name  = "b_gate_short_of_drain_contact"
edit  = "tie"
net   = "gb"
index = 3
toward = "drain"
dx    = 0.05
finds = "centroid:"
lacks = "tied:"

[[case]]
name  = "a_gate_on_source_contact"
edit  = "tie"
net   = "ga"
toward = "source"
dx    = 0.06
finds = "short:"

[[case]]
name  = "ratio221_c_gate_on_drain_contact"
cell  = "ratio221"
edit  = "tie"
net   = "gc"
toward = "drain"
dx    = 0.06
finds = "tied:"
