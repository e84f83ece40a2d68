# ==============================================================================
# quad_checks.toml    edited quads and what the checker must find
# ==============================================================================

# Each case draws one of the quads below (the example quad unless it names
# another), applies one edit to its GDS and runs the checker. An empty finds
# means the edited quad must pass; finds is matched as words within a finding.
# A case with a miss is a known weakness of the check, kept as an expected failure.

[cells.example]
dev          = "nfet_01v8"
w            = 1
l            = 0.15
fingers      = 1
half_dummies = true

[cells.plain]
dev          = "nfet_01v8"
w            = 1
l            = 0.15
fingers      = 1
half_dummies = false

[cells.pfet]
dev          = "pfet_01v8_lvt"
w            = 2
l            = 1
fingers      = 4
half_dummies = true

[cells.pfet_plain]
dev          = "pfet_01v8_lvt"
w            = 2
l            = 1
fingers      = 4
half_dummies = false

[cells.lvt]
dev          = "nfet_01v8_lvt"
w            = 0.75
l            = 0.35
fingers      = 1
half_dummies = true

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
name  = "out_p_met1_5nm_longer"
edit  = "stretch"
net   = "out_p"
dx    = 0.005
finds = ""

[[case]]
name  = "out_n_met1_5nm_longer"
edit  = "stretch"
net   = "out_n"
dx    = 0.005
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

[[case]]
name  = "out_n_paths_traded"
edit  = "trade"
net   = "out_n"
dx    = 0.006
finds = "crossing: out_n has"

[[case]]
name  = "out_p_paths_traded_5nm"
edit  = "trade"
dx    = 0.005
finds = ""

# One via of a crossing route removed. Each net keeps a via where its twin changes
# layer at the edge of the core, so that the vias stay mirrored. That via is the one
# whose loss leaves the net whole (out_p's core entry, out_n's core exit), and its
# twin then differs.

[[case]]
name  = "pfet_out_p_outer_corner_via_removed"
cell  = "pfet"
edit  = "remove_via"
net   = "out_p"
via   = "outer_corner"
finds = "open: port net out_p falls into two pieces"

[[case]]
name  = "pfet_out_p_core_entry_via_removed"
cell  = "pfet"
edit  = "remove_via"
net   = "out_p"
via   = "core_entry"
finds = "differs from the mirror"

[[case]]
name  = "pfet_out_p_core_middle_via_removed"
cell  = "pfet"
edit  = "remove_via"
net   = "out_p"
via   = "core_middle"
finds = "open: port net out_p falls into two pieces"

[[case]]
name  = "pfet_out_p_core_exit_via_removed"
cell  = "pfet"
edit  = "remove_via"
net   = "out_p"
via   = "core_exit"
finds = "open: port net out_p falls into two pieces"

[[case]]
name  = "pfet_out_p_inner_corner_via_removed"
cell  = "pfet"
edit  = "remove_via"
net   = "out_p"
via   = "inner_corner"
finds = "open: port net out_p falls into two pieces"

[[case]]
name  = "pfet_out_n_outer_corner_via_removed"
cell  = "pfet"
edit  = "remove_via"
net   = "out_n"
via   = "outer_corner"
finds = "open: port net out_n falls into two pieces"

[[case]]
name  = "pfet_out_n_core_entry_via_removed"
cell  = "pfet"
edit  = "remove_via"
net   = "out_n"
via   = "core_entry"
finds = "open: port net out_n falls into two pieces"

[[case]]
name  = "pfet_out_n_core_middle_via_removed"
cell  = "pfet"
edit  = "remove_via"
net   = "out_n"
via   = "core_middle"
finds = "open: port net out_n falls into two pieces"

[[case]]
name  = "pfet_out_n_core_exit_via_removed"
cell  = "pfet"
edit  = "remove_via"
net   = "out_n"
via   = "core_exit"
finds = "differs from the mirror"

[[case]]
name  = "pfet_out_n_inner_corner_via_removed"
cell  = "pfet"
edit  = "remove_via"
net   = "out_n"
via   = "inner_corner"
finds = "open: port net out_n falls into two pieces"

[[case]]
name  = "pfet_plain_out_p_outer_corner_via_removed"
cell  = "pfet_plain"
edit  = "remove_via"
net   = "out_p"
via   = "outer_corner"
finds = "open: port net out_p falls into two pieces"

[[case]]
name  = "pfet_plain_out_p_core_entry_via_removed"
cell  = "pfet_plain"
edit  = "remove_via"
net   = "out_p"
via   = "core_entry"
finds = "differs from the mirror"

[[case]]
name  = "pfet_plain_out_p_core_middle_via_removed"
cell  = "pfet_plain"
edit  = "remove_via"
net   = "out_p"
via   = "core_middle"
finds = "open: port net out_p falls into two pieces"

[[case]]
name  = "pfet_plain_out_p_core_exit_via_removed"
cell  = "pfet_plain"
edit  = "remove_via"
net   = "out_p"
via   = "core_exit"
finds = "open: port net out_p falls into two pieces"

[[case]]
name  = "pfet_plain_out_p_inner_corner_via_removed"
cell  = "pfet_plain"
edit  = "remove_via"
net   = "out_p"
via   = "inner_corner"
finds = "open: port net out_p falls into two pieces"

[[case]]
name  = "pfet_plain_out_n_outer_corner_via_removed"
cell  = "pfet_plain"
edit  = "remove_via"
net   = "out_n"
via   = "outer_corner"
finds = "open: port net out_n falls into two pieces"

[[case]]
name  = "pfet_plain_out_n_core_entry_via_removed"
cell  = "pfet_plain"
edit  = "remove_via"
net   = "out_n"
via   = "core_entry"
finds = "open: port net out_n falls into two pieces"

