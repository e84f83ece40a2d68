# ==============================================================================
# sizes_no_tail.toml    sizes without the tail table
# ==============================================================================
# Read by the schematic generator and the layout. A finger count is the number
# of unit devices drawn; w and l are those of one unit.

[pair_a]
w       = 4.8
l       = 1.5
fingers = 16

[pair_b]
w       = 4.8
l       = 1.5
fingers = 8

[fold]
w       = 2.0
l       = 8.0
fingers = 12

[pcas]
w       = 4.0
l       = 2.0
fingers = 2
ref_w   = 0.42
ref_l   = 2.0

[ncas]
w          = 4.0
l          = 2.0
fingers    = 1
ref_w      = 0.42
ref_l      = 15.0
ref_branch = 2

[sink]
w           = 0.5
l           = 15.0
fingers     = 4
ref_fingers = 1

[cmfb]
w             = 2.0
l             = 1.0
fingers       = 1
tail_fingers  = 4
diode_fingers = 1

[stage2]
nw          = 0.5
nl          = 5.0
nfingers    = 6
pw          = 1.5
pl          = 8.0
pfingers    = 6
ref_fingers = 1

[miller]
w = 22.4
l = 22.4

[servo]
w             = 0.5
l             = 2.0
fingers       = 1
nw            = 2.0
nl            = 2.0
nfingers      = 1
pw            = 1.0
pl            = 4.0
pfingers      = 1
tail_fingers  = 1
diode_fingers = 2
sink_fingers  = 1

[divider]
w        = 2.0
l        = 32.0
rf_units = 49

[bias]
nw          = 10.0
nl          = 2.0
ratio       = 8
r_units     = 12
r_w         = 1.0
r_l         = 32.0
pw          = 2.0
pl          = 4.0
tail_branch = 1

[startup]
pw    = 0.42
pl    = 15.0
sense = 4
kw    = 1.0
kl    = 1.0

[ch_in]
w       = 5.0
l       = 0.15
fingers = 4

[ch_out]
w       = 2.0
l       = 0.15
fingers = 1