[[case]]
name  = "pfet_plain_out_n_core_middle_via_removed"
cell  = "pfet_plain"
edit  = "remove_via"
net   = "out_n"
via   = "core_middle"
finds = "open: port net out_n falls into two pieces"

[[case]]
name  = "pfet_plain_out_n_core_exit_via_removed"
cell  = "pfet_plain"
edit  = "remove_via"
net   = "out_n"
via   = "core_exit"
finds = "differs from the mirror"

[[case]]
name  = "pfet_plain_out_n_inner_corner_via_removed"
cell  = "pfet_plain"
edit  = "remove_via"
net   = "out_n"
via   = "inner_corner"
finds = "open: port net out_n falls into two pieces"

[[case]]
name  = "example_out_p_outer_corner_via_removed"
cell  = "example"
edit  = "remove_via"
net   = "out_p"
via   = "outer_corner"
finds = "open: port net out_p falls into two pieces"

[[case]]
name  = "example_out_p_core_entry_via_removed"
cell  = "example"
edit  = "remove_via"
net   = "out_p"
via   = "core_entry"
finds = "differs from the mirror"

[[case]]
name  = "example_out_p_core_middle_via_removed"
cell  = "example"
edit  = "remove_via"
net   = "out_p"
via   = "core_middle"
finds = "open: port net out_p falls into two pieces"

[[case]]
name  = "example_out_p_core_exit_via_removed"
cell  = "example"
edit  = "remove_via"
net   = "out_p"
via   = "core_exit"
finds = "open: port net out_p falls into two pieces"

[[case]]
name  = "example_out_p_inner_corner_via_removed"
cell  = "example"
edit  = "remove_via"
net   = "out_p"
via   = "inner_corner"
finds = "open: port net out_p falls into two pieces"

[[case]]
name  = "example_out_n_outer_corner_via_removed"
cell  = "example"
edit  = "remove_via"
net   = "out_n"
via   = "outer_corner"
finds = "open: port net out_n falls into two pieces"

[[case]]
name  = "example_out_n_core_entry_via_removed"
cell  = "example"
edit  = "remove_via"
net   = "out_n"
via   = "core_entry"
finds = "open: port net out_n falls into two pieces"

[[case]]
name  = "example_out_n_core_middle_via_removed"
cell  = "example"
edit  = "remove_via"
net   = "out_n"
via   = "core_middle"
finds = "open: port net out_n falls into two pieces"

[[case]]
name  = "example_out_n_core_exit_via_removed"
cell  = "example"
edit  = "remove_via"
net   = "out_n"
via   = "core_exit"
finds = "differs from the mirror"

[[case]]
name  = "example_out_n_inner_corner_via_removed"
cell  = "example"
edit  = "remove_via"
net   = "out_n"
via   = "inner_corner"
finds = "open: port net out_n falls into two pieces"

[[case]]
name  = "plain_out_p_outer_corner_via_removed"
cell  = "plain"
edit  = "remove_via"
net   = "out_p"
via   = "outer_corner"
finds = "open: port net out_p falls into two pieces"

[[case]]
name  = "plain_out_p_core_entry_via_removed"
cell  = "plain"
edit  = "remove_via"
net   = "out_p"
via   = "core_entry"
finds = "differs from the mirror"

[[case]]
name  = "plain_out_p_core_middle_via_removed"
cell  = "plain"
edit  = "remove_via"
net   = "out_p"
via   = "core_middle"
finds = "open: port net out_p falls into two pieces"

[[case]]
name  = "plain_out_p_core_exit_via_removed"
cell  = "plain"
edit  = "remove_via"
net   = "out_p"
via   = "core_exit"
finds = "open: port net out_p falls into two pieces"

[[case]]
name  = "plain_out_p_inner_corner_via_removed"
cell  = "plain"
edit  = "remove_via"
net   = "out_p"
via   = "inner_corner"
finds = "open: port net out_p falls into two pieces"

[[case]]
name  = "plain_out_n_outer_corner_via_removed"
cell  = "plain"
edit  = "remove_via"
net   = "out_n"
via   = "outer_corner"
finds = "open: port net out_n falls into two pieces"

[[case]]
name  = "plain_out_n_core_entry_via_removed"
cell  = "plain"
edit  = "remove_via"
net   = "out_n"
via   = "core_entry"
finds = "open: port net out_n falls into two pieces"

[[case]]
name  = "plain_out_n_core_middle_via_removed"
cell  = "plain"
edit  = "remove_via"
net   = "out_n"
via   = "core_middle"
finds = "open: port net out_n falls into two pieces"

[[case]]
name  = "plain_out_n_core_exit_via_removed"
cell  = "plain"
edit  = "remove_via"
net   = "out_n"
via   = "core_exit"
finds = "differs from the mirror"

[[case]]
name  = "plain_out_n_inner_corner_via_removed"
cell  = "plain"
edit  = "remove_via"
net   = "out_n"
via   = "inner_corner"
finds = "open: port net out_n falls into two pieces"

# One switch deleted with the diffusion under it.

[[case]]
name   = "lvt_s1_deleted"
cell   = "lvt"
edit   = "delete_switch"
switch = "s1"
finds  = "holds 3 switches, not 4"

[[case]]
name   = "lvt_s2_deleted"
cell   = "lvt"
edit   = "delete_switch"
switch = "s2"
finds  = "holds 3 switches, not 4"

[[case]]
name   = "lvt_s3_deleted"
cell   = "lvt"
edit   = "delete_switch"
switch = "s3"
finds  = "holds 3 switches, not 4"

[[case]]
name   = "lvt_s4_deleted"
cell   = "lvt"
edit   = "delete_switch"
switch = "s4"
finds  = "holds 3 switches, not 4"
